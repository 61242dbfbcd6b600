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
     - No bleed. The storage only leaks, and the refresh re-baselines it every 256 idle cycles.
     - ``function`` and ``function_typ`` rows, ``model_agreement`` (pending)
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
     - The switch is open during ``rst_n`` and two cycles after, and every 256 idle cycles a refresh
       opens it for two cycles.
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
     - a settled hit-train bench (pending)
   * - S4
     - INL is judged on the schematic core, while the specification asks for the extracted one.
     - serious
     - ``inl`` will use the extracted core once it is drawn. Until then the row stays pending.
     - ``inl`` row (pending for the extracted core)
   * - S5
     - The channel re-arms on the previous hit's tail, and recovery from full scale is never checked.
     - serious
     - The controller waits for the discriminator to stay low for ``QUIET`` cycles before it resets.
     - ``rearm_after_full_scale`` row from ``inl`` (pending, -0.26 % at tt)
   * - S6
     - Reset and refresh open the switch while the storage resets, so the hold capacitor keeps old charge.
     - serious
     - After the bootstrap capacitor recharges, the switch closes with the peak detector still in reset
       for ``CLEAR`` cycles, after ``rst_n`` and in every refresh.
     - ``reset_during_hold`` row from ``inl`` (pending: the hold capacitor is cleared, but the
       discriminator reference keeps the tail after ``rst_n``)
