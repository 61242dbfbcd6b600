// Hold controller and testbench ADC sequencer in one d_cosim instance, since Icarus runs once per ngspice.
`timescale 1ns/1ps
module akips_channel_cosim (
  input  logic [2:0]  din,   // clk rst_n disc
  output logic [13:0] dout   // trk pd_rst pd_off rd boost valid busy timeout stuck sel ack sample precharge done
);

  logic clk, rst_n, disc, sel, ack, sample, precharge, valid;
  int   ack_cycles;
  logic ack_enable;

  assign {clk, rst_n, disc} = din;

  // ACK TIMING
  // +ack_ns sets the readout time from sel, +no_ack never answers.
  initial begin
    int ack_ns;
    if (!$value$plusargs("ack_ns=%d", ack_ns)) ack_ns = 1000;
    ack_cycles = ack_ns / 20;
    ack_enable = !$test$plusargs("no_ack");
  end

  akips_holdctl_cosim controller (
    .din  ({clk, rst_n, disc, sel, ack}),
    .dout (dout[13:5])
  );

  assign valid = dout[8];

  akips_sequencer sequencer (
    .clk        (clk),
    .rst_n      (rst_n),
    .valid      (valid),
    .ack_enable (ack_enable),
    .ack_cycles (ack_cycles),
    .sel        (sel),
    .sample     (sample),
    .ack        (ack),
    .precharge  (precharge)
  );

  assign dout[4:1] = {sel, ack, sample, precharge};

  // END OF RUN
  // done rises at the arming given by +armings, so a deck can stop once the channel has re-armed.
  int   armings, wanted;
  logic busy_before;

  initial if (!$value$plusargs("armings=%d", wanted)) wanted = 0;

  always_ff @(posedge clk) begin
    busy_before <= dout[7];
    if (!rst_n) armings <= 0;
    else if (busy_before && !dout[7]) armings <= armings + 1;
  end

  assign dout[0] = wanted > 0 && armings >= wanted;

endmodule
