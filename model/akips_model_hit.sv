// One hit through the hold controller and the channel model, read out as the transistor benches read it.
`timescale 1ns/1ps
module akips_model_hit;

  real  charge_fc, hit_ns, park_v, vdd_v;
  int   ack_ns;
  real  in = 0.0;
  real  vdd, vss = 0.0;
  real  aout, follower_idle;
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic hit, sel, ack, sample, precharge;
  logic trk, pd_rst, pd_off, rd, boost, valid, busy, timeout, stuck;

  initial begin
    if (!$value$plusargs("charge_fc=%f", charge_fc)) charge_fc = 1.6;
    if (!$value$plusargs("hit_ns=%f", hit_ns)) hit_ns = 1000.0;
    if (!$value$plusargs("park_v=%f", park_v)) park_v = 1.5;
    if (!$value$plusargs("vdd=%f", vdd_v)) vdd_v = 1.8;
    if (!$value$plusargs("ack_ns=%d", ack_ns)) ack_ns = 200;
    vdd = vdd_v;
  end

  // CLOCK AND RESET
  // The clock starts high a quarter period in, as the transistor rig's oscillator does.
  initial begin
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

  // HIT AND READOUT
  // The shared input starts parked, as another channel may have left it at the far end of its range.
  initial begin
    #1 channel.shared = park_v;
    #(hit_ns - 21.0) follower_idle = channel.follower;
    #20 in = charge_fc;
    @(posedge sample);
    $display("held_step_v = %.6f", aout - follower_idle);
    $display("follower_idle_v = %.6f", follower_idle);
    if ($test$plusargs("rearm")) begin
      @(negedge busy);
      $display("dead_time_us = %.4f", ($realtime - hit_ns) * 1e-3);
    end
    $finish;
  end

  initial begin
    #(hit_ns + 60000.0);
    $display("akips_model_hit: no readout or re-arm within 60 us of the hit");
    $fatal(1);
  end

endmodule
