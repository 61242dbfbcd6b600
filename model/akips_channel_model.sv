// Real-number model of one Akips channel, stepped at a fixed time step.
`timescale 1ns/1ps
module akips_channel_model #(
  // PREAMPLIFIER
  parameter real BASELINE_V    = 0.5792,  // output at rest
  parameter real GAIN_MV_FC    = 14.47,   // peak step per fC at 1.6 fC
  parameter real FULL_SCALE_MV = 231.5,   // peak step at 16 fC
  parameter real RISE_NS       = 4.51,    // 10-90 % at 1.6 fC
  parameter real FALL_US       = 1.2,     // decay time constant of a small hit
  parameter real SLEW_MV_US    = 60.0,    // decay rate at the feedback device's current limit

  // DISCRIMINATOR
  parameter real THRESHOLD_MV  = 6.95,    // trip point above the reference at code 32
  parameter real LSB_MV        = 0.23,    // threshold per DAC code
  parameter real HYSTERESIS_MV = 4.0,
  parameter real DISC_DELAY_NS = 2.0,     // from the trip point to hit

  // PEAK DETECTOR
  parameter real PD_OFFSET_MV  = 0.0,     // storage less output while in reset
  parameter real PD_GAIN       = 1.0,     // captured step over the output's peak step
  parameter real PD_DEFICIT_MV = 1.4,     // captured step falls this far short at every charge
  parameter real PD_TRACK_NS   = 2.0,     // tracking time constant while charging and in reset
  parameter real PD_BLEED_V_S  = 4.0,     // bleed current over the storage

  // SWITCH AND HOLD CAPACITOR
  parameter real TRACK_NS      = 2.0,     // hold node after the storage while the switch is closed
  parameter real PEDESTAL_MV   = 0.0,     // hold step as the switch opens
  parameter real DROOP_V_S     = 5.4,     // hold node drift while open

  // FOLLOWER AND SHARED INPUT
  parameter real FOL_OFFSET_V  = 0.341,   // follower output at a hold node of 0 V
  parameter real FOL_GAIN      = 0.984,
  parameter real HEADROOM_V    = 0.17,    // follower output stops this far below vdd
  parameter real SLEW_V_US     = 40.0,    // shared 2 pF input slewing with the boost
  parameter real SETTLE_NS     = 8.0,     // small-signal settling of the shared input

  parameter real STEP_NS       = 1.0
) (
  input  real  vdd, vss,
  input  real  in,                              // charge delivered to the input, fC
  input  logic thr5, thr4, thr3, thr2, thr1, thr0,
  input  logic rst_n_in, trk_in, pd_rst_in, pd_off_in, rd_in, boost_in,
  output logic hit,
  output real  aout
);

  localparam real DT = STEP_NS * 1e-9;

  // Step of the preamplifier as a quadratic through the gain at 1.6 fC and the step at full scale.
  localparam real LINEAR    = (GAIN_MV_FC * 16.0 * 16.0 - FULL_SCALE_MV * 1.6) / (16.0 * 16.0 - 1.6 * 16.0) * 1e-3;
  localparam real QUADRATIC = (FULL_SCALE_MV * 1e-3 - LINEAR * 16.0) / (16.0 * 16.0);

  function automatic real settle(input real value, input real target, input real tau_ns);
    return target + (value - target) * $exp(-STEP_NS / tau_ns);
  endfunction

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

  int   code;
  real  threshold;

  assign code = {thr5, thr4, thr3, thr2, thr1, thr0};
  assign #(DISC_DELAY_NS) hit = trip;
  assign aout = shared;

  always #(STEP_NS) begin
    real dq, target, rate, deficit;
    logic charging;

    // PREAMPLIFIER
    // A hit adds its step to the integrator at once. The integrator decays through the feedback
    // device, which behaves as a resistor for small hits and as a current source for large ones.
    dq = in - charge_seen;
    charge_seen = in;
    if (dq != 0.0) integrator += LINEAR * dq + QUADRATIC * dq * dq;
    rate = integrator / (FALL_US * 1e-6);
    if (rate > SLEW_MV_US * 1e3) rate = SLEW_MV_US * 1e3;
    integrator -= rate * DT;
    step_v = settle(step_v, integrator, RISE_NS / 2.197);
    out = BASELINE_V + step_v;

    // DISCRIMINATOR
    // Reset takes the hysteresis away. The reference follows the output only while hit is low.
    threshold = (THRESHOLD_MV + LSB_MV * (code - 32)) * 1e-3;
    if (!trip && out - reference > threshold)
      trip = 1'b1;
    else if (trip && out - reference < threshold - (rst_n_in ? HYSTERESIS_MV * 1e-3 : 0.0))
      trip = 1'b0;
    if (!trip) reference = rst_n_in ? settle(reference, out, 1e6) : out;

    // PEAK DETECTOR
    // After reset the storage follows the output's rise from where reset left both, with the capture's
    // gain and deficit; it never follows a fall, and the bleed pulls it down slowly.
    charging = !pd_rst_in && !pd_off_in;
    if (pd_rst_in)
      storage = settle(storage, out + PD_OFFSET_MV * 1e-3, PD_TRACK_NS);
    else begin
      if (charging && !charging_before) begin
        release_out = out;
        release_pd  = storage;
      end
      deficit = out - release_out;
      if (deficit > PD_DEFICIT_MV * 1e-3) deficit = PD_DEFICIT_MV * 1e-3;
      if (deficit < 0.0) deficit = 0.0;
      target = release_pd + PD_GAIN * (out - release_out) - deficit;
      if (charging && target > storage) storage = settle(storage, target, PD_TRACK_NS);
      storage -= PD_BLEED_V_S * DT;
    end
    charging_before = charging;

    // SWITCH AND HOLD CAPACITOR
    if (trk_in) hold = settle(hold, storage, TRACK_NS);
    else begin
      if (trk_before) hold += PEDESTAL_MV * 1e-3;
      hold -= DROOP_V_S * DT;
    end
    trk_before = trk_in;

    // FOLLOWER AND SHARED INPUT
    // The shared input slews at the boosted current until it is within one settling constant's worth
    // of slope, then settles exponentially. It keeps its last value while the select switch is open.
    follower = FOL_OFFSET_V + FOL_GAIN * hold;
    if (follower > vdd - HEADROOM_V) follower = vdd - HEADROOM_V;
    if (rd_in) begin
      if (shared < follower - SLEW_V_US * SETTLE_NS * 1e-3)
        shared += SLEW_V_US * 1e-3 * STEP_NS;
      else if (shared > follower + SLEW_V_US * SETTLE_NS * 1e-3)
        shared -= SLEW_V_US * 1e-3 * STEP_NS;
      else
        shared = settle(shared, follower, SETTLE_NS);
    end
  end

endmodule
