Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan, and
again by a second reading of the plan and the specification. Every finding below was worked as a
concrete case, and the plan was changed where it held. No limit was eased. The last column names the
row, bench or test that covers the case. Rows marked pending are in ``signoff/pending`` until their
part is built.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A bleed of 20 to 50 nA on the storage loses 1.2 to 4.3 mV of a 1.6 fC step at slow_hot before the
       hold, so the carried step falls under 85 %.
     - serious
     - A constant bleed of about 5 nA, not 20 to 50 nA, which gives the loop an idle point and takes
       about 0.4 mV off the storage between the peak and the hold at every amplitude.
     - ``function`` and ``function_typ`` rows, ``model_agreement`` row
   * - R2
     - A reset to ground fights the peak detector's own loop, and the storage overshoots by 0.3 V at
       release.
     - serious
     - Reset runs the peak detector as a two-way follower of the preamplifier, and the charger is forced
       off (``pd_off``) for the cycle in which reset ends.
     - ``recovered`` and ``rearm_function`` rows of ``channel``
   * - R3
     - The bootstrap capacitor is never charged while the switch idles closed, so the first hold after
       power-up has an unknown gate drive.
     - serious
     - The switch is open during ``rst_n`` and a few cycles after, and every 256 idle cycles a refresh
       opens it (three cycles since the review of the first cut).
     - every bench starts from ``rst_n``; ``channel`` idles through a refresh; ``inl`` prints
       ``switch_vgs_v``
   * - R4
     - The boosted gate reaches about 2.35 V at fast_hot, so a plain pull-down sees more than 1.98 V.
     - serious
     - A protection NMOS with its gate at ``vdd`` in series with every pull-down from a boosted node, and
       every device on a boosted node in a well tied to its own source or to the boosted plate.
     - ``switch_stress`` row from ``inl``; ``switch_vmax_v`` printed by ``startup``
   * - R5
     - The slow tail of a 1.6 fC hit chatters the discriminator, which a noiseless transient never shows.
     - serious
     - At least 3 mV of hysteresis at the input, switched into the first stage, and seeded noise at the
       input of ``channel``. The controller waits for the discriminator to be low for a long quiet time.
     - ``fires_once`` row with noise injected
   * - R6
     - A low-pass of the preamplifier output bypassed at peak-detector reset captures the tail, and the
       next threshold moves to about 5700 e-.
     - serious
     - The reference is a low-pass of the preamplifier output that is disconnected while the
       discriminator is high, bypassed only during ``rst_n`` (see S3 for why the input node was dropped).
     - ``trim`` prints ``threshold_after_fs_e``
   * - R7
     - PMOS followers on one shared node form a minimum selector, and the 2 pF arriving at another
       channel's level needs time.
     - serious
     - A select switch per channel, closed only while that channel holds and ``sel`` is high, readout
       start three cycles after ``sel``, and benches that park the 2 pF at the far end of the range.
     - ``channel`` prints ``settle_ns``
   * - R8
     - The CPU time of CI was never added up.
     - serious
     - The trim search is capped at 24 transients of 150 ns, ``startup`` runs without the controller, and
       the faults aim at short benches.
     - measured seconds in the README
   * - R9
     - The peak detector's loop is weakest at idle, when the charger carries almost nothing.
     - minor
     - The stability row takes the worse of the idle and charging points.
     - ``peakdet_stability`` row
   * - R10
     - A 100 MOhm sensor bias undershoots the next hit, and a diode leakage grows 60 times at 70 C.
     - minor
     - The sensor model uses 1 GOhm and 0.6 nA at every corner, with the shot noise of the leakage.
     - ``preamp`` prints ``sensor_v`` and ``leak_na``
   * - R11
     - The readout handshake had no rules for early, late, repeated or missing ``ack``.
     - minor
     - ``ack`` is synchronised and acts only on a rising edge after ``valid``, 500 cycles without it
       release the hold and set ``timeout``, and ``rst_n`` is released through a synchroniser.
     - ``controller_sequences`` row; logic bench (pending)
   * - R12
     - The budgets missed terms (linear INL sum, output load, pair area, MIM spread, bias resistor).
     - minor
     - The budgets carry them.
     - ``inl``, ``preamp`` and ``trim`` rows

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A 16 fC hit during a 1.6 fC hold charges the storage, forward-biases the switch body into the
       hold node and overstresses the switch at release.
     - serious
     - The controller forces the charger off from the opening of the switch until the recovery reset.
     - ``pileup`` row from ``inl`` and the ``switch_stress`` row over its cycle
   * - S2
     - A hit one cycle before a refresh is still in the synchroniser, so the refresh resets over its peak.
     - serious
     - ``busy`` rises three cycles before a refresh, and an edge seen in them cancels the refresh and is
       held as usual. After every reset the channel re-arms only if the discriminator stayed low for
       three more cycles, otherwise it recovers again.
     - ``controller_sequences`` row (directed RTL sequences); logic bench (pending)
   * - S3
     - The input node sits above the output by the mean feedback current times the feedback resistor, so
       a reference taken from it moves the threshold at high hit rates.
     - serious
     - The reference filters the preamplifier output, disconnected while the discriminator is high.
     - ``hit_rate_threshold`` and ``hit_rate_step`` rows (the threshold row is missed and listed)
   * - S4
     - INL is judged on the schematic core, while the specification asks for the extracted one.
     - serious
     - ``inl`` simulates the drawn core, extracted with capacitance.
     - ``inl`` row on the extracted core
   * - S5
     - The channel re-arms on the previous hit's tail, and recovery from full scale is never checked.
     - serious
     - The controller waits for the discriminator to stay low for ``QUIET`` cycles before it resets.
     - ``rearm_after_full_scale`` row from ``inl`` (the undershoot came from the sensor model's
       restore path, see the design notes)
   * - S6
     - Reset and refresh open the switch while the storage resets, so the hold capacitor keeps old charge.
     - serious
     - After the bootstrap capacitor recharges, the switch closes with the peak detector still in reset
       for ``CLEAR`` cycles, after ``rst_n`` and in every refresh.
     - ``reset_during_hold`` row from ``inl``; the reference bypass now acts only while the
       discriminator is low

Review of the first cut
-----------------------

The first cut was read as waveforms at tt, run at crossed corners and over 8 mismatch samples of the
``channel`` bench, and the plan for the drawn core, the model and the logic was read against it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The peak detector's loop had 28 deg of phase margin at slow_cold and 22 deg at the cold slow
       crossing with low passives, at 0.1 uA of charger current, where the charger mirror's diode
       puts a pole inside the loop.
     - serious
     - A two-to-one charger mirror (was five-to-one) with a 24 uA tail, four storage units, and the
       charger's gate node kept short in the layout.
     - ``peakdet_stability`` row on the extracted core at every corner; crossings in
       ``doc/operating_points.rst``
   * - C2
     - The preamplifier's rise time was 7.65 ns at slow_hot against 7 ns.
     - serious
     - The peak detector's input filter resistor went from 10 to 30 kOhm, which takes its 0.2 pF off
       the output, and the input device runs at 106 uA.
     - ``rise_time`` row at every corner; crossings
   * - C3, P2
     - The switch's inner supply was an unloaded diode, so the gate drive followed the history of
       refreshes and fell by 0.44 V over ten refreshes at slow_cold.
     - serious
     - A low-Vt diode with a standing load and three open cycles a refresh.
     - ``refresh_drive`` row (slow_cold, fast_hot) on the ``refresh`` deck, and the same deck at the six
       crossings after the diode was widened again; ``refresh_small`` and ``refresh_full`` rows from
       ``inl``
   * - C4
     - A 1.6 fC hit was carried at 85.1 % at fast_hot, with a 1.43 mV pedestal.
     - serious
     - A dummy a little over the switch's size, the switch's control nets kept away from its bottom
       plate in the layout, and wider OTA loads in the peak detector, which capture the step faster.
     - ``function`` row; ``carried_mismatch`` row, met after the peak detector's reset feed-forward
       went from 4 to 3 uA (design notes)
   * - C5
     - A 16 fC hit leaves the channel dead for about 17 us, which nothing printed.
     - minor
     - ``inl`` prints the dead time at 1.6 and 16 fC, and the ``hit_rate`` bench runs a settled train
       at the rate that the dead time allows.
     - ``hit_rate_threshold`` (out of reach after three attempts, in ``signoff/pending``) and
       ``hit_rate_step`` rows
   * - C6
     - The reference rose 3.1 mV on a 16 fC edge before its switch opened.
     - minor
     - The kick comes from the input pair's common source through the reference-side gate, not from
       the filter switch, and it returns as the pair rebalances. Its error at re-arm is printed.
     - ``trim`` prints ``ref_error_e`` in every sample at every corner
   * - C7
     - A discriminator whose threshold lies below its hysteresis stays high after a hit, and the
       controller waits with ``busy`` high and no sign.
     - serious
     - A smaller, better-matched hysteresis current, a release margin printed in every trim sample,
       and a ``stuck`` flag from the controller after 4096 cycles of a high discriminator.
     - ``release_margin`` and ``hysteresis`` rows; ``controller_sequences`` row
   * - P1
     - The whole run would pass 180 CPU minutes once the core, the model and the logic were added.
     - serious
     - The benches with the controller take a 10 ns step with a 12 ns controller delay, which halved
       ``inl``, and the holds after a refresh are two more runs of ``inl``. The configurations run side by
       side, and ``inl`` and ``model`` run their ngspice runs three and four at a time. The last CI run
       took 33.4 minutes on 8 cores, over the 30-minute aim, because the fault caught by
       ``recovered`` reran ``channel`` at four corners after the benches; that fault is now caught by
       the controller's sequences. The run is still over its time (B5).
     - the run-time section of the README
   * - P3
     - At ss, 1.62 V, 0 C with low passives the follower left 0.23 V for its cascoded source, and the
       switch saw 2.06 V across ``xm7p`` on a 32 fC hit.
     - serious
     - One long current source instead of the cascode, and a lower inner supply at the cold corners.
     - ``akips_crossing`` configuration (``crossing_headroom``, ``crossing_switch_stress``,
       ``crossing_inl``, ``crossing_function``)
   * - P4
     - The stress measurement failed on an extracted netlist, and a layout fault judged by ``inl``
       would be caught by a crash.
     - serious
     - The measurement takes an extracted netlist's capacitors as wiring and still fails on any other
       element; the layout fault is caught by LVS.
     - ``tests/test_switch_stress.py``; the ``akips_core`` fault
   * - P5
     - PMOS devices on the boosted plate cannot share the switch's deep n-well.
     - minor
     - They have their own n-well outside it.
     - ``akips_core`` LVS and DRC
   * - P6
     - The model agreement must compare held steps, not absolute outputs.
     - minor
     - The model bench compares the held step, ``aout`` at readout start less the follower's idle
       level, on the model and on the transistors.
     - ``model_agreement`` row
   * - P7
     - An edge in the three warning cycles before a refresh is held while ``busy`` is high.
     - minor
     - The controller note and the datasheet define ``busy`` with that window, and the logic bench
       checks that definition every cycle.
     - ``controller_sequences`` and ``logic_bench`` rows

Review of the model, the logic and the flow
-------------------------------------------

The model, the controller's bench and its flow were read against the plan once each ran, and the long
records were run on the model (``make model-records``).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The plan gave the controller about 20 uW at 50 MHz. The stock flow gave 177.6 uW, and with the
       channel's 408 uW the sum passes the 450 uW of the power row.
     - serious
     - Clock gates on the idle register groups, a smaller count and a smaller clock tree: 46.8 uW from
       the routed netlist in typical use in the last run, 10 uW over the 37 uW that the channel's
       412 uW leaves, after three attempts.
     - ``controller_power`` row (out of reach, in ``signoff/pending``); the goal
       ``channel_and_controller_power_uw`` records the sum
   * - M2
     - After a one-cycle drop of ``sel`` during a hold, ``boost`` came one cycle late.
     - minor
     - ``sel_seen`` is cleared while ``sel`` is low.
     - ``logic_bench`` row
   * - M3
     - A ``rst_n`` pulse during a hit's tail arms the channel with the tail still on the
       preamplifier, and the follower's idle level stays at the tail until the next refresh, so a
       step taken against it reads short (13 % at 1.78 fC, logic bench seed 8).
     - minor
     - None yet: a quiet wait after every reset would move every bench's first arming. The datasheet
       states it.
     - ``logic`` bench with ``+seed=6``, ``8`` and ``11`` (listed misses, outside CI)
   * - M6
     - A hit whose charge arrives late in the release cycle, with the charger off, reached the
       synchroniser's output after the three checking cycles and was held partly captured (logic bench,
       seed 2).
     - serious
     - Five checking cycles.
     - ``logic_bench`` row; seed 2 outside CI
   * - M4
     - An idle channel refreshes every 277 cycles with ``busy`` high for 24, so 9 % of hits are lost
       at any rate, on top of the dead time (model records: 14.3 % lost at 5 kHz against 5.4 % from
       the dead time alone).
     - minor
     - None: the refresh keeps the switch's gate drive. The datasheet gives the loss against rate.
     - ``doc/model_records.rst``
   * - M5
     - A ``rst_n`` released before the preamplifier had settled after power-up left the discriminator
       high, and no reset cleared it.
     - serious
     - A long-reset timer in the discriminator joins the reference to the output while ``hit`` is high.
       ``rst_n`` must stay low 30 us after the supply ramp.
     - ``power_up_reset`` and ``power_up_reference`` rows from ``startup``


Review of the drawn core
------------------------

The drawn core of the specification was measured as a layout designer would read it (its GDS, its
extraction and its script), and the plan for drawing the rest of the channel was read against it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The hold path was a 747 um row of three cells whose wiring between them, including the loop's
       feedback from ``store`` to ``sense``, was drawn nowhere.
     - serious
     - The whole channel is a strip 100 um tall: eight cells side by side 1 um apart, the electrode at
       one end and the logic at the other, band tracks for the bias currents, the preamplifier output
       and the controls, and the hold path's joins drawn across the gaps. The assembled channel is
       extracted flat and simulated.
     - ``signoff/akips_channel.toml`` (DRC, LVS, LEF, ``channel_function``, ``channel_inl``); the
       channel top's wire load on ``out`` from that extraction
   * - L2
     - The layout script was a placer by well class and a channel router, so matching and coupling
       followed from list order.
     - serious
     - One script a cell under ``layout/``, devices at explicit coordinates from a written pattern, routes
       drawn where the script says, and one shared file with devices, vias, wires, pins and the strip's
       rows.
     - ``make layout``; every cell's DRC and LVS in ``signoff/akips_cells.toml``
   * - L3
     - The charger's two-to-one mirror, the reset sink with its feed-forward and reference, and the OTA's
       mirrors were not matched.
     - serious
     - Charger D B A B D; sink, feed-forward and reference diode in one array with the reference in the
       middle; loads and mirrors interdigitated; the input pair a cross-quad. The other cells' ratios are
       drawn the same way (the README lists each pattern).
     - ``carried_mismatch`` and ``decay_mismatch`` rows on the extracted cells; ``peakdet_capture`` row
   * - L4
     - Twelve of the hold capacitor's sixteen units were dummies that matched nothing.
     - minor
     - Two by two over a ``vss`` shield on metal2 and metal3; the schematic's comment on common-centroid
       placement is gone.
     - ``holdcap`` row; LVS of ``akips_holdcap`` and its planted fault
   * - L5
     - The deep n-well had no guard ring, and its n-tap ring reached metal through one contact.
     - serious
     - A ``vss`` ring of p+ taps 2 um outside the deep n-well, contacted along its length, and the
       n-tap ring contacted on metal1 on all four sides.
     - DRC and LVS of ``akips_bootsw``
   * - L6
     - Ports were bare labels inside the routing channels and power a single 0.4 um track.
     - minor
     - Pins on the cell edges and band edges, straps along both long edges of every cell and of the
       strip, and a LEF of the channel.
     - ``lef`` check of ``signoff/akips_channel.toml``
   * - L7
     - The switch's dummy extracted with a missing terminal and carried all of ``b``'s junction.
     - minor
     - The dummy has diffusions of its own and no missing terminal. Magic still gives a device whose
       drain and source are one net that net's whole junction area on one terminal, so ``b`` is
       simulated 64 % larger than drawn, and the dummy was not retuned.
     - open, in ``signoff/pending`` (``tool:``)
   * - B5
     - CI had no headroom once the drawn cells, the assembled channel and the new benches were added.
     - serious
     - Extracted fingers merged back where the schematic has one device; the trim search on altered
       sources from one operating point; the INL sweep's middle charges and the five-charge channel
       run end after readout; a shorter ``channel`` deck; the logic fault caught by the directed
       sequences. The CI run of commit 68094e7 still took 32.3 minutes and 236 CPU minutes on 8 cores,
       and that of commit 7f7c374 (documents only) 27.4 and 200, against the 30 and 160 allowed
       (open: the flat channel's ``channel`` runs, 19 minutes each, and the trim samples that run
       again are next).
     - the README's run-time table


Review of the datasheet
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Settling claimed from the far end, run from ``vdd`` - 0.3 V; one trim claimed for every supply
       and temperature; the droop row's conditions unstated.
     - minor
     - Datasheet and README say what holds.
     - documents only; no bench
