// Reset test of the hold controller: rst_n from power-up and in every state, with the inputs unknown while it is low.
`timescale 1ns/1ps
module akips_reset_tb;

  localparam real PERIOD = 20.0;
  localparam int  STATES = 10;

  int seed = 7;
  int first_seed;
  int resets = 200;                  // resets after the power-up one

  logic clk;                         // unknown until the oscillator starts
  logic rst_n;
  logic disc, sel, ack;
  logic trk, pd_rst, pd_off, rd, boost, valid, busy, timeout, stuck;

  akips_holdctl controller (
    .clk, .rst_n, .disc, .sel, .ack,
    .trk, .pd_rst, .pd_off, .rd, .boost, .valid, .busy, .timeout, .stuck
  );

  function automatic int draw(input int low, input int high);
    return low + int'($unsigned($random(seed)) % (high - low + 1));
  endfunction

  function automatic real fraction();
    return real'($unsigned($random(seed)) % 1_000_000) / 1_000_000.0;
  endfunction

  task automatic at_random_phase;
    #(0.001 + (PERIOD - 0.002) * fraction());
  endtask

  // UNKNOWN OUTPUTS
  // Each output counts once for each reset in which it is seen unknown, from 1 ns after rst_n falls
  // up to the next reset.
  logic [8:0] observed, unknown_seen;
  int   unknown_outputs = 0;
  int   reset_count = 0;
  int   reset_state = 0;
  int   resets_in [STATES];
  logic watching = 1'b0;

  assign observed = {trk, pd_rst, pd_off, rd, boost, valid, busy, timeout, stuck};

  function automatic string output_name(input int index);
    case (index)
      8: return "trk";
      7: return "pd_rst";
      6: return "pd_off";
      5: return "rd";
      4: return "boost";
      3: return "valid";
      2: return "busy";
      1: return "timeout";
      default: return "stuck";
    endcase
  endfunction

  function automatic string state_name(input int index);
    case (index)
      0: return "reset";
      1: return "opening";
      2: return "clearing";
      3: return "release";
      4: return "checking";
      5: return "armed";
      6: return "warning";
      7: return "window";
      8: return "holding";
      9: return "waiting";
      default: return "unknown";
    endcase
  endfunction

  task automatic check_known(input string when);
    if (!watching) return;
    for (int index = 0; index < 9; index++)
      if (observed[index] !== 1'b0 && observed[index] !== 1'b1 && !unknown_seen[index]) begin
        unknown_seen[index] = 1'b1;
        unknown_outputs++;
        $display("# UNKNOWN at %0.3f ns: %s is %b after reset %0d in %s (%s)", $realtime,
                 output_name(index), observed[index], reset_count, state_name(reset_state), when);
      end
  endtask

  always @(posedge clk) #1 check_known("after a rising edge");
  always @(negedge clk) check_known("mid-cycle");
  always @(observed) #0.5 check_known("after an output change");

  // RESET
  // sel and ack come from a sequencer that is in reset too, and the discriminator may not have
  // settled, so every input is unknown from the fall of rst_n until a random time before its rise.

  task automatic assert_reset;
    reset_state = int'(controller.state);
    if (reset_state < STATES) resets_in[reset_state]++;
    rst_n = 1'b0;
    disc  = 1'bx;
    sel   = 1'bx;
    ack   = 1'bx;
    reset_count++;
    unknown_seen = '0;
    #1 watching = 1'b1;
    check_known("1 ns after rst_n falls");
  endtask

  task automatic release_reset(input int low_cycles);
    fork
      begin
        #((low_cycles * PERIOD) * fraction());
        disc = 1'b0;
      end
      begin
        #((low_cycles * PERIOD) * fraction());
        sel = 1'b0;
      end
      begin
        #((low_cycles * PERIOD) * fraction());
        ack = 1'b0;
      end
    join
    #((low_cycles * PERIOD) * fraction());
    rst_n = 1'b1;
  endtask

  // ACTIVITY BETWEEN RESETS
  // Discriminator pulses, and a sequencer that answers some holds and leaves others to time out.
  logic active = 1'b0;

  initial forever begin
    @(posedge clk);
    if (active && rst_n && !disc && draw(0, 199) == 0) begin
      at_random_phase();
      disc = 1'b1;
      repeat (draw(0, 9) == 0 ? draw(4100, 4300) : draw(1, 500)) @(posedge clk);
      at_random_phase();
      disc = 1'b0;
    end
  end

  initial forever begin
    @(posedge clk);
    if (active && rst_n && valid === 1'b1 && sel !== 1'b1) begin
      repeat (draw(0, 6)) @(posedge clk);
      #1 sel = 1'b1;
      if (draw(0, 3) != 0) begin
        repeat (draw(3, 520)) @(posedge clk);
        at_random_phase();
        ack = 1'b1;
        repeat (draw(1, 5)) @(posedge clk);
        at_random_phase();
        ack = 1'b0;
      end
      while (valid === 1'b1 && rst_n) @(posedge clk);
      #1 sel = 1'b0;
    end
  end

  // RUN
  initial begin
    int target;
    rst_n = 1'b0;
    disc  = 1'bx;
    sel   = 1'bx;
    ack   = 1'bx;
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("resets=%d", resets));
    first_seed = seed;

    // POWER-UP
    // rst_n is low from time zero, and the clock starts later at a random phase.
    fork
      begin
        clk = 1'bx;
        #(5.0 + 100.0 * fraction());
        clk = 1'b0;
        forever #(PERIOD / 2) clk = ~clk;
      end
      begin
        reset_count = 1;
        unknown_seen = '0;
        #1 watching = 1'b1;
        check_known("1 ns after power-up");
        #200;
        release_reset(draw(1, 10));
        active = 1'b1;

        for (int index = 0; index < resets; index++) begin
          target = index % STATES;
          repeat (5000) begin
            @(posedge clk);
            #0.001;
            if (int'(controller.state) == target) break;
          end
          if (draw(0, 1)) repeat (draw(1, 3)) @(posedge clk);
          #((PERIOD - 0.002) * fraction());
          assert_reset();
          release_reset(draw(0, 8));
        end

        repeat (400) @(posedge clk);
        $display("# seed %0d, %0d resets", first_seed, reset_count);
        for (int index = 0; index < STATES; index++)
          $display("# resets in %s: %0d", state_name(index), resets_in[index]);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
      end
    join
  end

endmodule
