Akips amplitude readout
=======================

Akips reads the amplitude of one timing pixel of a monolithic time-of-flight PET chip in SKY130. The
sensor charge is integrated by a charge-sensitive preamplifier. A leading-edge discriminator with a 6-bit
threshold DAC gives the timestamp edge to the TDC, and a peak detector follows the preamplifier. At the
end of a peak window a bootstrapped switch isolates the peak on a 1 pF hold capacitor, and a PMOS
follower puts the held value on a 2 pF ADC input shared with other channels. A synthesisable hold
controller sequences the channel from the discriminator edge to the readout. The held amplitude is
linear over 1.6 to 16 fC and serves both the energy measurement and the time-walk correction.

.. code-block:: text

              Cc 5 pF                                   +-- akips_disc ---> hit (to the TDC)
    sensor --||--+-- akips_preamp --------------------+     |  ref: gated low-pass of the preamp output
    500 fF       |   (Cf 60 fF, MOS feedback R)       |     v  thr[5:0] -> akips_thdac
    0.6 nA                                            |  akips_holdctl (50 MHz)
                                                      |     |  pd_rst, pd_off, trk, rd, boost
                     akips_peakdet --[akips_bootsw]---+-- akips_buffer --[sel]--> aout (shared 2 pF)
                                                      |
                                                akips_holdcap 1 pF
    akips_bias (constant-gm) feeds every block

Pins
----

======================== =========== ========================================================================
Pin                      Type        Description
======================== =========== ========================================================================
``vdd``, ``vss``         supply      1.62 to 1.98 V
``in``                   analog in   sensor electrode, the outer plate of the 5 pF coupling capacitor
``thr[5:0]``             digital in  threshold code, static; trimmed per channel at the supply and
                                     temperature of use
``clk``                  digital in  50 MHz
``rst_n``                digital in  asynchronous reset, active low; low for 30 us after power-up
``sel``                  digital in  the ADC sequencer grants the shared input, synchronous to ``clk``
``ack``                  digital in  readout done, asynchronous, acts on a rising edge
``hit``                  digital out discriminator, for the TDC
``valid``                digital out a held value is ready
``busy``                 digital out a hit arriving now is lost (exact definition below)
``timeout``              digital out the last hold was released after 500 cycles without ``ack``
``stuck``                digital out the discriminator has been high for 4096 cycles
``aout``                 analog out  held amplitude onto the shared 2 pF ADC input while ``sel`` is granted
======================== =========== ========================================================================

Operating conditions
--------------------

============================== ===================================================================
Condition                      Value
============================== ===================================================================
supply                         1.62 to 1.98 V
temperature                    0 to 70 C
sensor                         500 fF with routing, up to 0.6 nA of leakage, biased through 1 GOhm
input range                    1.6 to 16 fC (electrons collected)
clock                          50 MHz
shared ADC input               2 pF, may be left anywhere in 0.2 V to ``vdd`` - 0.3 V by another channel
threshold code                 0 to 63, set per channel by a trim search at the supply and temperature
                               of use (6 to 47 over corners and mismatch); without mismatch, codes
                               under 16 latch the discriminator
reset after power-up           ``rst_n`` low for at least 30 us after ``vdd`` has reached 1.62 V
============================== ===================================================================

A code trimmed at one supply and temperature does not keep the threshold within 2700 to 3300 e- over the
whole 1.62 to 1.98 V and 0 to 70 C. The trim search is made with hits of known charge, as the ``trim``
bench makes it; that bench trims and reads at one corner, so it does not measure this drift.

Operation
---------

While the channel is armed, the hold capacitor tracks the peak detector through the closed switch. A
hit's discriminator edge passes a two-stage synchroniser, a peak window of four cycles lets the peak
detector capture the preamplifier's peak, and the switch opens 6 to 7 cycles (120 to 140 ns) after the
edge. ``valid`` rises with the opening. When the ADC sequencer raises ``sel``, the select switch puts the
follower onto the shared input with extra current (``boost``) for two cycles. An ``ack`` edge ends the
readout; without one the hold is released after 500 cycles and ``timeout`` is raised.

The channel then waits until the discriminator has been low for 300 cycles (6 us), so that the
preamplifier's tail has decayed, and runs its reset sequence: the switch opens while the bootstrap
capacitor recharges, closes with the peak detector in reset, and the peak detector is released. The
channel is armed again 21 cycles later if the discriminator stayed low. An idle channel refreshes in the
same way every 256 cycles.

``busy`` is low exactly while the controller is armed. A discriminator edge is judged by ``busy`` as it
stands after the second rising clock edge that follows the edge: it is held if ``busy`` is low then, and
also in the three warning cycles before a refresh, where ``busy`` is already high but the edge is held as
usual and the refresh is dropped. Every other edge is lost and never reaches ``valid``. The hold
controller note gives every state and cycle count.

Timing
------

The figures are from the signoff run named under Results, on transistors with the extracted hold path,
except the loss table, which is the model's. No bench of the project measures the settling from 0.2 V;
that row comes from whole-channel runs outside the benches that read one hold after each start level.

======================================= ============================================================
Interval                                Value
======================================= ============================================================
hit to switch opening, ``valid``        6 to 7 clock cycles (120 to 140 ns)
``sel`` to sampling                     at least 3 cycles (60 ns)
settling of the shared input to 0.1 %   49 ns at tt, 62 ns at slow_cold and slow_hot, 72 ns at fast_hot,
of full scale from ``vdd`` - 0.3 V      from ``sel``, after a 1.6 fC hit
settling of the shared input from       slower: not within 0.1 % of full scale 80 ns after ``sel`` at tt
0.2 V                                   and slow_cold (Limitations)
dead time, 1.6 fC hit                   8.5 us at tt (8.0 to 9.0 us over the corners)
dead time, 16 fC hit                    15.3 us at tt (13.6 to 17.5 us over the corners)
refresh                                 every 277 cycles (5.54 us) while idle, ``busy`` high for 24
reset to armed                          24 rising clock edges after ``rst_n`` rises
======================================= ============================================================

The dead time runs from the hit to the next arming, with ``ack`` 200 ns after ``sel``. It grows with the
charge because the preamplifier's feedback device discharges a large hit at a limited rate (about
33 mV/us at tt), and over mismatch the discriminator can stay high for up to 30 us after a 16 fC hit at
slow_cold. Together with the refresh, which keeps the switch's gate drive, it sets the loss of hits
against rate. The table runs the model with the controller on 300 hits a rate, with charges uniform
over 1.6 to 16 fC (model records); the last column is a non-paralysable dead time of the model's mean
(11.4 us) alone. At low rates the difference is the refresh (8.7 % of the idle time); at high rates a
hit in the recovery wait restarts it, so the dead time is partly paralysable.

============== ================================ ======================================
Rate (kHz)     Lost, model with the controller  Non-paralysable dead time alone
============== ================================ ======================================
5              13.0 %                            5.4 %
10             15.0 %                            10.2 %
20             31.0 %                            18.6 %
40             42.0 %                            31.4 %
60             54.7 %                            40.7 %
80             65.7 %                            47.7 %
100            73.3 %                            53.3 %
============== ================================ ======================================

Results
-------

Every row of the specification and of the project, with its figure at each corner, from the signoff run
in the CI run of 2026-12-21 on commit ``68094e7`` (``signoff run signoff/akips.toml``). "transistors"
means the bias, preamplifier, discriminator and DAC on their schematics, with the wiring of their drawn
cells as wire loads, and the peak detector, switch, hold capacitor and follower simulated from their
drawn, capacitance-extracted cells; "model" the real-number model against the same transistors; "RTL"
the controller's Icarus benches; "routed netlist" the controller after the stock OpenROAD flow. Rows with
mismatch samples give the range over 20 samples at each corner. Stretch rows gate nothing. The ``droop``
row reads ``aout`` during one readout that ``sel`` holds for the 5 us; a held value that waits 5 us for
its readout droops 0.16 mV at the hold node at fast_hot (``core_droop`` on the extracted hold path, in
``signoff/akips_cells.toml`` in the same CI run, 2 mV allowed). The table is written by
``doc/plots.py`` from that run.

.. include:: results.rst

In the same CI run every drawn cell passes both DRC decks and LVS and holds its own row
(``signoff/akips_cells.toml``). The assembled channel passes DRC, LVS and its LEF check,
and its flat extraction, with the wiring between the cells, carries a 1.6 fC hit at 91.1 % (tt) and
95.0 % (fast_hot) and holds an INL over the model's five charges of 0.17 % (tt) and 0.26 % (fast_hot) of
full scale (``signoff/akips_channel.toml``). At ss, 1.62 V, 0 C with low resistors and capacitors, where the levels
sit highest, INL and the carried step hold their rows (``signoff/akips_crossing.toml``). The six crossed
corners are in the operating-point notes.

Power
-----

From the signoff run named under Results: the channel on transistors with the extracted hold path, the
controller on its routed netlist.

================================ ============ =====================================================
Part                             Power, tt    Source
================================ ============ =====================================================
channel transistors, 1.8 V       412 uW       ``channel`` bench, idle and armed (294 to 599 uW over
                                              the corners)
hold controller, 50 MHz          47 uW        ``flow`` bench, routed netlist in typical use
together                         459 uW       goal ``channel_and_controller_power_uw``
================================ ============ =====================================================

The transistors meet the specification's 450 uW. With the controller the channel draws 459 uW, 9 uW over
that budget (``controller_power`` row, out of reach after three attempts). Under OpenSTA's default
activity, which opens the clock gates half of the time, the controller reads about 300 uW.

Curves
------

Each plot is written by ``doc/plots.py`` from the run named under Results, and the threshold plot from
``make curves`` (the ``dac`` deck at the four corners) on the same commit.

.. figure:: held_amplitude.png

   Held step at ``aout`` against charge at readout start, and its distance from the best-fit line in %
   of the step at 16 fC (``inl`` bench, four corners).

.. figure:: noise_spectrum.png

   Output noise density of the preamplifier with the 500 fF sensor (``preamp`` bench, ``.noise``). The
   ENC is 246 e- at tt and 286 e- at slow_hot.

.. figure:: dead_time.png

   Dead time against charge: the model at tt (line) and the transistors at 1.6 and 16 fC (``inl``
   bench, four corners).

.. figure:: threshold_dac.png

   Threshold against the DAC code, from a slow input ramp through the trip point, converted with each
   corner's gain (``dac`` deck, ``make curves``). Below code 16 the threshold falls under the
   hysteresis and the discriminator latches at rest.

.. figure:: akips_channel.png

   The channel as drawn: a strip 100 um wide, the electrode's pin at the left end, the preamplifier,
   bias, discriminator, DAC, peak detector, switch, hold capacitor and follower, the shared ``aout``
   line and the kit buffers at the right end (``make layout-png``).

.. figure:: akips_hold_path.png

   The hold path from the peak detector to the follower at a scale where its matched groups can be
   read (``make layout-png``).

Layout
------

The channel is drawn as a strip 100 um wide and 305.5 um long (30,550 um2) that stands beside the pixel,
with ``vss`` along one long edge and ``vdd`` along the other, both on metal1 and metal2. The electrode
``in`` enters on metal3 at the left end. ``aout`` is a metal4 line across the strip at the follower,
pinned at both long edges so that the lines of neighbouring strips abut into the shared ADC input. The
digital pins are on metal3 at the right end. ``build/layout/akips_channel.lef`` is its abstract, with
every other shape hidden under an obstruction.

================ ============= ===========================================
Pin              Layer         Where
================ ============= ===========================================
``vss``          metal2        the long edge at y = 0 to 2.5 um
``vdd``          metal2        the long edge at y = 97.5 to 100 um
``in``           metal3        left end, y = 43.8 um
``aout``         metal4        both long edges, 1 um wide
digital pins     metal3        right end, one a row of the logic column
================ ============= ===========================================

Every cell and the assembled channel pass both DRC decks and LVS, and the channel's flat extraction,
with the wiring between the cells, is simulated at tt and fast_hot (Results).

Model
-----

``model/akips_channel_model.sv`` is a real-number model of the channel with the ports of
``akips_channel``: ``in`` is the charge delivered so far in fC, and ``aout`` a real voltage. Its
parameters come from block runs at the corner given (``model`` bench): the preamplifier's gain, full
scale, rise, decay and slew; the discriminator's trip point, LSB, hysteresis and delay; the peak
detector's offset, capture gain and deficit; the switch's pedestal and droop; the follower's gain and
offset and the shared input's slew and settling. At tt its held step agrees with the transistors within
2.0 % (1.998 %, 2 % allowed) at 1.6, 4.8, 8, 11.2 and 16 fC in the run named under Results, with the
follower extracted; with the follower's schematic it agreed within 0.37 %. The model's follower terms
come from block runs that do not see the extracted follower after ``sel``, so this row has almost no
margin (design notes). The records too long for CI (100-point linearity, hit arrival against the
clock, dead time and hit trains) are run on the model by ``make model-records`` and kept in
the model records.

Limitations
-----------

Figures here are from the run named under Results, on transistors, unless the model is named.

- A settled train of 16 fC hits at 58.8 kHz raises the threshold by 498 e- at tt (project row: 200 e-).
  The reference filter takes up the tails below the threshold and a charge from each hit. Out of reach
  with this reference filter after three attempts.
- The controller draws 47 uW, 9 uW over its share of the 450 uW (above).
- ``rst_n`` pulsed while a hit's tail is still up (in the hold or the recovery wait, below the
  threshold) arms the channel on the tail. The follower's idle level stays at the tail's level, and the
  reference can take up the tail, until the next refresh or for up to the reference filter's 1 ms. Pulse
  ``rst_n`` only with ``busy`` low, or expect the next few holds to be off by up to the tail's level.
- A refresh every 5.54 us keeps ``busy`` high 8.7 % of the time while idle, so that share of hits is
  lost at any rate, and a hit in the recovery wait restarts the 6 us wait.
- Left at ``vdd`` - 0.3 V by another channel, the shared input reaches 0.1 % of full scale after the
  times under Timing, later than 60 ns at the slow and fast corners. The rows are taken at 60 ns, where
  the rest of the settling is part of each held value. Left at 0.2 V, it settles more slowly and is
  not within 0.1 % of full scale 80 ns after ``sel`` at tt and slow_cold, so a value read 60 to 80 ns
  after ``sel`` carries part of the level that the previous channel left.
- After power-up ``rst_n`` must stay low for 30 us; a discriminator left high by a shorter reset is
  cleared by a reset of 13 us or more.
