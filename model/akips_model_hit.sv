// One hit through the hold controller and the channel model, read out as the transistor benches read it.
`timescale 1ns/1ps
module akips_model_hit;

  real  charge_fc, hit_ns, park_v, vdd;
  int   ack_ns;
  real  in = 0.0;
  real  aout, follower_idle;
  logic clk, sample, valid, busy;

  initial begin
    if (!$value$plusargs("charge_fc=%f", charge_fc)) charge_fc = 1.6;
    if (!$value$plusargs("hit_ns=%f", hit_ns)) hit_ns = 1000.0;
    if (!$value$plusargs("park_v=%f", park_v)) park_v = 1.5;
    if (!$value$plusargs("vdd=%f", vdd)) vdd = 1.8;
    if (!$value$plusargs("ack_ns=%d", ack_ns)) ack_ns = 200;
  end

  akips_model_rig rig (.vdd, .in, .ack_ns, .aout, .clk, .sample, .valid, .busy);

  // HIT AND READOUT
  // The shared input starts parked, as another channel may have left it at the far end of its range.
  initial begin
    #1 rig.channel.shared = park_v;
    #(hit_ns - 21.0) follower_idle = rig.channel.follower;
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
