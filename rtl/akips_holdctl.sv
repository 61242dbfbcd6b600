// Hold controller of one Akips channel: arms on the discriminator, holds the peak and hands it to the ADC.
`timescale 1ns/1ps
module akips_holdctl #(
  parameter int WINDOW       = 4,    // peak window after the synchronised edge
  parameter int REFRESH      = 256,  // idle cycles between refreshes
  parameter int WARN         = 3,    // busy ahead of a refresh
  parameter int OPEN         = 3,    // switch open, bootstrap capacitor recharging
  parameter int CLEAR        = 12,   // switch closed, hold capacitor reset with the storage
  parameter int CHECK        = 3,    // discriminator must stay low this long after a reset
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

  localparam int COUNT_BITS = $clog2(TIMEOUT + QUIET + REFRESH + 1);

  // SYNCHRONISERS
  logic [1:0] reset_sync;
  logic       reset_done;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= '0;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_done = reset_sync[1];

  logic [2:0] disc_sync;
  logic [2:0] ack_sync;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      disc_sync <= '0;
      ack_sync  <= '0;
    end else begin
      disc_sync <= {disc_sync[1:0], disc};
      ack_sync  <= {ack_sync[1:0], ack};
    end

  logic disc_high, disc_rise, ack_rise;

  assign disc_high = disc_sync[1];
  assign disc_rise = disc_sync[1] & ~disc_sync[2];
  assign ack_rise  = ack_sync[1] & ~ack_sync[2];

  // STUCK DISCRIMINATOR
  // A threshold below the hysteresis latches the discriminator high with the preamplifier at rest, and
  // the channel then waits in recovery. The flag tells the system to raise the code or pulse rst_n; the
  // channel re-arms by itself once the discriminator falls.
  localparam int HIGH_BITS = $clog2(STUCK + 1);
  logic [HIGH_BITS-1:0] high_count;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)                 high_count <= '0;
    else if (!disc_high)        high_count <= '0;
    else if (high_count != STUCK) high_count <= high_count + 1'b1;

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

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state     <= RESET;
      count     <= '0;
      timeout   <= 1'b0;
    end else begin
      state     <= state_next;
      count     <= count_next;
      timeout   <= timeout_next;
    end

  // OUTPUTS
  // Registered from the next state, so every control line leaves a flip-flop and never glitches.
  logic holding;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      trk     <= 1'b0;
      pd_rst  <= 1'b1;
      pd_off  <= 1'b0;
      valid   <= 1'b0;
      busy    <= 1'b1;
      holding <= 1'b0;
    end else begin
      trk     <= 1'b0;
      pd_rst  <= 1'b0;
      pd_off  <= 1'b0;
      valid   <= 1'b0;
      busy    <= 1'b1;
      holding <= 1'b0;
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
          pd_off  <= 1'b1;
          valid   <= 1'b1;
          holding <= 1'b1;
        end
        WAITING: pd_off <= 1'b1;
        default: ;
      endcase
    end

  // SELECT
  // The follower gets its extra current only for the first cycles of sel, so readout start sees the
  // same follower current as tracking did and the step carries no offset from the boost.
  logic [BOOST-1:0] sel_seen;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)                sel_seen <= '0;
    else if (!holding || !sel) sel_seen <= '0;
    else                       sel_seen <= {sel_seen[BOOST-2:0], 1'b1};

  assign rd    = sel & holding;
  assign boost = rd & ~sel_seen[BOOST-1];

endmodule
