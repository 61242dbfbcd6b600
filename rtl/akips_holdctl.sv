// Hold controller of one Akips channel: arms on the discriminator, holds the peak and hands it to the ADC.
`timescale 1ns/1ps
module akips_holdctl #(
  parameter int WINDOW       = 4,    // peak window after the synchronised edge
  parameter int REFRESH      = 256,  // idle cycles between refreshes
  parameter int WARN         = 3,    // busy ahead of a refresh
  parameter int OPEN         = 3,    // switch open, bootstrap capacitor recharging
  parameter int CLEAR        = 12,   // switch closed, hold capacitor reset with the storage
  parameter int CHECK        = 5,    // discriminator must stay low this long after a reset
  parameter int QUIET        = 300,  // discriminator low before the recovery reset
  parameter int TIMEOUT      = 500,  // cycles of valid without ack
  parameter int BOOST        = 2,    // cycles of extra follower current after sel
  parameter int STUCK        = 4096  // discriminator high this long is flagged
) (
  input  logic clk,
  input  logic rst_n,     // asynchronous, active low
  input  logic disc,      // discriminator, asynchronous
  input  logic sel,       // ADC sequencer grants the shared input
  input  logic ack,       // readout done, asynchronous
  output logic trk,       // bootstrapped switch closed
  output logic pd_rst,    // peak detector follows the preamplifier
  output logic pd_off,    // peak detector charger forced off
  output logic rd,        // select switch onto the ADC input
  output logic boost,     // follower slews the ADC input
  output logic valid,
  output logic busy,
  output logic timeout,   // last readout released without ack
  output logic stuck      // discriminator high far longer than any hit
);

  typedef enum logic [3:0] {
    RESET, OPENING, CLEARING, RELEASE, CHECKING, ARMED, WARNING, WINDOWING, HOLDING, WAITING
  } state_t;

  // Every state restarts the count and leaves it at its own limit, so the longest wait sets the width.
  // RESET counts up to 2 while the reset synchroniser fills.
  function automatic int larger(input int a, input int b);
    return a > b ? a : b;
  endfunction

  localparam int LONGEST    = larger(larger(larger(OPEN, CLEAR), larger(CHECK, REFRESH - WARN)),
                                     larger(larger(WARN, WINDOW), larger(TIMEOUT, QUIET)));
  localparam int COUNT_BITS = $clog2(larger(LONGEST, 3));
  localparam int COUNT_FAST = 3;

  // CLOCK GATES
  // A gate opens only in cycles where its register group can change, so every output keeps its cycle.
  // The enables come from registers, never straight from an input.
  logic state_clock, count_clock, high_clock, readout_clock;
  logic state_enable, count_enable, high_enable, readout_enable;

  akips_clock_gate state_gate   (.clk, .enable(state_enable),   .gated(state_clock));
  akips_clock_gate count_gate   (.clk, .enable(count_enable),   .gated(count_clock));
  akips_clock_gate high_gate    (.clk, .enable(high_enable),    .gated(high_clock));
  akips_clock_gate readout_gate (.clk, .enable(readout_enable), .gated(readout_clock));

  // SYNCHRONISERS
  logic [1:0] reset_sync;
  logic       reset_done;

  always_ff @(posedge state_clock or negedge rst_n)
    if (!rst_n) reset_sync <= '0;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_done = reset_sync[1];

  // The edge detector's stage changes only with the synchronised discriminator, so it shares the stuck
  // counter's gate.
  logic [2:0] disc_sync;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) disc_sync[1:0] <= '0;
    else        disc_sync[1:0] <= {disc_sync[0], disc};

  always_ff @(posedge high_clock or negedge rst_n)
    if (!rst_n) disc_sync[2] <= 1'b0;
    else        disc_sync[2] <= disc_sync[1];

  // ack matters only while holding. Its synchroniser runs from the peak window on, which is longer
  // than the synchroniser, so the first held cycle sees the same samples as a free-running one.
  logic [2:0] ack_sync;

  always_ff @(posedge readout_clock or negedge rst_n)
    if (!rst_n) ack_sync <= '0;
    else        ack_sync <= {ack_sync[1:0], ack};

  logic disc_high, disc_rise, ack_rise;

  assign disc_high = disc_sync[1];
  assign disc_rise = disc_sync[1] & ~disc_sync[2];
  assign ack_rise  = ack_sync[1] & ~ack_sync[2];

  // STUCK DISCRIMINATOR
  // A threshold below the hysteresis latches the discriminator high with the preamplifier at rest, and
  // the channel then waits in recovery. The flag tells the system to raise the code or pulse rst_n; the
  // channel re-arms by itself once the discriminator falls.
  localparam int HIGH_BITS = $clog2(STUCK + 1);
  logic [HIGH_BITS-1:0] high_count, high_next;

  always_comb
    if (!disc_high)               high_next = '0;
    else if (high_count != STUCK) high_next = high_count + 1'b1;
    else                          high_next = high_count;

  assign high_enable = high_next != high_count || disc_sync[2] != disc_sync[1];

  always_ff @(posedge high_clock or negedge rst_n)
    if (!rst_n) high_count <= '0;
    else        high_count <= high_next;

  assign stuck = high_count == STUCK;

  // SEQUENCE
  state_t                 state, state_next;
  logic [COUNT_BITS-1:0]  count, count_next;
  logic                   timeout_next;

  always_comb begin
    state_next     = state;
    count_next     = count + 1'b1;
    timeout_next   = timeout;
    case (state)
      RESET:
        if (reset_done) begin
          state_next = OPENING;
          count_next = '0;
        end

      OPENING:
        if (count == OPEN - 1) begin
          state_next = CLEARING;
          count_next = '0;
        end

      CLEARING:
        if (count == CLEAR - 1) begin
          state_next = RELEASE;
          count_next = '0;
        end

      RELEASE: begin
        state_next = CHECKING;
        count_next = '0;
      end

      // A hit that arrives while the peak detector resets leaves a stale peak, so it is recovered again.
      CHECKING:
        if (disc_high) begin
          state_next = WAITING;
          count_next = '0;
        end else if (count == CHECK - 1) begin
          state_next = ARMED;
          count_next = '0;
        end

      ARMED:
        if (disc_rise) begin
          state_next = WINDOWING;
          count_next = '0;
        end else if (count == REFRESH - WARN - 1) begin
          state_next = WARNING;
          count_next = '0;
        end

      // An edge seen here left the discriminator before busy rose, so it is held as usual.
      WARNING:
        if (disc_rise) begin
          state_next = WINDOWING;
          count_next = '0;
        end else if (count == WARN - 1) begin
          state_next = OPENING;
          count_next = '0;
        end

      WINDOWING:
        if (count == WINDOW - 1) begin
          state_next     = HOLDING;
          count_next     = '0;
          timeout_next   = 1'b0;
        end

      HOLDING:
        if (ack_rise) begin
          state_next = WAITING;
          count_next = '0;
        end else if (count == TIMEOUT - 1) begin
          state_next   = WAITING;
          count_next   = '0;
          timeout_next = 1'b1;
        end

      WAITING:
        if (disc_high) count_next = '0;
        else if (count == QUIET - 1) begin
          state_next = OPENING;
          count_next = '0;
        end

      default: begin
        state_next = RESET;
        count_next = '0;
      end
    endcase
  end

  // The low bits of the count change nearly every cycle and stay on the free clock.
  assign count_enable = count_next[COUNT_BITS-1:COUNT_FAST] != count[COUNT_BITS-1:COUNT_FAST];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) count[COUNT_FAST-1:0] <= '0;
    else        count[COUNT_FAST-1:0] <= count_next[COUNT_FAST-1:0];

  always_ff @(posedge count_clock or negedge rst_n)
    if (!rst_n) count[COUNT_BITS-1:COUNT_FAST] <= '0;
    else        count[COUNT_BITS-1:COUNT_FAST] <= count_next[COUNT_BITS-1:COUNT_FAST];

  // OUTPUTS
  // Registered from the next state, so every control line leaves a flip-flop and never glitches. The
  // lines and timeout change only with the state, so they share its gate with the reset synchroniser.
  assign state_enable = state_next != state || !reset_done;

  always_ff @(posedge state_clock or negedge rst_n)
    if (!rst_n) begin
      state   <= RESET;
      timeout <= 1'b0;
      trk     <= 1'b0;
      pd_rst  <= 1'b1;
      pd_off  <= 1'b0;
      valid   <= 1'b0;
      busy    <= 1'b1;
    end else begin
      state   <= state_next;
      timeout <= timeout_next;
      trk     <= 1'b0;
      pd_rst  <= 1'b0;
      pd_off  <= 1'b0;
      valid   <= 1'b0;
      busy    <= 1'b1;
      case (state_next)
        RESET, OPENING: pd_rst <= 1'b1;
        CLEARING: begin
          trk    <= 1'b1;
          pd_rst <= 1'b1;
        end
        RELEASE: begin
          trk    <= 1'b1;
          pd_off <= 1'b1;
        end
        CHECKING, WINDOWING, WARNING: trk <= 1'b1;
        ARMED: begin
          trk  <= 1'b1;
          busy <= 1'b0;
        end
        HOLDING: begin
          pd_off <= 1'b1;
          valid  <= 1'b1;
        end
        WAITING: pd_off <= 1'b1;
        default: ;
      endcase
    end

  // SELECT
  // The follower gets its extra current only for the first cycles of sel, so readout start sees the
  // same follower current as tracking did and the step carries no offset from the boost. valid is
  // high exactly while holding.
  logic [BOOST-1:0] sel_seen;

  assign readout_enable = state == WINDOWING || valid || sel_seen != '0;

  always_ff @(posedge readout_clock or negedge rst_n)
    if (!rst_n)              sel_seen <= '0;
    else if (!valid || !sel) sel_seen <= '0;
    else                     sel_seen <= {sel_seen[BOOST-2:0], 1'b1};

  assign rd    = sel & valid;
  assign boost = rd & ~sel_seen[BOOST-1];

endmodule

// Integrated clock gate of the kit, with a latch and a gate in simulation.
module akips_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated
);

`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_1 kit_gate (.CLK(clk), .GATE(enable), .GCLK(gated));
`else
  logic enable_held;

  always_latch
    if (!clk) enable_held = enable;

  assign gated = clk & enable_held;
`endif

endmodule
