// Routed hold controller in typical use, armed with a hit every 50 us, for the power estimate.
`timescale 1ns/1ps
module akips_holdctl_workload;

  localparam int HITS    = 10;
  localparam int LENGTH  = 50;     // cycles of discriminator high, 1 us
  localparam int SPACING = 2500;   // cycles between hits, 50 us
  localparam int READOUT = 50;     // cycles from sel to ack, 1 us

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic disc = 1'b0;
  logic sel, ack, sample, precharge;
  wire  trk, pd_rst, pd_off, rd, boost, valid, busy, timeout, stuck;

  always #10 clk = ~clk;

  // Counts and a signature of the outputs, sampled between edges, tell a netlist from a broken one.
  int          readouts = 0;
  int          refreshes = 0;
  logic [31:0] signature = '0;
  logic        valid_before = 1'b0;
  logic        pd_rst_before = 1'b0;

  always @(negedge clk) begin
    readouts      <= readouts + (valid & ~valid_before);
    refreshes     <= refreshes + (pd_rst & ~pd_rst_before);
    valid_before  <= valid;
    pd_rst_before <= pd_rst;
    signature     <= {signature[30:0], ^signature[31:28]}
                     ^ {trk, pd_rst, pd_off, rd, boost, valid, busy, timeout, stuck};
  end

  akips_holdctl controller (.*);

  akips_sequencer sequencer (
    .clk        (clk),
    .rst_n      (rst_n),
    .valid      (valid),
    .ack_enable (1'b1),
    .ack_cycles (READOUT),
    .sel        (sel),
    .sample     (sample),
    .ack        (ack),
    .precharge  (precharge)
  );

  // HITS
  // The dump starts once the channel is armed, so the reset sequence is not counted. Every edge of
  // disc falls 7 ns after a clock edge, and the hits move through the refresh cycle.
  initial begin
    repeat (5) @(posedge clk);
    #3 rst_n = 1'b1;
    wait (!busy);
    $dumpfile("workload.vcd");
    $dumpvars(0, controller);
    repeat (HITS) begin
      repeat (SPACING - LENGTH) @(posedge clk);
      #7 disc = 1'b1;
      repeat (LENGTH) @(posedge clk);
      #7 disc = 1'b0;
    end
    repeat (SPACING / 2) @(posedge clk);
    #7 $display("workload: %0d readouts, %0d peak detector resets, signature %h", readouts, refreshes, signature);
    $finish;
  end

endmodule
