// Seeded random hit train through the hold controller and the channel model, counting the hits it holds.
`timescale 1ns/1ps
module akips_model_train;

  int   seed, hits, rate_khz, ack_ns;
  real  in = 0.0;
  real  vdd = 1.8, vss = 0.0;
  real  aout;
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic hit, sel, ack, sample, precharge;
  logic trk, pd_rst, pd_off, rd, boost, valid, busy, timeout, stuck;
  int   sent = 0, held = 0, marked_lost = 0;

  initial begin
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("hits=%d", hits)) hits = 1000;
    if (!$value$plusargs("rate_khz=%d", rate_khz)) rate_khz = 20;
    if (!$value$plusargs("ack_ns=%d", ack_ns)) ack_ns = 200;
  end

  initial begin
    #5 clk = 1'b1;
    forever #10 clk = ~clk;
  end

  initial #200 rst_n = 1'b1;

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

  // HITS
  // Exponential gaps at the mean rate, charges uniform over 1.6 to 16 fC; the train starts once the
  // channel has armed.
  initial begin
    int gap_ns, charge_step;
    @(negedge busy);
    repeat (hits) begin
      gap_ns = $dist_exponential(seed, 1000000 / rate_khz);
      #(gap_ns);
      charge_step = $dist_uniform(seed, 16, 160);
      if (busy) marked_lost++;
      in = in + charge_step / 10.0;
      sent++;
    end
    #40000;
    $display("rate_khz = %0d", rate_khz);
    $display("hits = %0d", sent);
    $display("held = %0d", held);
    $display("busy_at_hit = %0d", marked_lost);
    $finish;
  end

  // valid is sampled on the clock, as the ADC sequencer sees it
  logic valid_before = 1'b0;

  always @(posedge clk) begin
    valid_before <= valid;
    if (valid && !valid_before) held++;
  end

endmodule
