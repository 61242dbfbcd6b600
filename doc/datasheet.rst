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

======================== ========== ========================================================================
Pin                      Type       Description
======================== ========== ========================================================================
``vdd``, ``vss``         supply     1.62 to 1.98 V
``in``                   analog in  sensor electrode, the outer plate of the 5 pF coupling capacitor
``thr[5:0]``             digital in threshold code, static; trimmed once per channel
``clk``                  digital in 50 MHz
``rst_n``                digital in asynchronous reset, active low
``sel``                  digital in the ADC sequencer grants the shared input, synchronous to ``clk``
``ack``                  digital in readout done, asynchronous, acts on a rising edge
``hit``                  digital out discriminator, for the TDC
``valid``                digital out a held value is ready
``busy``                 digital out a hit arriving now is lost (exact definition below)
``timeout``              digital out the last hold was released after 500 cycles without ``ack``
``stuck``                digital out the discriminator has been high for 4096 cycles
``aout``                 analog out held amplitude onto the shared 2 pF ADC input while ``sel`` is granted
======================== ========== ========================================================================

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
============================== ===================================================================

Operation
---------

While the channel is armed, the hold capacitor tracks the peak detector through the closed switch. A
hit's discriminator edge passes a two-stage synchroniser, then a peak window of four cycles lets the
peak detector capture the preamplifier's peak, and the switch opens 6 to 7 cycles (120 to 140 ns) after
the edge. ``valid`` rises with the opening. When the ADC sequencer raises ``sel``, the select switch puts
the follower onto the shared input with extra current (``boost``) for two cycles, and the value must be
sampled no earlier than three cycles (60 ns) after ``sel``. An ``ack`` edge ends the readout; without
one the hold is released after 500 cycles and ``timeout`` is raised.

The channel then waits until the discriminator has been low for 300 cycles (6 us), so the preamplifier's
tail has decayed, and runs its reset sequence (switch open while the bootstrap capacitor recharges, then
closed with the peak detector in reset, then released). It is armed again 19 cycles later. An idle channel
refreshes in the same way every 256 cycles, with ``busy`` high for 22 of every 275 cycles.

The dead time of a hit, from the hit to the next arming, grows with the charge because the
preamplifier's feedback device discharges a large hit at a limited rate:

.. include:: dead_time.rst

``busy`` is low exactly while the controller is armed. A discriminator edge is judged by ``busy`` as it
stands after the second rising clock edge that follows the edge. The edge is held if ``busy`` is low
then, and also in the three warning cycles before a refresh, where ``busy`` is already high but the edge
is still held and the refresh is dropped. Every other edge is lost and never reaches ``valid``. The
controller's states and cycle counts are in the hold controller note.

After power-up ``rst_n`` must be held low until the preamplifier has settled, as given under reset below.

Results
-------

.. include:: results.rst

The figures come from the run named under Curves. "transistors" means the schematic blocks with the
peak detector, the switch and the hold capacitor simulated from their drawn, capacitance-extracted layout
wherever a bench includes them; "model" the real-number model against the same transistors; "RTL" the
controller's Icarus benches; and "routed netlist" the controller after the stock OpenROAD flow. Rows
with samples give the range over 20 mismatch samples at each corner. Stretch rows gate nothing.

Power
-----

.. include:: power.rst

Curves
------

.. include:: curves.rst

Limitations
-----------

.. include:: limitations.rst
