// Directed sequences of the hold controller, each checked against the cycle it must act on.
`timescale 1ns/1ps
module akips_holdctl_tb;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic disc = 1'b0;
  logic sel = 1'b0;
  logic ack = 1'b0;
  logic trk, pd_rst, pd_off, rd, boost, valid, busy, timeout, stuck;
  int   failures = 0;

  always #10 clk = ~clk;

  akips_holdctl #(.QUIET(20), .REFRESH(64), .TIMEOUT(40), .STUCK(100)) dut (.*);

  task automatic expect_that(input logic condition, input string what);
    if (!condition) begin
      failures++;
      $display("FAIL at %0t ns: %s", $time, what);
    end
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
    #1;
  endtask

  task automatic wait_armed(input int limit);
    int waited = 0;
    while (busy && waited < limit) begin
      cycles(1);
      waited++;
    end
    expect_that(!busy, "channel re-arms");
  endtask

  task automatic pulse_disc(input int length);
    #3 disc = 1'b1;
    cycles(length);
    disc = 1'b0;
  endtask

  // RESET SEQUENCE
  // Switch open with the peak detector in reset, then closed with it still in reset, then released
  // with the charger off for one cycle.
  task automatic check_reset_sequence;
    int open = 0, clear = 0, release_ = 0;
    while (busy) begin
      if (!trk && pd_rst) open++;
      if (trk && pd_rst) clear++;
      if (trk && !pd_rst && pd_off) release_++;
      expect_that(!(pd_rst && pd_off), "reset and charger-off never together");
      cycles(1);
    end
    expect_that(open >= 2, "switch open at least two cycles in reset");
    expect_that(clear >= 2, "hold capacitor cleared with the switch closed");
    expect_that(release_ == 1, "charger off for one cycle as reset ends");
  endtask

  initial begin
    // POWER-UP
    cycles(3);
    expect_that((^{trk, pd_rst, pd_off, rd, boost, valid, busy, timeout, stuck}) !== 1'bx, "no unknown output in reset");
    expect_that(!trk && pd_rst && busy, "switch open and peak detector in reset during rst_n");
    #3 rst_n = 1'b1;
    cycles(1);
    check_reset_sequence();
    expect_that(trk && !pd_rst && !pd_off, "armed and tracking");

    // ONE HIT, ACK AFTER SEL
    pulse_disc(8);
    cycles(8);
    expect_that(valid && !trk && pd_off, "valid, switch open and charger off after the window");
    expect_that(!rd, "select switch open until sel");
    sel = 1'b1;
    #1 expect_that(rd && boost, "select switch and follower boost follow sel while holding");
    cycles(2);
    expect_that(rd && !boost, "boost ends two cycles after sel");
    cycles(3);
    ack = 1'b1;
    cycles(4);
    expect_that(!valid && !rd, "ack releases the hold");
    sel = 1'b0;
    ack = 1'b0;
    expect_that(busy && pd_off, "busy and charger off while the tail decays");
    wait_armed(200);

    // ACK EDGE INSIDE THE PEAK WINDOW
    pulse_disc(2);
    expect_that(!valid, "no valid yet");
    ack = 1'b1;
    cycles(20);
    expect_that(valid, "an ack that was high before valid does not release");
    ack = 1'b0;
    cycles(3);
    ack = 1'b1;
    cycles(4);
    expect_that(!valid, "a fresh ack edge releases");
    ack = 1'b0;
    wait_armed(200);

    // NO ACK
    pulse_disc(4);
    cycles(60);
    expect_that(!valid && timeout, "a readout without ack is released and flagged");
    wait_armed(200);

    // HIT IN THE WARNING CYCLES BEFORE A REFRESH
    while (!busy) cycles(1);
    expect_that(trk && !pd_rst, "warning cycles keep the switch tracking");
    pulse_disc(4);
    cycles(8);
    expect_that(valid, "a hit seen while the refresh is announced is held");
    ack = 1'b1;
    cycles(4);
    ack = 1'b0;
    wait_armed(200);

    // HIT DURING THE REFRESH RESET
    while (!busy) cycles(1);
    cycles(4);
    expect_that(pd_rst, "refresh resets the peak detector");
    #3 disc = 1'b1;
    cycles(12);
    expect_that(busy && !valid, "a hit inside the refresh is lost");
    disc = 1'b0;
    cycles(2);
    expect_that(busy, "the channel recovers again before re-arming");
    wait_armed(200);

    // STUCK DISCRIMINATOR
    // A latched discriminator is read out once, then flagged while the channel waits; it re-arms
    // without rst_n once the discriminator falls.
    #3 disc = 1'b1;
    cycles(8);
    expect_that(valid && !stuck, "a long hit is held and not yet flagged");
    ack = 1'b1;
    cycles(4);
    ack = 1'b0;
    cycles(60);
    expect_that(busy && !stuck, "a hit shorter than the stuck limit is not flagged");
    cycles(60);
    expect_that(busy && stuck, "a discriminator high past the stuck limit is flagged");
    disc = 1'b0;
    cycles(3);
    expect_that(!stuck, "the flag drops with the discriminator");
    wait_armed(200);

    // RESET DURING A HOLD
    pulse_disc(4);
    cycles(8);
    expect_that(valid, "hold before the reset");
    rst_n = 1'b0;
    #1 expect_that(!valid && !trk && pd_rst, "rst_n drops the hold at once");
    cycles(3);
    #3 rst_n = 1'b1;
    cycles(1);
    check_reset_sequence();

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
