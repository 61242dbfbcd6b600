Operating points
================

These levels replace the estimates of the plan. They come from one ``signoff run signoff/akips.toml`` of
the schematic: the ``inl`` bench (whole hit cycles through the hold controller) and the ``preamp``
bench. Full scale is a 16 fC hit. All values are in volts.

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
     - 0.576
     - 0.630
     - 0.580
     - 0.514
   * - Preamplifier peak at full scale
     - 0.811
     - 0.836
     - 0.785
     - 0.782
   * - Hold node at readout start, full scale
     - 0.813
     - 0.839
     - 0.790
     - 0.785
   * - Highest boosted switch gate, any hit up to 32 fC
     - 2.558
     - 2.395
     - 2.399
     - 2.640
   * - Switch gate over its source at the hold
     - 1.510
     - 1.352
     - 1.404
     - 1.585
   * - Follower output, idle
     - 0.913
     - 1.101
     - 0.930
     - 0.704
   * - Follower output at readout start, full scale
     - 1.141
     - 1.302
     - 1.130
     - 0.961

Headroom
--------

- The preamplifier baseline is 0.08 to 0.13 V above the plan's estimate, because the input device runs at
  92 uA with its replica-biased feedback device. The peak at full scale stays under 0.84 V, inside the input
  range of the peak detector's lvt OTA at every corner.
- The follower's cascoded current source needs about 0.27 V below ``vdd``. At slow_cold the follower
  reaches 1.302 V at full scale, which leaves 0.318 V.
- The boosted gate reaches 2.64 V at fast_hot. Every device on a boosted node sits below a protection
  device or in a well tied to its own source or to the boosted plate, and the largest voltage across any
  terminal pair of the switch is 1.960 V, at slow_cold during a 32 fC hit (the ``switch_stress`` row). That
  leaves 20 mV against the 1.98 V limit, the smallest margin of the design.
- The bootstrap capacitor charges to an inner supply one PMOS diode below ``vdd``, so the switch's gate drive
  is 1.35 to 1.59 V. It is constant over the signal range at each corner, and the pedestal is a constant
  offset.
