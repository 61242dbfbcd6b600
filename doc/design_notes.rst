Design notes
============

Each entry is a failure met while designing the channel, with its cause and its fix. The first part
covers the first cut at typical, the second the work on corners, mismatch and the drawn core. Figures
are from the schematic at tt unless a corner is named or the entry says the core was extracted.

First cut
=========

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
  small". The channel bench takes its noise from a seeded PWL file instead (``tests/cases/noise.sp``, written by
  ``tests/cases/noise_pwl.py``), which also ends after the first hit so that the idle levels stay quiet.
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

Corners, mismatch and the drawn core
====================================

Figures in this part come from ``signoff sim`` runs of single benches while designing; the tables of
the README come from the whole ``signoff run``.

Sensor model and undershoot
---------------------------

- A 1.6 fC hit at the re-arm after a 16 fC readout read 0.25 to 0.30 % of full scale low. The cause was
  in the bench, not the channel: the sensor's shot-noise resistor (86 MOhm to a fixed 0.4 V) gave the
  electrode a restore path. A hit drops the electrode by about 3 mV, and that resistor then pulls
  about 35 pA through the coupling capacitor and the feedback resistor, which holds the output 0.6 mV
  low for about 0.5 ms. The resistor now sits in a loop of its own and only its short-circuit noise
  current is copied onto the electrode. The ``rearm_after_full_scale`` row went to -0.03 % at tt on
  the schematic. The load and cascode gate filters were ruled out first: they move by under 0.2 mV.

Preamplifier
------------

- The rise time at 1.6 fC was 7.65 ns at slow_hot. It follows about 2.2 Cin Cout / (gm Cf) with
  about 0.6 pF on each side. The first attempt raised the input to 126 uA and met 6.15 ns at every
  corner, but took the channel to 452 uW with the new peak detector. The peak detector's input filter
  resistor then went from 10 to 30 kOhm, which takes its 0.2 pF off the output, and the input device
  went back to 106 uA on 22 fingers. The rise time is 4.5 to 5.3 ns over the four corners.
- The feedback bias mirror and the replica input were enlarged for matching (10 um2 a mirror device,
  four replica fingers). Note that the replica's four fingers are one instance with ``m``, which draws
  one mismatch, so the simulated spread of the decay did not change: the mismatch run sees the
  replica as one finger.

Peak detector
-------------

- The loop had 28 deg of phase margin at slow_cold and 22 deg at the cold slow crossing with low
  passives, at 0.1 uA of charger current. The pole of the charger gate node, set by the mirror
  diode's weak-inversion gm over the gate capacitance, fell inside the loop. Attempts, each run on
  the ``stability`` bench:

  1. A one-to-two mirror with a 30 uA tail: 57 deg at slow_cold, but the charger ran out of gate
     headroom at 30 uA of load, and a 16 fC capture stopped 2.4 mV short.
  2. A one-to-three mirror with a 20 uA tail: 39.6 deg at slow_cold.
  3. A one-to-two mirror with a 24 uA tail and 0.75 pF of storage: 62 deg on the schematic, and 33 deg
     once the first drawing added 32 fF to the charger gate and 80 fF to the storage.
  4. The charger gate's devices grouped in the layout (11.5 fF of wiring), a fourth storage unit and a
     smaller charger (0.63 um): 47 deg at slow_cold with the extracted core, 62 to 77 deg elsewhere,
  and with a fifth unit 52.6 deg (below).

- A resistor of 300 kOhm from the charger gate to ``vdd`` gave 83 deg, but it cut the loop gain at
  small charger currents, and a 16 fC capture stopped 16 mV short.
- The ngspice operating point of the whole channel failed at ss, 1.98 V, 70 C once the filter was
  30 kOhm, and the storage settled at 2.3 V. Two causes: a switch held closed from the start leaves its
  bootstrap charge undefined, and ngspice's stepped-gmin variant, chosen by ``gminsteps``, failed
  where its default dynamic stepping converged. Benches with static controls now keep the switch
  open, the stability bench gives the bootstrap nodes a starting guess, and the configurations set
  ``itl1`` and ``itl6`` only.
- With a fifth storage unit the loop holds 48 deg at the cold slow crossing with low passives, where it
  had 42.9 deg, and 52.6 deg at slow_cold.
- With the extracted core, a 1.6 fC step was captured 3 mV short at fast_hot. The OTA's NMOS diode
  loads (W = 2 um) sat at 0.76 V, which left the lvt input pair 0.16 V of drain-source voltage at the
  low input level of fast_hot, so its gm dropped to about 40 uS. At W = 6 um the capture loss is
  1.8 mV and the carried step 94 % (no noise).
- In one of 20 mismatch samples at tt (``carried_mismatch``) the peak detector idled 10.3 mV above its
  input and captured a 1.6 fC step 6.5 mV short, so the step was carried at 71 %, while the other 19
  read 89.7 to 96.8 %. The wider OTA loads above were the first attempt. That sample was then rerun with
  each matched group of the extracted peak detector doubled in W and L in turn: the OTA pair, its PMOS
  mirror and its loads moved the figure by under 5 %, a larger charger mirror gave 97 % and a larger
  reset sink 96 %. In reset the charger must carry the sink current, and the 4 uA reset feed-forward
  lay only 1 uA below what the two-to-one charger needs, so mismatch of the charger mirror and the sink
  left the storage 12 mV above the input. After release only the bleed brings it down, and the hit was
  captured short by that excess. The feed-forward is now 3 uA (``xrfk`` W = 6 um). The storage leaves
  reset below its idle point in every sample, and the loop lifts it in the checking cycles.
  ``carried_mismatch`` reads 89.7 to 96.7 % over the 20 samples (extracted core), and the phase margin
  (52.6 deg at slow_cold), the channel and the droop are unchanged.

Bootstrapped switch and hold capacitor
--------------------------------------

- The gate drive followed the history of refreshes, because the inner supply was an unloaded PMOS
  diode that gave back each precharge only by its subthreshold current (1.35 V down to 0.91 V over
  ten refreshes at slow_cold on the ``refresh`` deck). An NMOS-diode load on a ``pfet_01v8`` diode
  held the level but left ``vddl`` at 0.90 V at slow_cold, where the switch logic no longer switched.
  The diode is now a low-Vt PMOS with a standing load of four L = 10 devices, and the clamp at the
  input is a low-Vt NMOS. Still, at fast_hot the drive fell 64 mV after ten refreshes on the extracted
  core, because the precharge emptied the 0.4 pF reservoir by 0.2 V and the diode refilled it too
  slowly within the two open cycles. A three times wider diode and a third open cycle bring the
  change to -23 mV at slow_cold and -21 mV at fast_hot.
- Longer ``xm2``, ``xm8`` and ``xm9`` (to cut leakage from the boosted nodes) left the drive change
  unchanged and moved the pedestal by 1 mV, so they were put back.
- The pedestal was 1.1 to 1.3 mV. A full-size dummy brought it to -0.1 to +0.6 mV on the schematic.
  The drawn gate wiring adds to the switch's charge, and the dummy is now 2.5 um.
- On the first drawing the hold node stepped 10 to 13 mV down as the switch opened. About 11 fF of
  wiring joined the bottom plate to the control nets (``trkc``, ``trkbb``, ``trkm``, ``trki``), which
  swing 1.5 V at the opening edge while ``xm5`` still joins the bottom plate to the storage. The
  control nets now run on the outer tracks beyond a ``vss`` track, and the step is under 0.5 mV.
- The first drawing put 54 fF on the boosted gate and 57 fF on the top plate, which cut the gate drive
  at tt from 1.38 V to 0.93 V. The bootstrap capacitor went from 0.2 to 0.5 pF and the bootstrap
  devices sit beside it (gate 21 fF, top plate 23 fF).
- Drawn, the two input resistors took the substrate as their body, so ``trk``'s overshoot of the kit
  buffer's edge appeared between ``xrin1`` and ``vss``: 2.05 V at fast_hot. A 40 fF capacitor on
  ``trk`` cut the overshoot to 2.00 V but then carried the same pair itself. Each input resistor now
  lies over its own n-well tapped on its far end, as in the schematic, the capacitor is gone, and the
  worst pair of the switch is 1.917 V at fast_hot (gate to top plate).
- The refresh closes the switch onto a bottom plate still held at ``vss`` for the length of the delay
  stage, which pulls the storage towards ``vss`` (down to 0.07 V at slow_cold with the 0.5 pF
  capacitor), and the peak detector in reset needed about 200 ns to bring it back. With six clearing
  cycles the channel armed while the storage was still rising, and the ``channel`` bench, whose hit
  came 100 ns after the refresh, read 107 % at slow_cold. The controller now clears for twelve cycles,
  and the bench's hit comes after the refresh has ended.
- Magic drops a resistor's implant when it writes the same subcell into a second GDS, and the resistor
  then extracts as a generic poly resistor. The layout script writes each GDS flat.

- At four of the six crossed corners the gate drive after ten refreshes fell by 28 to 50 mV, and by
  50.4 mV at ss, 1.62 V, 70 C with low passives. At that crossing ``vddl`` stood at 1.379 V before
  both the first and the eleventh opening, the whole change came at the first refresh, and the
  drive sagged by only about 4 mV over a refresh period. So neither the reservoir's level nor leakage
  from the boosted nodes was the cause. Each opening pulls ``vddl`` down by about 0.18 V, and within
  the three open cycles the diode brings it back only to about 1.35 V, where the top plate is left.
  Before the first hold the top plate has had the whole reset to reach 1.38 V.
- A larger reservoir was not pursued (its run was stopped before the end). The diode still has to
  deliver the same charge, and with a smaller dip it does so at less overdrive, so the top plate
  would be left about as short.
- Second attempt: the diode is three times wider again (36 um, drawn as three devices of 12 um) and
  its load is three times wider (W = 1.26 um), so ``vddl`` keeps its level (1.373 V against
  1.379 V at that crossing) while the diode gives three times the current for a given dip. On the extracted core the change is
  -13.7 mV at ss, 1.62 V, 70 C with low passives, -9.3 mV at ss, 1.98 V, 70 C with high passives,
  -8.0 mV at ff, 1.98 V, 70 C with high passives, -6.9 mV at ff, 1.62 V, 0 C, -2.4 mV at ff, 1.98 V,
  0 C and -0.1 mV at ss, 1.62 V, 0 C with low passives, and -1.2 mV at slow_cold and -7.1 mV at
  fast_hot. The load draws about 1.2 uA more at that crossing, and the switch stress at start-up is
  1.860 V at fast_hot.

Follower
--------

- At ss, 1.62 V, 0 C with low passives the follower reached 1.393 V at full scale, 0.227 V under the
  supply, where its cascoded source needed 0.27 V, and its gain fell to 0.96. The source is now one
  L = 1 device that holds its current down to about 0.17 V, and the gain at that point is 0.982.

Discriminator and DAC
---------------------

- After trim the margin between the threshold and the hysteresis was 1.0 to 2.3 mV at tt. The
  hysteresis source (0.42/5, about 20 % mismatch) is now a 1/17 device at about 55 nA, and the release
  margin is at least 2.2 mV in 80 samples. The DAC pedestal went from 26 to 31 units to keep the
  trimmed codes inside the range.
- The hysteresis grows with temperature, while the threshold in mV is lowest at slow_hot. slow_cold is
  left about 0.04 mV above the 3 mV floor.
- A ``rst_n`` pulse during a 16 fC hold copied the hit's tail onto the reference (-9.8 % of full scale
  on the next 1.6 fC hit). The bypass now conducts only while the discriminator is low, and reset
  steers the hysteresis current to its resting side instead of forcing ``hit`` low. With the
  conditional bypass, ngspice settled at low codes with ``hit`` high, so a current-limited path sets
  the reference in reset. The row now reads -0.02 to -0.08 %.
- The bypass is blocked while ``hit`` is high, so a ``rst_n`` released before the preamplifier had
  settled after power-up left ``hit`` high with the reference far below the output, and a later
  short reset did not clear it. The entries below trace it further and give the fix.
- The 3 mV rise of the reference on a 16 fC edge comes from the input pair's common source through
  the reference-side device's gate capacitance, not from the filter switch: with the switch held open
  it is unchanged. It returns as the pair rebalances.
- ``trim`` compared output and reference 20 us after a 16 fC hit. In slow mismatch samples the
  discriminator was still high then (dead times up to 30 us at slow_cold), so the figure described no
  hit that the channel could take. It is now taken where the channel re-arms.

- After a 5 us supply ramp from 0 V, ``hit`` went high during the ramp with ``rst_n`` low at tt,
  slow_cold and slow_hot. The preamplifier output came up faster than the bypass carried the
  reference along while the bias was still settling, and the bypass is blocked once ``hit`` is high.
  With ``rst_n`` released 20 us after the ramp, ``hit`` stayed high with the reference 300 to 450 mV
  below the output (middle threshold code), and at tt a reset of 195 us after the ramp did not clear
  it either. The gate of the filter resistor also starts at 0 V and charges through its
  pseudo-resistor at about 2 mV/us, so the slow path of the bypass and the filter itself are off for
  milliseconds after power-up. At fast_hot ``hit`` stayed low, and a release 20 us after the ramp
  left the reference within 0.05 mV of the output.
- A timer (25 nA into 130 fF) now measures each reset. Once ``rst_n`` has been low for 2.4 to 5.9 us
  (fast_hot to slow_cold, 3.6 us at ff, 1.98 V, 0 C), it joins the resistor's gate to ``rg`` and,
  while ``hit`` is high, the reference to the output. ``hit`` falls 0.1 to 0.8 us later. The 1 us
  reset of the hold case never reaches the timer's threshold, so it still sees only the conditional
  bypass. A 1 us reset of a discriminator left high at fast_hot leaves it high, as before.
- In a first version the reference was joined whatever ``hit`` was. At every release its gate edge
  then stepped the reference by about 0.2 mV more than before at slow_hot (0.32 mV against 0.13 mV),
  so the join of the reference now acts only while ``hit`` is high.
- The join of the gate pulls ``rg`` down onto the gate capacitor, and the two then charge together
  from the 25 nA of ``xm19``. At slow_cold the gate is within 5 mV of its level 18.7 us into a reset,
  and 18 us after the ramp at power-up.
- Power-up, with ``rst_n`` low from the start of the ramp: ``hit`` ends low and the reference is
  within 1 mV of the output 20 us after release once ``rst_n`` rises 15 to 20 us after the ramp at tt,
  10 to 15 us at fast_hot and 20 to 25 us at slow_cold and slow_hot (the first figure failed, the
  second passed). ``hit`` is low at every release time tried; what sets the time is the
  preamplifier's own settling, because the reference is taken at release and the output still falls
  by 1 to 2 mV afterwards. ``startup`` releases ``rst_n`` 30 us after the ramp and prints
  ``hit_after_reset`` and ``reference_error_mv``.
- A discriminator left high (``rst_n`` released during the ramp) is cleared, with the reference within
  1 mV of the output 20 us later, by a reset of 10 us at tt (8 us failed), 8 us at fast_hot (6 us
  failed at 1.002 mV), 12 us at slow_hot and 13 us at slow_cold (10 us failed). The resistor's gate
  is within 5 mV of its level 6.9 us into the reset at fast_hot, 11.6 us at tt and 18.7 us at
  slow_cold, and is still 7 mV short after 15 us at slow_hot.
- After a release from an operating point the reference drifted 0.14 mV further in 30 us at tt than
  with the former discriminator at the configurations' tolerance (reltol 1e-4, 20 ns step). With
  reltol 1e-6 and a 5 ns step the two agree within 8 uV, so the difference was numerical.

Controller and benches
----------------------

- The benches with the controller took a 2 ns step because of the co-simulation delay. With a 12 ns
  controller delay and a 10 ns step a whole 1.6 fC cycle runs in 21 s instead of 45 s, and the held
  value moves by 0.05 mV, so ``inl`` takes about 5 minutes a corner.
- The refresh rows first compared held steps (the buffer output at readout start less its idle level
  before the hit) and read 0.15 % of full scale at slow_cold and 0.14 % at slow_hot. The held values
  themselves agreed within 0.03 %: the idle level after a refresh was 0.25 mV lower because the storage
  was still settling from the refresh reset, and no readout samples that level. The rows now compare the
  held values, as their wording asks (a hold after a refresh against the first hold after ``rst_n``),
  and read 0.07 % at most. The twelve clearing cycles that came later also shorten that settling.
- A stuck discriminator left the channel waiting in recovery with no sign. The controller raises
  ``stuck`` after 4096 cycles of a high discriminator, far longer than any hit, and re-arms by itself
  once the discriminator falls.
- A settled hit train would need thousands of hits, because the electrode restores through 1 GOhm in
  about 5 ms and the reference filter settles in a few ms. The ``hit_rate`` bench starts the electrode
  where the train's mean current leaves it, runs 60 hits, starts a second run with the reference at
  the mean of the output that its filter saw in the first, and prints how far the reference still
  moves.
- In the hit train the output's baseline between hits sits 10.2 mV low at 58.8 kHz of 16 fC hits,
  which is the coupling capacitor passing the train's mean current through the feedback resistor. The
  mean of the output that the reference filter sees lies 0.5 mV above that baseline (the tails below
  the threshold), but the reference settles higher still and was rising 47 e- over the last ten
  periods, so each hit also leaves a charge on the reference. The threshold then moves by 664 e- at tt
  against the 200 e- of the project's row. First attempt: the filter switch was ruled out as the path of
  the 3 mV kick on the reference (holding it open leaves the kick unchanged); the candidates left are
  the charge that the node between the switch and the resistor holds while the discriminator is high,
  and the input pair's common source. This is open.
- Three attempts at ``hit_rate_threshold``, each a full ``hit_rate`` run at tt on the schematic, and none
  kept:

  1. A second switch tied the node between the filter switch and the resistor to the reference while
     the discriminator was high. When the discriminator falls, the filter switch closes before the new
     one opens, so the output meets the reference at each falling edge: 4215 e-.
  2. The filter switch was moved one resistor segment in from the output, with a half-size dummy to
     cancel its charge on the node it leaves. That node stayed within 0.4 mV of the reference during
     the hit, but the first segment's node charged up during the hit and fed the tail in afterwards:
     746 e-.
  3. A 570 kOhm and 0.4 pF low-pass behind the filter switch: the node behind it held 37 mV above the
     reference during the hit, 1714 e-.

  The waveforms showed why the row is hard. The filter switch opens several ns after the trip, so the
  node behind it catches about 50 mV of a 16 fC edge and drives the reference through the resistor for
  the whole hit. What lands on the reference each hit is the small sum of much larger opposing charges,
  and the tails below the threshold alone move it 0.5 mV, more than the row's 0.48 mV. A design that
  meets it must keep the filter disconnected until the recovery reset and open the switch before the
  edge arrives, for example by sampling the output through a slower path. The row is kept with these
  attempts as out of reach.

Model, controller bench and flow
================================

Figures in this part come from ``signoff sim`` runs of the ``model``, ``logic`` and ``flow`` benches
at tt while building them.

Model
-----

- The first model read 4.6 % low at 1.6 fC. Three causes, each found by tracing the model's nodes
  against the block runs: the preamplifier's measured steps are peaks, and the model's integrator
  lost another 1.2 % to its own decay during the rise; the storage's sag with the charger forced off
  (3.7 mV/us, with ``pd_off`` high after the window) had been applied while charging too; and the
  pedestal grows with the held level (-0.23 mV at 1.6 fC, -0.63 mV at 16 fC at readout start), which
  a single average misplaced at both ends. The integrator now also takes the decay until the peak,
  the sag acts only with the charger off, and the pedestal has an offset and a slope. The model then
  agrees within 0.39 % at the five charges (0.48 % in the last signoff run).
- The storage's droop within the peak window could not be measured apart from the capture, because
  at 16 fC the storage still rises 1.8 mV in the last 60 ns of the window. The capture's gain and
  deficit are taken at the window's end, so they hold it.
- The model's decay of a large hit first used the small-signal time constant with the default slew of
  60 mV/us, and a 16 fC hit's dead time came out 12.9 us against 15.2 us on transistors. With the
  slew measured between 80 and 60 % of a 16 fC step (32.8 mV/us) the model gives 14.8 us and 8.3 us
  at 1.6 fC, against 15.2 and 8.4 us from ``inl``.
- A parameter file next to the project root was picked up by Icarus before the run folder's own,
  because Icarus looks in the current folder first. The model bench and the records compile in the
  folder that holds the file.
- Icarus spent about 20 us of CPU time on each model step, most of it in calls of functions (about
  2 us each). The updates are written out, the exponentials are kept while the step stays the same,
  and at rest the model waits for a hit or a control edge, up to 200 ns. A 300-hit train at 50 kHz
  runs in about a minute.

Controller bench
----------------

- After a one-cycle drop of ``sel`` during a hold, ``boost`` came one cycle late and lasted one cycle,
  because ``sel_seen`` kept the 1 from before the drop (``logic`` bench, seed 1, 20 failures). It is
  now cleared while ``sel`` is low, and the bench reads 0 failures.
- A ``rst_n`` pulse while a hit's tail is still up (in the hold or the recovery wait) lets the channel
  arm with the peak detector released on the falling tail, because reset takes the hysteresis away
  and the tail is then below the threshold. The follower's idle level stays at the tail's level until
  the next refresh, so a step taken against it reads short: 6 % at 5.19 fC in the first version of the
  ``logic`` bench (seed 8), and 3.3 mV (13 %) at 1.78 fC with the present controller (seed 8, a hit
  1.4 us after re-arm). The absolute held value carries only what is left of the tail at the hit.
  Waiting the 300 quiet cycles after every reset would avoid it but moves every bench's first arming
  by 6 us. This is open, seeds 6, 8 and 11 show it and are kept as listed misses outside CI, and the
  datasheet states it.
- A hit whose charge arrived late in the release cycle, with the charger still off, reached the
  synchroniser's output only after the three checking cycles, so the channel armed and then held a
  partly captured peak: 21.6 mV for 2.64 fC against 36.7 mV (``logic`` bench, seed 2). The
  discriminator's edge comes 12 to 25 ns after the charge and then takes two clock edges. The check
  now lasts five cycles, so a refresh keeps ``busy`` high for 24 of 277 cycles instead of 22 of 275,
  and seed 2 reads 0 failures.
- ``busy`` rises two cycles after a hit's edge arrives, because the edge passes the synchroniser
  first. Hits arriving in the last two checking cycles or the first warning cycle are held although
  ``busy`` is high. The controller note defines ``busy`` by the cycle in which the edge leaves the
  synchroniser, and the bench checks both that rule and the rule by arrival time.
- Each registered output first takes a default and then its state's value in a second non-blocking
  assignment, so Icarus shows a zero-width event at every clock edge on ``busy`` and ``trk`` while
  armed. In hardware this is no glitch, and the bench's glitch check looks at the outputs as one
  vector, where the events do not appear.
- The model steps on whole nanoseconds, so ``hit`` fell exactly on clock edges now and then. The bench
  clock is shifted by 0.5 ns.

Flow
----

- The stock flow repaired timing at the platform's typical library only. With ``CORNERS = slow fast``
  (ss 100 C 1.60 V and ff -40 C 1.95 V) it repairs both, and its final slack matched the separate
  OpenSTA timing within 2 ps.
- The port delays count from the mean clock arrival, which exists only once the clock tree is built,
  so the repair after the tree moved into a post-tree step that reads the SDC again.
- The flow's clock tree used 16x buffers for fifty registers, and the controller drew 201.5 uW at tt.
  With 4x and 8x buffers it draws 177.6 uW with no loss of slack.
- Detailed routing writes an empty DRC report when routing is clean, so the script requires the
  report's count to equal the routing metrics' count and stops if either is missing.
- Yosys and KLayout write their history and settings under ``HOME``; the flow script moves ``HOME``
  into its run folder.

Controller power
----------------

- The controller drew 177.6 uW in the stock flow at tt with OpenSTA's default activity, against the
  42 uW that the channel's 408 uW leaves of 450 uW. The registers' clock pins drew 102 uW and the
  clock tree 70 uW (five ``clkbuf_8``). The plan had estimated 20 uW.
- First attempt: four register groups on the kit's ``dlclkp_1`` clock gate, each opened only in cycles
  where the group can change (the state with the output registers, ``timeout`` and the reset
  synchroniser; the count above bit 2; the stuck counter with the edge detector's last stage; the
  ``ack`` synchroniser with ``sel_seen``). The count went from 11 to 9 bits, because it restarts on
  every change of state and never passes 499, and ``holding`` merged into ``valid``. 50 registers
  became 42 with 4 gates, and the power 95.6 uW, with the stock tree of 18 ``clkbuf_8``, delay buffers
  and dummy loads drawing 68 uW.
- Second attempt: a tree of 4x buffers at most, with no dummy loads and no insertion delay, 51.6 uW.
- Third attempt: the edge detector's stage and count bit 3 gated too, a tree of 1x and 2x buffers
  and 60 % utilisation, 46.6 uW. The 1x and 2x buffers left 158 ps at the clock pins at tt, over the
  150 ps allowed for clocks, so the tree went back to 2x and 4x buffers: 49.8 uW. What is left is the
  free-running tree (TritonCTS builds a root and two leaves even for nine sinks, about 13 uW), the
  five registers that must see every clock (the discriminator synchroniser and the low count bits,
  about 14 uW) and the four gates (about 5.6 uW). In the last signoff run the controller reads 46.8 uW,
  and the channel's transistors 412 uW since the discriminator's long-reset timer and the switch's wider
  diode load, which leave 37 uW (the row's limit now). The row stays open with these attempts, each
  recorded in ``doc/attempts``.
- OpenSTA's default activity gives each gate's enable a duty near one half, and under it the gated
  controller reads 309 uW, more than the ungated one. The flow's figure therefore comes from the
  routed netlist run in Icarus in typical use (armed, a hit every 50 us, ``ack`` 1 us after ``sel``),
  and the flow checks that netlist against the RTL on the same run (readouts, resets and an output
  signature).
- Each change of the controller kept every output on every cycle: ``sequences`` read 0 failures, and
  a lockstep run of the former RTL beside the new one with random inputs and ``rst_n`` pulses (four
  seeds of 200 000 cycles with the product's counts and four of 400 000 with shortened ones) found no
  difference in the nine outputs. This is simulation, not a formal proof.
- After the clock gates were merged, the ``logic`` bench read 14 held values 3 to 6 mV short. The
  model's integrator decayed over the whole elapsed step after a hit was added, and the gated
  controller leaves the model at rest for longer, so the first step after a hit could span up to
  200 ns. The model now decays over the step before it adds the hit, and the bench reads 0 failures.
- ``cell`` is a keyword for Yosys's slang front end, so the clock gate's instance is ``kit_gate``.


The drawn channel
-----------------

Figures in this part come from ``signoff sim`` runs of single benches and from ``signoff extract`` while
the cells were drawn, at tt unless a corner is named.

Layout scripts
~~~~~~~~~~~~~~

- The shared file's snapping procedure was first named ``snap``, which is also a Magic command that the
  kit's device generators call. The generators then failed with "wrong # args", Magic went on, and
  every cell was written without its devices. It is now ``on_grid``, and the cell rule of the
  Makefile deletes the old GDS first, so a script that stops writes nothing.
- A contact drawn around a centre off the 5 nm grid came out 5 nm short (0.165 um). Magic then writes
  no cut for it, and the kit buffers' inputs were open in the assembled LVS while Magic's own
  extraction of the saved cell found them connected. Via centres are now put on the grid before the
  pads are drawn.
- With the metal3 pad of a via2 at 0.46 um, a via on a digital track reached within 0.27 um of the
  next track at a 0.7 um pitch. The pad is now 0.40 um, the track's width. The peak detector's first
  drawing had a via stack beside a storage unit that relied on the larger pad for the metal3 minimum
  area; its second drawing moved it.
- Magic gives a MOS whose drain and source are one net the whole net's junction area on one terminal.
  The switch's dummy now has diffusions of its own, and the extraction reports no missing terminal,
  but its ``as`` still reads 2.03 um2 (all of ``b``'s diffusion) beside its own ``ad`` of 0.725 um2, so
  ``b``'s junction is simulated 64 % larger than drawn. The dummy's width was not retuned on this
  netlist; the item stays open (``signoff/pending``).

Simulating the extraction
~~~~~~~~~~~~~~~~~~~~~~~~~

- Magic extracts every finger as a device. The preamplifier's 23 schematic devices became 157 and the
  follower's 22 became 171, and the ``channel`` bench at tt took 423 s against 211 s with the
  schematic front end. The netlist that the configurations simulate now has each group of parallel
  fingers that the schematic writes as one device of ``m`` fingers back as that device
  (``layout/merge_fingers.py``). The DAC's unit sources, which the schematic keeps apart so each draws
  its own mismatch, and the fingers of a wide device split in the layout stay separate. The ``channel``
  bench then took 211 s again, and its figures moved by at most 0.07 % (``carried_pct`` 91.54 against
  91.47, ``recovered_mv`` -0.0071 against -0.0068).
- The trim search took 100 s a sample on the extracted front end against 44 s on the schematic.
  ``reset`` re-reads the whole deck (1.9 s) and every operating point needed ngspice's gmin stepping
  (2090 iterations, 2 s). The search now alters the hit source and the code bits instead, starts every
  operating point from the node voltages of one first operating point (7 iterations), takes a 2 ns
  step limit, which put the threshold between the same two charges 15 e- apart as 1 ns, and stops a
  transient as soon as ``hit`` fires. The full-scale transient stops just after the re-arm point
  instead of at 80 us. A sample now takes 64 s at tt with the same code and threshold.
- The extracted preamplifier carries 70 fF of wiring on ``out`` and 11 fF on the input gate, and its
  rise at 1.6 fC went from 5.3 to 6.6 ns at slow_hot against the 7 ns limit. Its gain fell from 14.5 to
  13.1 mV/fC at tt, part of it the 3.7 fF of extracted capacitance beside the feedback capacitor.
- Simulated from its extraction, the front end moved the discriminator's window. In a whole signoff run
  with every cell extracted, the preamplifier's gain was 11.7 mV/fC at slow_hot (12.9 on the schematic),
  so the trimmed 3000 e- stood 5.6 mV above the reference against 3.6 to 4.6 mV of hysteresis: the
  release margin fell to 1.06 mV, 7 of 80 trim samples latched, and with them the threshold row failed.
  The models configurations therefore simulate the bias, preamplifier, discriminator and DAC from their
  schematics, with the wiring that their extraction shows as wire loads in the channel top (66.9 fF on
  the output, 18.3 fF on the input node and gate, against the former 30 and 15 fF estimates); the hold
  path and the follower stay extracted. The front end's extraction is open (``signoff/pending``, first
  attempt in ``doc/attempts``).
- With the follower extracted, the model's held steps differ from the transistors' by up to 2.0 % at
  tt (1.6 fC reads 1.7 % high in the model, 8 fC 2.0 % low), against 0.37 % with its schematic. The
  model's follower gain, slew and settling come from block runs that do not see the extracted
  follower's behaviour after ``sel`` from the two park levels. The row holds at 1.998 %, with almost no
  margin; the model's readout needs that term.
- The benches read the follower's output, which a flat extraction of the channel names ``xbuf_fol``
  and the hierarchical one ``xbuf.fol``. The follower now brings it to a pin, ``fol``, and the channel
  names that net, so both configurations read ``xch.fol``.
- In the first CI run of the new trim search, 2 of 80 samples (slow_cold 13, slow_hot 8) stopped with
  "too many iterations without convergence" on the first step of a transient that followed one stopped
  at its breakpoint. Such a transient is now run once more after ``reset``, which reads the deck afresh
  and keeps the mismatch sample; both samples then passed (threshold 2920.8 to 3072.1 e-, release
  margin at least 2.219 mV over the 40 samples at slow_cold and slow_hot).
- The logic fault that leaves the switch open while the controller clears the peak detector was caught
  by ``recovered``, which reruns the ``channel`` bench at four corners. The directed sequences already
  check that every clearing closes the switch, and they catch it in one short logic run, so the fault
  now names ``controller_sequences``.
- The two circuit faults changed with the views. The cascode finger stays a schematic slip, as the
  preamplifier is simulated from its schematic. The follower's well on ``vdd`` is now planted in the
  schematic and in the drawing together (the well runs on into the ``vdd`` well above, and its tap
  strip keeps only its metal), because the follower is simulated from its extraction; the drawn cell
  still matches its schematic under the fault.
