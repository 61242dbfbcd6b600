// The channel model with its hold controller and the testbench's ADC sequencer, clocked as the transistor rig.
`timescale 1ns/1ps
module akips_model_rig (
  input  real  vdd,
  input  real  in,          // charge delivered to the input, fC
  input  int   ack_ns,      // readout time from sel
  output real  aout,
  output logic clk,
  output logic sample,
  output logic valid,
  output logic busy
);

  real  vss = 0.0;
  logic rst_n = 1'b0;
  logic hit, sel, ack, precharge;
  logic trk, pd_rst, pd_off, rd, boost, timeout, stuck;

  // CLOCK AND RESET
  // The clock starts high a quarter period in, as the transistor rig's oscillator does.
  initial begin
    clk = 1'b0;
    #5 clk = 1'b1;
    forever #10 clk = ~clk;
  end

  initial #200 rst_n = 1'b1;

  // CHANNEL
  akips_channel_model #(
`include "model_parameters.svh"
  ) channel (
    .vdd (vdd), .vss (vss), .in (in),
    .thr5 (1'b1), .thr4 (1'b0), .thr3 (1'b0), .thr2 (1'b0), .thr1 (1'b0), .thr0 (1'b0),
    .rst_n_in (rst_n), .trk_in (trk), .pd_rst_in (pd_rst), .pd_off_in (pd_off), .rd_in (rd),
    .boost_in (boost), .hit (hit), .aout (aout)
  );

  akips_holdctl controller (
    .clk (clk), .rst_n (rst_n), .disc (hit), .sel (sel), .ack (ack),
    .trk (trk), .pd_rst (pd_rst), .pd_off (pd_off), .rd (rd), .boost (boost),
    .valid (valid), .busy (busy), .timeout (timeout), .stuck (stuck)
  );

  akips_sequencer sequencer (
    .clk (clk), .rst_n (rst_n), .valid (valid), .ack_enable (1'b1), .ack_cycles (ack_ns / 20),
    .sel (sel), .sample (sample), .ack (ack), .precharge (precharge)
  );

endmodule
