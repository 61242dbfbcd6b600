// Seeded random hit train through the hold controller and the channel model, counting the hits it holds.
`timescale 1ns/1ps
module akips_model_train;

  int   seed, hits, rate_khz, ack_ns;
  real  in = 0.0;
  real  vdd = 1.8;
  real  aout;
  logic clk, sample, valid, busy;
  int   sent = 0, held = 0, marked_lost = 0;

  initial begin
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("hits=%d", hits)) hits = 1000;
    if (!$value$plusargs("rate_khz=%d", rate_khz)) rate_khz = 20;
    if (!$value$plusargs("ack_ns=%d", ack_ns)) ack_ns = 200;
  end

  akips_model_rig rig (.vdd, .in, .ack_ns, .aout, .clk, .sample, .valid, .busy);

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
