Design notes
============

Each entry is a failure met while designing the first cut of the channel, with its cause and its fix.
Figures are from the schematic at tt unless a corner is named.

Bias
----

- The bias had no valid operating point at slow_cold. A ``pfet_01v8`` mirror needs about 1.2 V of
  gate-source voltage at 4 uA, so the core stayed at 0.2 uA. The mirror is now ``pfet_01v8_lvt``.
- Simple mirror outputs moved 2.6 % across their compliance range. The outputs are now cascoded from a
  separate reference branch, and move by 0.09 % or less.

Preamplifier
------------

- The first ENC was 370 e-. Noise on the cascode gate and on the load gate, multiplied by the 1:87 load
  mirror, reached the output. Both gates are now filtered by about 0.93 MOhm of ``res_high_po`` and 3.5 pF
  of MOS capacitance, and ENC is 234 e- with a 0.2 pF load.
- INL was 0.12 % of full scale with the feedback device at L = 4 um, because its drain-dependent channel
  charge adds to the feedback charge. At L = 0.5 um drain-induced barrier lowering took over. W = 0.84 um and
  L = 1 um give 0.02 % or less.
- The feedback-resistor replica was off by -15 to +11 mV at the corners, because its input device was in
  another width bin and at another drain voltage than the real one. The replica is now one W = 5 um finger
  of the input device, cascoded to the input's drain voltage.
- With the real loads (discriminator, and the peak detector's 10 kOhm and 0.2 pF input filter) in place of a
  0.2 pF stand-in, the rise time at 1.6 fC grew from 4.1 ns to 6.4 ns at tt. It meets the 7 ns row at tt
  but reads 7.65 ns at slow_hot, where no attempt has been made yet.
- In one of 20 mismatch samples at tt the output was still 27 mV above its baseline 20 us after a 16 fC
  hit. The feedback device runs in weak inversion from a replica, so its mismatch acts exponentially on the
  decay time. This is open and is taken with the mismatch work.

Discriminator and DAC
---------------------

- A ``pfet_01v8`` input pair needs 1.15 V of gate-source voltage at ss and 0 C, which leaves no room for the
  tail above a 0.5 V baseline at 1.62 V. The pair is ``pfet_01v8_lvt``, 24 um2 a device, because the low-Vt
  device matches about twice as badly.
- NMOS diode loads at 0.94 V pushed the pair into triode. The loads are 120 kOhm of ``res_high_po``.
- The second stage only reached 0.65 to 0.85 V, which the output inverter read as low. A third stage with a
  1 uA current-source load restores the full swing.
- With ``rst_n`` high at the operating point, ngspice latched ``hit`` high and left the reference floating.
  Benches hold ``rst_n`` low through the operating point, and reset also forces ``hit`` low.
- Binary-width DAC bits did not scale in weak inversion (W = 16 gave nine times a W = 1 unit). Every bit is
  built from separate unit devices, which also gives each unit its own mismatch draw.
- A single ``nfet_01v8`` of L = 20 um has no operating point at ss and 0 C. The GOhm resistor is four
  devices of L = 10 um in series.
- With the resistor's gate following the preamplifier output, the reference moved 1 mV after a 16 fC hit.
  The gate now takes the baseline through a pseudo-resistor onto a 200 fF MOS capacitor, and the reference
  moves 0.2 mV.

Hold path
---------

- The first peak detector overshot by 20 to 60 mV and had about 4 % INL, because the charger gate swung
  0.7 V from a 4 uA OTA. The charger is now a current mirror with a gain of ten behind a unity-gain OTA, with
  a 2 ns input filter.
- At fast_hot a 1.6 fC hit was carried at 8 %, because the charger leaked about 10 nA at 70 C. The charger
  and its reference are ``pfet_01v8_hvt`` at L = 0.35 um.
- The storage rose 11 to 21 mV after reset, because with no bleed the loop had no idle point and the storage
  settled wherever the charger shut off. A bleed of about 5 nA (eight long NMOS in series on the reference)
  gives the loop an idle point, and the reset feed-forward is set just below what the charger needs, so the
  storage leaves reset just under its idle point and is lifted there within three cycles. The channel's
  ``recovered_mv`` went from 14 mV to -0.06 mV.
- The loop's phase margin dipped to 33 deg at 0.1 to 1 uA of charger current, where the pole of the gate node,
  set by the mirror diode's small current driving eleven gates, fell inside the loop. A mirror ratio of five
  with twice the tail current raised the worst case to 56 deg.
- At fast_hot the switch stress reached 2.05 to 2.12 V. The kit buffer's own edge takes ``trk`` past both
  rails, and edge kicks pushed the top plate to 2.0 V and the gate to -0.056 V. Only two ``res_high_po``
  resistors now touch ``trk``, feeding a 0.4 ns filter, a clamp and a keeper drive the first inverter, and the
  switch logic and the top-plate precharge run from an inner supply ``vddl`` (a PMOS diode below ``vdd``).
  The stress is 1.81 V at fast_hot. The bootstrap capacitor now charges to ``vddl``, so the gate drive is
  about 1.5 V at tt instead of 1.8 V.
- Two attempts at the stress failed first. A 0.42/20 PMOS feedback from ``trkb`` to ``trki`` pulled ``trki``
  0.2 V below ``vss`` with its channel charge, and a second inner rail ``vssl`` was lifted to 0.5 V by the
  bottom plate's charge, so the switch's off gate reached the signal range and the hold leaked 6 mV.
- The buffer settled slowly (85 to 88 ns into 2 pF), because the boost mirror shared the ``ib_buf`` gate, and
  its switching drain kicked that 2 uA node by about 30 mV, which recovered with a 7 ns time constant. The
  boost has its own reference branch now.
- The follower's gain was about 0.91, and a 1.6 fC hit was carried at 76.5 % against the 85 % floor. The
  follower's own output conductance (28 uS against 454 uS of gm) was the main loss. Its drain is now held a
  fixed step below its source by an lvt PMOS whose gate follows the hold node through an NMOS level shift,
  and the current source is cascoded. The gain is 0.97 to 0.98 at the four corners, and the carried step is
  88 % at tt.
- A W = 400 um bootstrap device on the hold node gave a gain of 0.99 but kicked the hold node by 100 mV at
  ``sel``, and a ``pfet_01v8`` in that place (|Vth| near 0.95 V) put the follower in triode (gain 0.63). The
  level-shifted lvt drive replaced both.
- Dropping from the boosted 120 uA to 40 uA stepped the follower's gate-source voltage by about 95 mV, which
  decayed with a 4.6 ns time constant. While ``boost`` is high, a steering device now takes back about twice
  the follower current, so the boost dies away as ``aout`` reaches its level. The low end of the hold range
  still settles in 63 ns at tt and 74 ns at slow_hot, against the 60 ns acquisition time.
- With the follower boost on for the whole of ``sel``, the buffer output at readout start sat about 120 mV
  above its tracking level, so the held step carried the boost as an offset. The controller now gives the
  boost for the first two cycles of ``sel`` only (``boost``), and readout start sees the tracking current.

Controller and benches
----------------------

- A ``rst_n`` pulse during a 16 fC hold bypasses the discriminator's reference filter while the
  preamplifier output still carries the hit's tail, so the reference keeps the tail's level and the next
  1.6 fC hit is not seen for milliseconds. First attempt: the controller clears the hold capacitor with the
  switch closed and the peak detector in reset after ``rst_n``, which removed the old charge on the hold
  node but not the reference's error, so the ``reset_during_hold`` row reads -9.0 to -9.8 % at the four
  corners. This is open. The bypass should end only once the reference has settled to the baseline, or take
  the baseline from the reset of the peak detector.
- A 1.6 fC hit at the re-arm after a 16 fC readout reads 0.26 % of full scale low at tt (0.25 to 0.30 % at
  the four corners), against the 0.1 % of the project's row. First attempt: the controller waits for the
  discriminator to stay low for 300 cycles (6 us) before the recovery reset, which removed the tail of the
  hit itself. What is left is about 0.6 mV of slow undershoot of the preamplifier after a large hit, which
  the next attempt must take on in the preamplifier or by a longer wait.
- In the channel bench the second hit came at 15.6 us, before the channel had re-armed at the slow corners,
  where the preamplifier decays in 1.4 to 1.65 us, so the second readout was missing. The second hit now
  comes at 18.5 us.
- At slow_cold the peak detector had no operating point, because its bleed used ``nfet_01v8`` of L = 20 um,
  which has none at ss and 0 C. The bleed is sixteen devices of L = 10 um in series.
- The pile-up case first compared the buffer output just before ``ack`` with its own value at readout start,
  which measured the follower's slow settling at the low end of its range as a disturbance. It is now
  compared with a lone 1.6 fC hit read out the same way.

- The controller's ``ack_armed`` flag was redundant, because ``ack`` acts on a synchronised rising edge that
  can only fall inside the hold state. It was removed, and the directed test now raises ``ack`` inside the
  peak window to show that an early edge is ignored.
- Icarus returned true from ``$isunknown`` on a concatenation of known outputs. The reset check uses a
  reduction XOR compared with ``1'bx`` instead.
- Two Icarus instances of ``d_cosim`` cannot run in one ngspice ("This VVP simulation has already run"), so
  the hold controller and the testbench ADC sequencer share one wrapper (``tb/akips_channel_cosim.sv``).
- A seeded ``trrandom`` source whose steps fell on the clock's breakpoints stopped ngspice with "timestep too
  small". The channel bench takes its noise from a seeded PWL file instead (``benches/noise.sp``, written by
  ``benches/noise_pwl.py``), which also ends after the first hit so that the idle levels stay quiet.
- An analog clock through a kit buffer added a breakpoint at every edge, and the idle channel ran at about
  0.5 s a cycle. The clock reaches only the co-simulated controller, so it is an XSPICE ``d_osc`` source.
- With a time step of up to 5 ns, and now and then at 2 ns, the Icarus shim printed "time reversal": ngspice
  went back past a time to which Icarus had already advanced. ``d_cosim`` puts an output out directly only
  when it falls within its ``delay`` (1 ns by default) of the current step, and otherwise truncates the step.
  Every bench with the controller now sets ``delay=3n``, more than its 2 ns step limit, so outputs leave the
  controller 3 ns after the clock edge as a clock-to-output delay would. No such message was seen in the runs
  made since.
- The first noise injection was 30 times too large and fired the discriminator before the hit. It is sized
  from the ``.noise`` result (0.55 mV rms at the output at tt), and the channel bench prints the realised
  ``noise_mv``.
