// Self-checking bench of the hold controller around the channel model, driven by seeded random hits, readouts and resets.
`timescale 1ns/1ps
module akips_channel_tb;

  // DOCUMENTED TIMING, IN CLOCK CYCLES
  localparam real PERIOD         = 20.0;
  localparam int  OPEN_CYCLES    = 3;
  localparam int  CLEAR_CYCLES   = 12;
  localparam int  CHECK_CYCLES   = 5;
  localparam int  ARMED_CYCLES   = 253;
  localparam int  WARN_CYCLES    = 3;
  localparam int  WINDOW_CYCLES  = 4;
  localparam int  TIMEOUT_CYCLES = 500;
  localparam int  QUIET_CYCLES   = 300;
  localparam int  BOOST_CYCLES   = 2;
  localparam int  STUCK_CYCLES   = 4096;
  localparam int  SAMPLE_CYCLES  = 3;      // readout start after rd rises

  // HELD VALUE
  // The held step is judged once the shared input has settled, against the step that the model's
  // parameters give for the charge held. A step that arrives less than LATE_NS before the switch opens
  // may be held in part, so that hold is not judged. The band allows for the decay between two hits
  // inside the peak window.
  localparam int  SETTLED_CYCLES = 6;
  localparam real LATE_NS        = 30.0;
  localparam real BAND_MV        = 1.0;
  localparam real BAND_SHARE     = 0.03;

  // STIMULUS
  int seed     = 1;
  int first_seed;
  int hits     = 400;                // hits that the run delivers
  int cycle_limit = 2_000_000;       // the run is stopped and failed past this many cycles

  // CHANNEL
  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic sel = 1'b0;
  logic ack = 1'b0;
  logic [5:0] threshold = 6'd32;
  real  vdd = 1.8;
  real  vss = 0.0;
  real  charge = 0.0;
  logic trk, pd_rst, pd_off, rd, boost, valid, busy, timeout, stuck;
  logic hit;
  real  aout;

  // The model steps on whole nanoseconds, so the clock edges sit half a step off its grid and a hit edge
  // never falls on a clock edge.
  initial begin
    #0.5;
    forever #(PERIOD / 2) clk = ~clk;
  end

  akips_holdctl controller (
    .clk, .rst_n, .disc (hit), .sel, .ack,
    .trk, .pd_rst, .pd_off, .rd, .boost, .valid, .busy, .timeout, .stuck
  );

  akips_channel_model channel (
    .vdd, .vss, .in (charge),
    .thr5 (threshold[5]), .thr4 (threshold[4]), .thr3 (threshold[3]),
    .thr2 (threshold[2]), .thr1 (threshold[1]), .thr0 (threshold[0]),
    .rst_n_in (rst_n), .trk_in (trk), .pd_rst_in (pd_rst), .pd_off_in (pd_off),
    .rd_in (rd), .boost_in (boost),
    .hit, .aout
  );

  // FAILURES
  int failures = 0;
  int printed = 0;

  task automatic fail(input string what);
    failures++;
    if (printed < 200) $display("# FAIL at %0.3f ns: %s", $realtime, what);
    else if (printed == 200) $display("# further failures are counted, not printed");
    printed++;
  endtask

  // RANDOM DRAWS
  function automatic int draw(input int low, input int high);
    return low + int'($unsigned($random(seed)) % (high - low + 1));
  endfunction

  function automatic real fraction();
    return real'($unsigned($random(seed)) % 1_000_000) / 1_000_000.0;
  endfunction

  // REFERENCE MODEL
  // The sequence as the controller's note describes it: phases, their lengths and the level of each
  // output in them. Inputs pass two flip-flops, and edges are taken on the synchronised level.
  typedef enum int {
    RESET, OPENING, CLEARING, RELEASE, CHECKING, ARMED, WARNING, WINDOW, HOLDING, WAITING
  } phase_t;

  localparam int PHASES = 10;

  function automatic string phase_name(input int index);
    case (index)
      RESET:     return "reset";
      OPENING:   return "opening";
      CLEARING:  return "clearing";
      RELEASE:   return "release";
      CHECKING:  return "checking";
      ARMED:     return "armed";
      WARNING:   return "warning";
      WINDOW:    return "window";
      HOLDING:   return "holding";
      default:   return "waiting";
    endcase
  endfunction

  phase_t phase = RESET;
  int     left = 0;                  // cycles left in the phase
  int     cycle = 0;                 // clock edges since time zero
  logic   [1:0] release_sync = '0;
  logic   disc_first = 1'b0, disc_level = 1'b0, disc_last = 1'b0;
  logic   ack_first = 1'b0, ack_level = 1'b0, ack_last = 1'b0;
  logic   timeout_model = 1'b0;
  int     high_run = 0;
  int     rd_age = 0;
  int     sequences_after [PHASES];  // reset sequences begun from each phase
  logic   rd_model, boost_model;

  wire disc_rise = disc_level & ~disc_last;
  wire ack_rise  = ack_level & ~ack_last;

  assign rd_model    = sel && phase == HOLDING;
  assign boost_model = rd_model && rd_age < BOOST_CYCLES;

  always @(posedge clk) cycle <= cycle + 1;

  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase         <= RESET;
      left          <= 0;
      release_sync  <= '0;
      {disc_last, disc_level, disc_first} <= '0;
      {ack_last, ack_level, ack_first}    <= '0;
      timeout_model <= 1'b0;
      high_run      <= 0;
      rd_age        <= 0;
    end else begin : step
      phase_t next;
      int     next_left;

      next      = phase;
      next_left = left - 1;
      case (phase)
        RESET:     if (release_sync[1]) begin next = OPENING; next_left = OPEN_CYCLES; end
        OPENING:   if (left == 1) begin next = CLEARING; next_left = CLEAR_CYCLES; end
        CLEARING:  if (left == 1) begin next = RELEASE; next_left = 1; end
        RELEASE: begin next = CHECKING; next_left = CHECK_CYCLES; end
        CHECKING:
          if (disc_level) begin next = WAITING; next_left = QUIET_CYCLES; end
          else if (left == 1) begin next = ARMED; next_left = ARMED_CYCLES; end
        ARMED:
          if (disc_rise) begin next = WINDOW; next_left = WINDOW_CYCLES; end
          else if (left == 1) begin next = WARNING; next_left = WARN_CYCLES; end
        WARNING:
          if (disc_rise) begin next = WINDOW; next_left = WINDOW_CYCLES; end
          else if (left == 1) begin next = OPENING; next_left = OPEN_CYCLES; end
        WINDOW: if (left == 1) begin next = HOLDING; next_left = TIMEOUT_CYCLES; end
        HOLDING:
          if (ack_rise) begin next = WAITING; next_left = QUIET_CYCLES; end
          else if (left == 1) begin next = WAITING; next_left = QUIET_CYCLES; end
        WAITING:
          if (disc_level) next_left = QUIET_CYCLES;
          else if (left == 1) begin next = OPENING; next_left = OPEN_CYCLES; end
        default: ;
      endcase

      if (next == OPENING && phase != OPENING) sequences_after[phase]++;
      if (phase == WINDOW && next == HOLDING) timeout_model <= 1'b0;
      if (phase == HOLDING && next == WAITING && !ack_rise) timeout_model <= 1'b1;

      phase        <= next;
      left         <= next_left;
      release_sync <= {release_sync[0], 1'b1};
      {disc_last, disc_level, disc_first} <= {disc_level, disc_first, hit};
      {ack_last, ack_level, ack_first}    <= {ack_level, ack_first, ack};
      high_run     <= !disc_level ? 0 : (high_run < STUCK_CYCLES ? high_run + 1 : high_run);
      rd_age       <= rd_model ? rd_age + 1 : 0;
    end

  // Output levels of each phase: trk pd_rst pd_off valid busy.
  function automatic logic [4:0] phase_outputs(input phase_t p);
    case (p)
      RESET, OPENING: return 5'b01001;
      CLEARING:       return 5'b11001;
      RELEASE:        return 5'b10101;
      CHECKING:       return 5'b10001;
      ARMED:          return 5'b10000;
      WARNING:        return 5'b10001;
      WINDOW:         return 5'b10001;
      HOLDING:        return 5'b00111;
      WAITING:        return 5'b00101;
      default:        return 5'bxxxxx;
    endcase
  endfunction

  // OUTPUT CHECK
  // Every output is compared in the middle of every cycle, and once more just after rst_n falls.
  logic [8:0] expected, observed;

  function automatic string output_name(input int index);
    case (index)
      0: return "trk";
      1: return "pd_rst";
      2: return "pd_off";
      3: return "rd";
      4: return "boost";
      5: return "valid";
      6: return "busy";
      7: return "timeout";
      default: return "stuck";
    endcase
  endfunction

  assign observed = {trk, pd_rst, pd_off, rd, boost, valid, busy, timeout, stuck};

  task automatic compare_outputs(input string when);
    logic [4:0] levels;
    levels   = phase_outputs(phase);
    expected = {levels[4:2], rd_model, boost_model, levels[1:0], timeout_model, high_run == STUCK_CYCLES};
    for (int index = 0; index < 9; index++)
      if (observed[8 - index] !== expected[8 - index])
        fail($sformatf("%s is %b, expected %b in %s (%s)", output_name(index), observed[8 - index],
                       expected[8 - index], phase_name(phase), when));
  endtask

  logic checking = 1'b0;

  always @(negedge clk) if (checking) compare_outputs("mid-cycle");

  // GLITCHES
  // An output may change only at a rising clock edge or as rst_n falls, and rd and boost also as sel
  // changes. A change event with no net change is a zero-width pulse.
  realtime clock_edge_time = 0, reset_fall_time = -1, sel_change_time = -1;
  logic [8:0] outputs_before = 'x;

  always @(posedge clk) clock_edge_time = $realtime;

  always @(observed) if (checking) begin
    logic [8:0] changed;
    changed = observed ^ outputs_before;
    if (changed == '0) fail("zero-width pulse on an output");
    for (int index = 0; index < 9; index++)
      if (changed[8 - index] && $realtime != clock_edge_time && $realtime != reset_fall_time
          && !((index == 3 || index == 4) && $realtime == sel_change_time))
        fail($sformatf("%s changed away from a clock edge", output_name(index)));
    outputs_before = observed;
  end else outputs_before = observed;

  task automatic set_sel(input logic level);
    sel_change_time = $realtime;
    sel = level;
  endtask

  // HIT EDGES AND BUSY
  // A discriminator edge is judged in the cycle in which it leaves the synchroniser: it is held if busy
  // is low then or the cycle is a warning cycle, and otherwise it is lost. Against its arrival, an edge
  // that arrives while busy is low is held, and one that arrives while busy is high is lost unless it
  // arrives in the first warning cycle or in the last two checking cycles.
  int held_due [$];                  // clock edge at which valid must rise
  int held_in_warning = 0, held_while_busy = 0, held_total = 0;
  int lost_in [PHASES];
  int edges_on_clock = 0;
  logic   arrival_busy = 1'b0, arrival_known = 1'b0;
  phase_t arrival_phase = RESET;
  int     arrival_left = 0;

  always @(posedge hit) begin
    arrival_known = rst_n && $realtime != clock_edge_time
                    && !(cycle > 0 && $realtime == clock_edge_time + PERIOD);
    if (!arrival_known) edges_on_clock++;
    arrival_busy  = busy;
    arrival_phase = phase;
    arrival_left  = left;
  end

  always @(posedge clk) if (rst_n && disc_rise) begin
    logic held, held_by_arrival;
    held = busy === 1'b0 || phase == WARNING;
    held_by_arrival = !arrival_busy || (arrival_phase == WARNING && arrival_left == WARN_CYCLES)
                      || (arrival_phase == CHECKING && arrival_left <= 2);
    if (held) begin
      held_due.push_back(cycle + 1 + WINDOW_CYCLES);
      held_total++;
      if (phase == WARNING) held_in_warning++;
      if (arrival_known && arrival_busy) held_while_busy++;
    end else lost_in[phase]++;
    if (arrival_known && held != held_by_arrival)
      fail($sformatf("an edge that arrived in %s with busy %b is %s", phase_name(arrival_phase), arrival_busy,
                     held ? "held" : "lost"));
  end

  // RESETS
  int resets_in [PHASES];

  task automatic assert_reset;
    resets_in[phase]++;
    arrival_known = 1'b0;
    held_due.delete();
    reset_fall_time = $realtime;
    rst_n = 1'b0;
    #0.001 if (checking) compare_outputs("rst_n asserted");
  endtask

  task automatic release_reset;
    rst_n = 1'b1;
  endtask

  // VALID AND THE HELD CHARGE
  real  step_time [$];
  real  step_charge [$];
  real  step_follower [$];           // follower output just before the step
  real  hold_follower = 0;
  real  reset_end_time = 0;
  real  hold_charge = 0;
  logic hold_judged = 1'b0;
  logic valid_before = 1'b0;
  int   holds = 0, holds_unjudged = 0, readouts_judged = 0;
  real  worst_step_error = 0;

  always @(negedge pd_rst) reset_end_time = $realtime;

  always @(negedge clk) if (checking) begin
    if (valid === 1'b1 && valid_before !== 1'b1) begin
      int due_index;
      due_index = -1;
      foreach (held_due[index]) if (held_due[index] == cycle) due_index = index;
      if (due_index < 0) fail("valid without a held discriminator edge");
      else held_due.delete(due_index);
      holds++;
      hold_charge = 0;
      hold_judged = 1'b1;
      foreach (step_time[index])
        if (step_time[index] >= reset_end_time) begin
          if (hold_charge == 0) hold_follower = step_follower[index];
          if (step_time[index] > clock_edge_time - LATE_NS) hold_judged = 1'b0;
          else hold_charge += step_charge[index];
        end
      if (!hold_judged) holds_unjudged++;
    end
    while (held_due.size() > 0 && held_due[0] < cycle) begin
      fail("a held discriminator edge did not reach valid");
      void'(held_due.pop_front());
    end
    if (!rst_n) held_due.delete();
    valid_before = valid;
  end

  // Step of the preamplifier through the model's two points (1.6 fC and full scale), less the peak
  // detector's deficit, carried by the follower.
  function automatic real expected_step(input real held_charge);
    real preamp_mv;
    preamp_mv = channel.GAIN_MV_FC * held_charge
                + (channel.FULL_SCALE_MV - 16.0 * channel.GAIN_MV_FC) * (held_charge - 1.6) / 14.4;
    return 1e-3 * channel.FOL_GAIN * (channel.PD_GAIN * preamp_mv - channel.PD_DEFICIT_MV + channel.PEDESTAL_MV);
  endfunction

  always @(negedge clk)
    if (checking && rd === 1'b1 && rd_age == SETTLED_CYCLES && hold_judged && hold_charge > 0) begin
      real want, band, step;
      want = expected_step(hold_charge);
      band = 1e-3 * BAND_MV + BAND_SHARE * want;
      step = aout - hold_follower;
      readouts_judged++;
      if ($abs(step - want) > worst_step_error) worst_step_error = $abs(step - want);
      if (step < want - band || step > want + band)
        fail($sformatf("held step %0.2f mV for %0.2f fC, expected %0.2f +- %0.2f mV", 1e3 * step, hold_charge,
                       1e3 * want, 1e3 * band));
    end

  // COVERAGE
  int ack_kinds [5];                 // normal, early, late, twice, never
  int sel_drops = 0, sel_held = 0, window_hits = 0, timeouts = 0, stuck_flags = 0;
  int hits_sent = 0;

  always @(posedge timeout) timeouts++;
  always @(posedge stuck) stuck_flags++;

  // STIMULUS HELPERS
  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
  endtask

  task automatic at_random_phase;
    #(0.001 + (PERIOD - 0.002) * fraction());
  endtask

  function automatic real hit_charge();
    return 1.6 * 10.0 ** fraction();
  endfunction

  task automatic deliver(input real amount);
    charge = charge + amount;
    step_time.push_back($realtime);
    step_charge.push_back(amount);
    step_follower.push_back(channel.follower);
    while (step_time.size() > 64) begin
      void'(step_time.pop_front());
      void'(step_charge.pop_front());
      void'(step_follower.pop_front());
    end
    hits_sent++;
  endtask

  task automatic hit_now;
    @(posedge clk);
    at_random_phase();
    deliver(hit_charge());
  endtask

  task automatic wait_armed(input int limit);
    int waited = 0;
    while (phase != ARMED && waited < limit) begin
      @(posedge clk);
      waited++;
    end
    #0.001;
  endtask

  task automatic wait_phase(input phase_t target, input int limit);
    int waited = 0;
    while (phase != target && waited < limit) begin
      @(posedge clk);
      #0.001;
      waited++;
    end
  endtask

  // ADC SEQUENCER
  // Grants sel a few cycles after valid, or keeps it high throughout, may drop it for a few cycles,
  // and answers with ack as the hold's plan asks: after the readout, late, twice, or never. An early
  // ack is raised by the hit itself, before valid.
  typedef enum int {ACK_NORMAL, ACK_EARLY, ACK_LATE, ACK_TWICE, ACK_NEVER} ack_t;

  logic keep_sel = 1'b0;

  function automatic ack_t pick_ack();
    int roll = draw(0, 99);
    if (roll < 45) return ACK_NORMAL;
    if (roll < 60) return ACK_EARLY;
    if (roll < 75) return ACK_LATE;
    if (roll < 90) return ACK_TWICE;
    return ACK_NEVER;
  endfunction

  task automatic ack_pulse(input int length);
    at_random_phase();
    ack = 1'b1;
    cycles(length);
    at_random_phase();
    ack = 1'b0;
  endtask

  task automatic early_ack;
    cycles(draw(0, 6));
    at_random_phase();
    ack = 1'b1;
    cycles(draw(4, 60));
    at_random_phase();
    ack = 1'b0;
    cycles(draw(1, 4));
    ack_pulse(draw(1, 4));
  endtask

  task automatic readout(input ack_t plan);
    int waited = 0;
    ack_kinds[plan]++;
    while (valid !== 1'b1 && waited < 12) begin
      @(posedge clk);
      waited++;
    end
    if (valid !== 1'b1) return;

    if (keep_sel) begin
      if (!sel) begin #1 set_sel(1'b1); end
    end else begin
      cycles(draw(0, 8));
      #1 set_sel(1'b1);
    end

    fork
      if (draw(0, 4) == 0) begin
        cycles(draw(1, 12));
        #1 set_sel(1'b0);
        cycles(draw(1, 3));
        #1 set_sel(1'b1);
        sel_drops++;
      end
      case (plan)
        ACK_NORMAL: begin cycles(draw(SAMPLE_CYCLES + 1, 60)); ack_pulse(draw(1, 6)); end
        ACK_LATE:   begin cycles(draw(380, 510)); ack_pulse(draw(1, 6)); end
        ACK_TWICE:  begin
          cycles(draw(SAMPLE_CYCLES + 1, 40));
          ack_pulse(draw(1, 3));
          cycles(draw(0, 4));
          ack_pulse(draw(1, 3));
        end
        default: ;
      endcase
    join

    waited = 0;
    while (valid === 1'b1 && waited < TIMEOUT_CYCLES + 20) begin
      @(posedge clk);
      waited++;
    end
    if (!keep_sel) begin
      cycles(draw(0, 3));
      #1 set_sel(1'b0);
    end
  endtask

  // One hit, with the readout that the plan asks for.
  task automatic hit_and_readout(input ack_t plan);
    fork
      hit_now();
      if (plan == ACK_EARLY) early_ack();
      readout(plan);
    join
  endtask

  // EPISODES
  task automatic single_hit;
    wait_armed(2000);
    cycles(draw(0, ARMED_CYCLES + 4));
    hit_and_readout(pick_ack());
  endtask

  task automatic window_hit;
    wait_armed(2000);
    cycles(draw(0, 200));
    fork
      begin
        hit_now();
        #(PERIOD * draw(1, 3) * fraction());
        deliver(hit_charge());
        window_hits++;
      end
      readout(ACK_NORMAL);
    join
  endtask

  task automatic readout_hit;
    wait_armed(2000);
    cycles(draw(0, 200));
    fork
      hit_and_readout(ACK_LATE);
      begin
        wait_phase(HOLDING, 200);
        while (hit && phase == HOLDING) @(posedge clk);
        cycles(draw(1, 60));
        hit_now();
      end
    join
  endtask

  task automatic recovery_hit;
    wait_armed(2000);
    hit_and_readout(ACK_NORMAL);
    wait_phase(WAITING, 600);
    cycles(draw(0, QUIET_CYCLES + 200));
    hit_now();
  endtask

  // A hit at any cycle from a little before the warning cycles to the end of the refresh.
  task automatic refresh_hit;
    wait_phase(WARNING, 2000);
    repeat (draw(0, WARN_CYCLES + OPEN_CYCLES + CLEAR_CYCLES + CHECK_CYCLES)) @(posedge clk);
    hit_and_readout(ACK_NORMAL);
  endtask

  task automatic warning_hit;
    wait_armed(2000);
    wait_phase(WARNING, 400);
    repeat (draw(0, WARN_CYCLES)) @(posedge clk);
    #((PERIOD - 0.003) * fraction());
    deliver(hit_charge());
    readout(ACK_NORMAL);
  endtask

  // Reset in a chosen phase, at a random cycle of it and a random time in that cycle.
  int reset_target = 0;

  task automatic strike(input phase_t target);
    int skip;
    wait_phase(target, 3000);
    if (phase != target) return;
    skip = draw(0, (left > 30 ? 30 : (left > 0 ? left - 1 : 0)));
    repeat (skip) begin
      @(posedge clk);
      #0.001;
      if (phase != target) break;
    end
    #((PERIOD - 0.003) * fraction());
    assert_reset();
  endtask

  task automatic reset_episode;
    phase_t target;
    target = phase_t'(reset_target);
    reset_target = (reset_target + 1) % PHASES;

    if (target == RESET) begin
      at_random_phase();
      assert_reset();
      cycles(draw(1, 4));
      at_random_phase();
      release_reset();
      cycles(draw(0, 1));
      at_random_phase();
      assert_reset();
    end else if (target == WINDOW || target == HOLDING || target == WAITING) begin
      wait_armed(2000);
      fork
        hit_and_readout(draw(0, 1) ? ACK_NEVER : ACK_NORMAL);
        strike(target);
      join
    end else begin
      if (target == ARMED) wait_armed(2000);
      strike(target);
    end

    cycles(draw(1, 8));
    at_random_phase();
    ack = 1'b0;
    #1 set_sel(keep_sel);
    at_random_phase();
    release_reset();
  endtask

  // The threshold code drops to zero, below the hysteresis, so the discriminator latches high until
  // the code is restored.
  task automatic stuck_episode;
    wait_armed(2000);
    cycles(draw(0, 200));
    threshold = 6'd0;
    fork
      readout(ACK_NORMAL);
      cycles(STUCK_CYCLES + draw(10, 400));
    join
    threshold = 6'd32;
  endtask

  // RUN
  initial begin
    int episode;
    int stucks_done;
    int roll;

    episode = 0;
    stucks_done = 0;

    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("hits=%d", hits));
    first_seed = seed;

    // POWER-UP
    #3 assert_reset();
    cycles(4);
    at_random_phase();
    release_reset();
    checking = 1'b1;

    while (hits_sent < hits) begin
      roll = draw(0, 99);
      if (stucks_done < 2 && hits_sent >= (stucks_done + 1) * hits / 3) begin
        stuck_episode();
        stucks_done++;
      end else if (roll < 35) single_hit();
      else if (roll < 45) window_hit();
      else if (roll < 53) readout_hit();
      else if (roll < 61) recovery_hit();
      else if (roll < 69) refresh_hit();
      else if (roll < 77) warning_hit();
      else if (roll < 92) reset_episode();
      else begin
        keep_sel = !keep_sel;
        if (keep_sel) sel_held++;
        #1 set_sel(keep_sel);
      end
      episode++;
      if (cycle > cycle_limit) begin
        fail("cycle limit reached before the hits were delivered");
        break;
      end
    end

    keep_sel = 1'b0;
    #1 set_sel(1'b0);
    wait_armed(5000);
    cycles(10);
    checking = 1'b0;

    // COVERAGE
    for (int index = 0; index < PHASES; index++)
      if (resets_in[index] == 0) fail($sformatf("no reset in %s", phase_name(index)));
    foreach (ack_kinds[index])
      if (ack_kinds[index] == 0) fail($sformatf("no readout with ack plan %0d", index));
    if (held_in_warning == 0) fail("no edge held in the warning cycles");
    if (lost_in[HOLDING] == 0 || lost_in[WAITING] == 0) fail("no edge lost in the readout or the recovery wait");
    if (lost_in[OPENING] + lost_in[CLEARING] + lost_in[CHECKING] + lost_in[WARNING] == 0)
      fail("no edge lost in a refresh");
    if (timeouts == 0 || stuck_flags == 0 || sel_drops == 0 || sel_held == 0 || window_hits == 0)
      fail("a timeout, stuck flag, sel drop, held sel or window hit is missing");

    $display("# seed %0d, %0d hits, %0d episodes, %0d clock cycles", first_seed, hits_sent, episode, cycle);
    $display("# holds %0d (%0d readouts judged, worst held step %0.2f mV off; %0d holds with a late step), timeouts %0d, stuck flags %0d",
             holds, readouts_judged, 1e3 * worst_step_error, holds_unjudged, timeouts, stuck_flags);
    $display("# edges held %0d (in warning cycles %0d, arrived while busy %0d), not judged at arrival %0d",
             held_total, held_in_warning, held_while_busy, edges_on_clock);
    $display("# edges lost in opening %0d, clearing %0d, release %0d, checking %0d, warning %0d, window %0d, holding %0d, waiting %0d",
             lost_in[OPENING], lost_in[CLEARING], lost_in[RELEASE], lost_in[CHECKING], lost_in[WARNING],
             lost_in[WINDOW], lost_in[HOLDING], lost_in[WAITING]);
    $display("# resets in reset %0d, opening %0d, clearing %0d, release %0d, checking %0d, armed %0d, warning %0d, window %0d, holding %0d, waiting %0d",
             resets_in[0], resets_in[1], resets_in[2], resets_in[3], resets_in[4], resets_in[5],
             resets_in[6], resets_in[7], resets_in[8], resets_in[9]);
    $display("# reset sequences after rst_n %0d, refreshes %0d, recoveries %0d",
             sequences_after[RESET], sequences_after[WARNING], sequences_after[WAITING]);
    $display("# ack normal %0d, early %0d, late %0d, twice %0d, never %0d; sel drops %0d, sel held %0d, window hits %0d",
             ack_kinds[0], ack_kinds[1], ack_kinds[2], ack_kinds[3], ack_kinds[4], sel_drops, sel_held, window_hits);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
