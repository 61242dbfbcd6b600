Operating points
================

The levels below come from the ``signoff run signoff/akips.toml`` named in the README: the ``inl`` bench
(whole hit cycles through the hold controller, with the hold path simulated from its extracted layout)
and the ``preamp`` bench. Full scale is a 16 fC hit. All values are in volts.

Signal levels
-------------

.. list-table::
   :header-rows: 1

   * - Node
     - tt (1.8 V, 27 C)
     - slow_cold (ss, 1.62 V, 0 C)
     - slow_hot (ss, 1.62 V, 70 C)
     - fast_hot (ff, 1.98 V, 70 C)
   * - Preamplifier baseline
     - 0.579
     - 0.632
     - 0.583
     - 0.517
   * - Preamplifier peak at full scale
     - 0.813
     - 0.838
     - 0.788
     - 0.784
   * - Hold node at readout start, full scale
     - 0.817
     - 0.841
     - 0.793
     - 0.790
   * - Highest boosted switch gate, any hit up to 32 fC
     - 2.399
     - 2.117
     - 2.215
     - 2.623
   * - Switch gate over its source at the hold
     - 1.358
     - 1.086
     - 1.226
     - 1.578
   * - Inner supply of the switch (``vddl``, ``refresh`` deck)
     -
     - 1.252
     -
     - 1.860
   * - Follower output, idle
     - 0.918
     - 1.104
     - 0.934
     - 0.712
   * - Follower output at readout start, full scale
     - 1.145
     - 1.303
     - 1.133
     - 0.968

Headroom
--------

- The peak at full scale stays under 0.84 V at the locked corners and reaches 0.91 V at the cold slow
  crossing with low passives, inside the input range of the peak detector's low-Vt OTA, whose NMOS loads
  are wide enough to leave the pair about 0.3 V of drain-source voltage at the low inputs of fast_hot.
- The follower's current source is one L = 1 device that holds its current down to about 0.17 V under
  the supply. At slow_cold the follower reaches 1.303 V at full scale, which leaves 0.317 V, and at the
  cold slow crossing with low passives it reaches 1.395 V, which leaves 0.225 V (the
  ``crossing_headroom`` row asks 0.22 V, the source's 0.17 V plus 50 mV).
- The boosted gate reaches 2.62 V at fast_hot. Every device on a boosted node sits below a protection
  device or in a well tied to its own source or to the boosted plate, and the largest voltage across any
  terminal pair of the drawn switch is 1.917 V, at fast_hot (the ``switch_stress`` row).
- The bootstrap capacitor charges to ``vddl``, a low-Vt diode with a standing load below the supply, so
  the switch's gate drive is 1.09 to 1.58 V over the corners and changes by at most 7.1 mV after ten
  refreshes at slow_cold and fast_hot (``refresh`` with the wider diode).
- The pedestal of the switch is -0.3 to +0.4 mV over the corners (``carried``), under 2 % of a
  1.6 fC step. It is not exactly constant over the signal range, because the dummy's gate swing is
  fixed while the switch's gate follows the signal, so the dummy's charge changes with the level of the
  hold node. Whatever part of it varies with the level is inside the INL row (0.16 to 0.28 %).

Crossed corners
---------------

Each block's shortest bench was run once at six crossings that the specification's ranges allow, outside
CI, with ``make crossings`` (the run of 2026-12-21 on the committed design): ``preamp``, ``stability``,
``startup``, ``refresh``, ``carried`` and one trim search (the nominal sample). ``inl`` and ``channel``
ran at the two crossings that stress headroom and switch voltage most: ss, 1.62 V, 0 C with low
passives in ``signoff/akips_crossing.toml`` (part of CI, ``SIGNOFF PASS``), and ff, 1.98 V, 0 C in the
same ``make crossings``. Every figure is held to the limit of its row.

That run came before the last changes to the peak detector (a smaller reset feed-forward), the switch (a
wider inner-supply diode and load), the discriminator (a long-reset timer) and the controller (five
checking cycles and clock gates). ``make crossings`` was not run again after them, except the ``refresh``
row below, and ``signoff/akips_crossing.toml`` runs in CI on the present design.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, 1.98 V, 70 C, high R and C
     - ff, 1.62 V, 0 C
     - ff, 1.98 V, 0 C
     - ss, 1.62 V, 0 C, low R and C
     - ss, 1.62 V, 70 C, low R and C
     - ff, 1.98 V, 70 C, high R and C
   * - ENC (e-)
     - 301
     - 247
     - 246
     - 228
     - 257
     - 297
   * - Rise time at 1.6 fC (ns)
     - 4.51
     - 4.73
     - 4.00
     - 4.46
     - 5.02
     - 4.46
   * - Gain (mV/fC)
     - 12.8
     - 14.3
     - 14.4
     - 16.6
     - 16.6
     - 12.6
   * - Preamplifier phase margin (deg)
     - 87.2
     - 88.2
     - 88.0
     - 87.5
     - 88.1
     - 88.2
   * - Peak detector phase margin (deg)
     - 65.3
     - 67.3
     - 62.8
     - 48.0
     - 69.6
     - 68.9
   * - Switch stress at start-up (V)
     - 1.708
     - 1.409
     - 1.739
     - 1.254
     - 1.379
     - 1.859
   * - Gate drive change after ten refreshes (mV), with the wider diode
     - -9.3
     - -6.9
     - -2.4
     - -0.1
     - -13.7
     - -8.0
   * - Carried 1.6 fC step, no noise (%)
     - 95.6
     - 92.1
     - 94.8
     - 92.2
     - 92.7
     - 95.4
   * - Pedestal (mV)
     - -0.05
     - -0.32
     - -0.04
     - -0.45
     - -0.38
     - +0.29
   * - Threshold after trim (e-)
     - 2990
     - 2964
     - 2917
     - 3017
     - 2987
     - 3026
   * - Release margin (mV)
     - 2.62
     - 2.93
     - 2.95
     - 4.05
     - 3.63
     - 2.08
   * - Hysteresis (mV)
     - 3.57
     - 3.99
     - 3.88
     - 4.10
     - 4.40
     - 4.14

At ss, 1.62 V, 0 C with low passives the whole cycles give an INL of 0.095 %, a switch stress of 1.726 V,
0.225 V between the follower at full scale and the supply, and a carried step of 86.8 % with noise
(``akips_crossing``). The first cut failed there on the follower's headroom (0.227 V against the 0.27 V
its cascoded source needed) and on the switch stress (2.064 V), and the peak detector's margin was
22 deg. At ff, 1.98 V, 0 C the whole cycles give an INL of 0.173 %, a switch stress of 1.803 V and a
carried step of 88.7 % with noise.

What failed, and what was done:

- The peak detector's loop (22 deg at ss, 1.62 V, 0 C with low passives in the first cut) now holds
  48 deg there, after the charger and storage changes in the design notes.
- The follower's headroom and the switch stress at ss, 1.62 V, 0 C with low passives are mended and
  kept as rows of ``signoff/akips_crossing.toml``.
- The gate drive after ten refreshes fell by more than the 25 mV that the project's row asks at
  slow_cold and fast_hot at four crossings, at most 50.4 mV at ss, 1.62 V, 70 C with low passives. The
  switch's inner-supply diode is now three times wider again, and the row of the table above comes
  from ``refresh`` runs at each crossing with that diode on the extracted core, after the rest of the
  table: the drive changes by 13.7 mV at most.
