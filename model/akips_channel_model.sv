// Real-number model of one Akips channel, stepped in time.
`timescale 1ns/1ps
// The defaults are the model bench's at tt (signoff run of 2026-12-21, schematic blocks with the
// extracted hold path).
module akips_channel_model #(
  // PREAMPLIFIER
  parameter real BASELINE_V     = 0.5792,     // output at rest
  parameter real GAIN_MV_FC     = 14.42,      // peak step per fC at 1.6 fC
  parameter real FULL_SCALE_MV  = 233.9,      // peak step at 16 fC
  parameter real RISE_NS        = 4.481,      // 10-90 % at 1.6 fC
  parameter real FALL_US        = 1.078,      // decay time constant of a small hit
  parameter real SLEW_MV_US     = 32.84,      // decay rate at the feedback device's current limit

  // DISCRIMINATOR
  parameter real THRESHOLD_MV   = 7.307,      // trip point above the reference at code 32
  parameter real LSB_MV         = 0.3309,     // threshold per DAC code
  parameter real HYSTERESIS_MV  = 3.27,
  parameter real DISC_DELAY_NS  = 21.26,      // from the trip point to hit

  // PEAK DETECTOR
  parameter real PD_OFFSET_MV   = 6.312,      // storage less output while in reset
  parameter real PD_GAIN        = 0.9947,     // captured step over the output's peak step
  parameter real PD_DEFICIT_MV  = 0.7526,     // captured step falls this far short at every charge
  parameter real PD_TRACK_NS    = 2.0,        // tracking time constant while charging and in reset
  parameter real PD_SAG_V_S     = 3717,       // storage droop with the charger forced off

  // SWITCH AND HOLD CAPACITOR
  parameter real TRACK_NS       = 2.0,        // hold node after the storage while the switch is closed
  parameter real PEDESTAL_MV    = 0.02968,    // hold step as the switch opens, at no held step
  parameter real PEDESTAL_SLOPE = -0.002008,  // growth of the pedestal with the held step
  parameter real DROOP_V_S      = 33.56,      // hold node drift while open

  // FOLLOWER AND SHARED INPUT
  parameter real FOL_OFFSET_V   = 0.3415,     // follower output at a hold node of 0 V
  parameter real FOL_GAIN       = 0.9842,
  parameter real HEADROOM_V     = 0.17,       // follower output stops this far below vdd
  parameter real SLEW_V_US      = 25.47,      // shared 2 pF input slewing with the boost
  parameter real SETTLE_NS      = 5.193,      // small-signal settling of the shared input

  parameter real STEP_NS        = 1.0,        // while anything moves
  parameter real IDLE_NS        = 200.0       // longest step at rest
) (
  input  real  vdd, vss,
  input  real  in,                              // charge delivered to the input, fC
  input  logic thr5, thr4, thr3, thr2, thr1, thr0,
  input  logic rst_n_in, trk_in, pd_rst_in, pd_off_in, rd_in, boost_in,
  output logic hit,
  output real  aout
);

  // Step of the preamplifier as a quadratic through the gain at 1.6 fC and the step at full scale.
  localparam real LINEAR    = (GAIN_MV_FC * 16.0 * 16.0 - FULL_SCALE_MV * 1.6) / (16.0 * 16.0 - 1.6 * 16.0) * 1e-3;
  localparam real QUADRATIC = (FULL_SCALE_MV * 1e-3 - LINEAR * 16.0) / (16.0 * 16.0);

  localparam real RISE_TAU_NS = RISE_NS / 2.197;

  real now_ns = 0.0;
  real dt_ns  = STEP_NS;

  // Fraction of a first-order error left after one step, for each time constant. They are kept
  // while the step stays the same, and the updates below are written out rather than called, since
  // a function call costs Icarus more than the rest of a step.
  localparam real REFERENCE_NS = 1e6;
  real keep_rise, keep_pd, keep_track, keep_settle, keep_reference;
  real fraction_ns = -1.0;

  task fractions(input real step_ns);
    keep_rise      = $exp(-step_ns / RISE_TAU_NS);
    keep_pd        = $exp(-step_ns / PD_TRACK_NS);
    keep_track     = $exp(-step_ns / TRACK_NS);
    keep_settle    = $exp(-step_ns / SETTLE_NS);
    keep_reference = $exp(-step_ns / REFERENCE_NS);
  endtask


  localparam real SLEW_V_S = SLEW_MV_US * 1e3;
  localparam real FALL_S   = FALL_US * 1e-6;

  real charge_seen = 0.0;
  real integrator  = 0.0;   // ideal output of the feedback network, above the baseline
  real step_v      = 0.0;   // preamplifier output above the baseline
  real out         = BASELINE_V;
  real reference   = BASELINE_V;
  real storage     = BASELINE_V + PD_OFFSET_MV * 1e-3;
  real release_out = BASELINE_V;
  real release_pd  = BASELINE_V + PD_OFFSET_MV * 1e-3;
  real hold        = BASELINE_V + PD_OFFSET_MV * 1e-3;
  real follower    = 0.0;
  real shared      = 0.0;
  logic trip = 1'b0;
  logic trk_before = 1'b0;
  logic charging_before = 1'b0;
  logic quiet = 1'b0;

  int   code;
  real  threshold;

  assign code = {thr5, thr4, thr3, thr2, thr1, thr0};
  assign #(DISC_DELAY_NS) hit = trip;
  assign aout = shared;

  // TIME STEP
  // Fine steps while anything moves. At rest the model waits for a hit or a control edge, or for
  // IDLE_NS, since the reference, the droop and the bleed only drift and are stepped exactly.
  always begin
    real dq, target, deficit, rate;
    logic charging;

    if (quiet) begin
      fork : rest
        #(IDLE_NS) disable rest;
        @(in, rst_n_in, trk_in, pd_rst_in, pd_off_in, rd_in) disable rest;
      join
    end else
      #(STEP_NS);
    dt_ns  = $realtime - now_ns;
    now_ns = $realtime;
    if (dt_ns > fraction_ns + 1e-6 || dt_ns < fraction_ns - 1e-6) begin
      fractions(dt_ns);
      fraction_ns = dt_ns;
    end

    // PREAMPLIFIER
    // The integrator decays through the feedback device, which behaves as a resistor for small hits and
    // as a current source for large ones. A hit adds its step at the end of the step, after the decay
    // over it, since after a rest the step is long. The measured steps are peaks, so a hit also adds
    // what the integrator loses until the output peaks, about ln(fall/rise) rise time constants later.
    rate = integrator / FALL_S;
    if (rate > SLEW_V_S) rate = SLEW_V_S;
    integrator -= rate * dt_ns * 1e-9;
    if (integrator < 0.0) integrator = 0.0;
    step_v = integrator + (step_v - integrator) * keep_rise;

    dq = in - charge_seen;
    charge_seen = in;
    if (dq != 0.0) begin
      target = LINEAR * dq + QUADRATIC * dq * dq;
      rate = (integrator + target) / FALL_S;
      if (rate > SLEW_V_S) rate = SLEW_V_S;
      integrator += target + rate * RISE_TAU_NS * 1e-9 * $ln(FALL_US * 1e3 / RISE_TAU_NS);
    end
    out = BASELINE_V + step_v;

    // DISCRIMINATOR
    // Reset takes the hysteresis away. The reference follows the output only while hit is low.
    threshold = (THRESHOLD_MV + LSB_MV * (code - 32)) * 1e-3;
    if (!trip && out - reference > threshold)
      trip = 1'b1;
    else if (trip && out - reference < threshold - (rst_n_in ? HYSTERESIS_MV * 1e-3 : 0.0))
      trip = 1'b0;
    if (!trip) reference = rst_n_in ? out + (reference - out) * keep_reference : out;

    // PEAK DETECTOR
    // After reset the storage follows the output's rise from where reset left both, with the capture's
    // gain and deficit, and it never follows a fall. Gain and deficit are taken at the window's end, so
    // they hold what the storage loses within the window. Once the charger is forced off the storage
    // sags, which no readout sees because the switch is open by then.
    charging = !pd_rst_in && !pd_off_in;
    if (pd_rst_in)
      storage = out + PD_OFFSET_MV * 1e-3 + (storage - (out + PD_OFFSET_MV * 1e-3)) * keep_pd;
    else begin
      if (charging && !charging_before) begin
        release_out = out;
        release_pd  = storage;
      end
      deficit = out - release_out;
      if (deficit > PD_DEFICIT_MV * 1e-3) deficit = PD_DEFICIT_MV * 1e-3;
      if (deficit < 0.0) deficit = 0.0;
      target = release_pd + PD_GAIN * (out - release_out) - deficit;
      if (charging && target > storage) storage = target + (storage - target) * keep_pd;
      else if (!charging) storage -= PD_SAG_V_S * dt_ns * 1e-9;
    end
    charging_before = charging;

    // SWITCH AND HOLD CAPACITOR
    if (trk_in) hold = storage + (hold - storage) * keep_track;
    else begin
      if (trk_before) hold += PEDESTAL_MV * 1e-3 + PEDESTAL_SLOPE * (hold - release_pd);
      hold -= DROOP_V_S * dt_ns * 1e-9;
    end
    trk_before = trk_in;

    // FOLLOWER AND SHARED INPUT
    // The shared input slews at the boosted current until it is within one settling constant's worth
    // of slope, then settles exponentially. It keeps its last value while the select switch is open.
    follower = FOL_OFFSET_V + FOL_GAIN * hold;
    if (follower > vdd - HEADROOM_V) follower = vdd - HEADROOM_V;
    if (rd_in) begin
      if (shared < follower - SLEW_V_US * SETTLE_NS * 1e-3)
        shared += SLEW_V_US * 1e-3 * dt_ns;
      else if (shared > follower + SLEW_V_US * SETTLE_NS * 1e-3)
        shared -= SLEW_V_US * 1e-3 * dt_ns;
      else
        shared = follower + (shared - follower) * keep_settle;
    end

    quiet = integrator < 1e-7 && step_v < 1e-7 && !(charging && target > storage + 1e-7)
            && (!pd_rst_in || storage - out - PD_OFFSET_MV * 1e-3 < 1e-7 && out + PD_OFFSET_MV * 1e-3 - storage < 1e-7)
            && (!trk_in || hold - storage < 1e-7 && storage - hold < 1e-7)
            && (!rd_in || shared - follower < 1e-7 && follower - shared < 1e-7);
  end

endmodule
