Hold controller
===============

``akips_holdctl`` sequences one channel from the discriminator edge to the readout of the held peak. It
runs from the 50 MHz system clock. ``trk``, ``pd_rst``, ``pd_off``, ``valid``, ``busy``, ``timeout`` and
``stuck`` leave flip-flops, while ``rd`` and ``boost`` are ``sel`` gated by registered state.
``rst_n``, ``disc`` and ``ack`` are asynchronous. ``disc`` and ``ack`` pass two flip-flops each,
and the sequence acts on the level of the second one and on its rising edge, so an edge first sampled by
rising clock edge *k* moves the sequence at edge *k* + 2. ``rst_n`` resets every flip-flop at once and is
released through a two-flip-flop synchroniser. ``sel`` is taken to be synchronous to the clock.

Ports
-----

=========== ========= ===========================================================================
Port        Direction Description
=========== ========= ===========================================================================
``clk``     in        50 MHz clock
``rst_n``   in        asynchronous reset, active low
``disc``    in        discriminator output (``hit`` of the channel), asynchronous
``sel``     in        the ADC sequencer grants the shared ADC input to this channel
``ack``     in        readout done, asynchronous, acts on a rising edge
``trk``     out       bootstrapped switch closed, the hold capacitor follows the peak detector
``pd_rst``  out       peak detector in reset, following the preamplifier
``pd_off``  out       peak detector charger forced off
``rd``      out       select switch onto the shared ADC input
``boost``   out       extra follower current while the ADC input slews
``valid``   out       a held value is ready
``busy``    out       the channel is not armed (defined below)
``timeout`` out       the last hold was released without ``ack``
``stuck``   out       the discriminator has been high far longer than any hit
=========== ========= ===========================================================================

States
------

The reset sequence (opening, clearing, release, checking) follows ``rst_n``, every refresh and every
recovery alike. The switch first stays open while its bootstrap capacitor recharges, then closes while
the peak detector is still in reset, so the hold capacitor is cleared to the baseline together with the
storage. In the release cycle the peak detector leaves reset with its charger still off, and it
tracks from the next cycle on. The channel re-arms only if the synchronised discriminator is low in all
five checking cycles, because an edge during the reset would leave a stale peak. Otherwise it goes on
to the recovery wait. Five cycles cover a hit whose charge arrives late in the release cycle, while the
charger is still off: its edge comes up to about 25 ns after the charge and then passes the two-stage
synchroniser.

========== ================================== ======= ========== ========== ========= ========
State      Length in clock cycles             ``trk`` ``pd_rst`` ``pd_off`` ``valid`` ``busy``
========== ================================== ======= ========== ========== ========= ========
reset      while ``rst_n`` is low, and 2 more 0       1          0          0         1
opening    3                                  0       1          0          0         1
clearing   12                                 1       1          0          0         1
release    1                                  1       0          1          0         1
checking   5, left for waiting on ``disc``    1       0          0          0         1
armed      253, left for window on an edge    1       0          0          0         0
warning    3, left for window on an edge      1       0          0          0         1
window     4                                  1       0          0          0         1
holding    until an ``ack`` edge, at most 500 0       0          1          1         1
waiting    at least 300                       0       0          1          0         1
========== ================================== ======= ========== ========== ========= ========

``rd`` is ``sel`` while holding and low in every other state. ``boost`` is high for the first two clock
cycles of every ``rd`` pulse and low otherwise. ``rd`` and ``boost`` are the only outputs that can
change between clock edges, as ``sel`` does. ``timeout`` and ``stuck`` are described below. After
``rst_n`` falls every output is at its reset level at once: ``pd_rst`` and ``busy`` high, all others
low.

Timing of a hold cycle
----------------------

With the hit's discriminator edge first sampled by clock edge *k*:

============================== =========================================================================
Step                           Clock edge or cycles
============================== =========================================================================
peak window opens              *k* + 2 (``busy`` rises)
switch opens, ``valid`` rises  *k* + 6, so 6 to 7 cycles (120 to 140 ns) after the edge arrives
readout                        until a counted ``ack`` edge, first sampled at edge *j*: ``valid`` falls
                               at *j* + 2; without one, at the 500th edge after ``valid`` rose
recovery wait                  until the synchronised discriminator has been low for 300 cycles in a row
                               (6 us), counted from the end of the readout and restarted by every high
                               cycle
reset sequence                 21 cycles (opening, clearing, release, checking), then armed
============================== =========================================================================

An ``ack`` edge counts if the synchroniser shows it while the controller holds, so an edge first sampled
one clock edge before ``valid`` rises still releases the hold, and an earlier one does not. An ``ack``
that is already high then must fall and rise again. Edges after the release are ignored.

While the channel idles armed it refreshes every 256 cycles: after 253 armed cycles and 3 warning cycles
the reset sequence runs, and the channel is armed again 21 cycles later. A refresh therefore comes every
277 cycles (5.54 us), with ``busy`` high for 24 of them. After ``rst_n`` rises the channel is armed at the
24th rising clock edge.

Busy
----

``busy`` is low exactly while the controller is armed. A discriminator edge is judged in the cycle in
which it leaves the synchroniser (the cycle after clock edge *k* + 1):

- If ``busy`` is low in that cycle, the hit is held and read out.
- If that cycle is one of the three warning cycles before a refresh, ``busy`` is already high but the hit
  is still held as usual, and the refresh is dropped. These edges reached the discriminator before
  ``busy`` rose, or at most one cycle after.
- In every other cycle the hit is lost, and it never reaches ``valid``. A hit inside the peak window
  adds to the held value.

Judged at the edge's arrival instead, a hit that arrives while ``busy`` is low is always held. A hit that
arrives while ``busy`` is high is lost, except in the first warning cycle and in the last two checking
cycles, where it is held. A system that pairs each timestamp with a held value must therefore judge an
edge by ``busy`` as it stands after the second rising clock edge that follows it.

Flags
-----

``timeout`` rises when a hold is released after 500 cycles without an ``ack`` edge, and falls when the
next ``valid`` rises or ``rst_n`` falls.

``stuck`` rises once the synchronised discriminator has been high for 4096 cycles (82 us), which no hit
reaches, and falls two cycles after the discriminator goes low. A threshold code below the hysteresis
latches the discriminator high with the preamplifier at rest, and the channel then waits in recovery.
The system should raise the code or pulse ``rst_n``, and the channel re-arms by itself once the
discriminator falls.

Verification
------------

================ =================================================================== =====================
Bench            Contents                                                            Figure
================ =================================================================== =====================
``sequences``    directed sequences with shortened wait, refresh, timeout and stuck  ``failures``
                 counts
``logic``        the controller around the channel's real-number model, seeded       ``failures``
                 random hits and readouts, checked every cycle against a reference
                 model of this note
``logic``        reset test: ``rst_n`` from power-up and in every state at random    ``unknown_outputs``
                 phases, with the inputs unknown while it is low
================ =================================================================== =====================

The logic bench takes ``+seed=N`` (default 1) and ``+hits=N`` (default 400). It delivers hits of 1.6 to
16 fC at random times of the clock cycle while armed, in the peak window, during the readout, the
recovery wait, the warning cycles and a refresh. Its ADC sequencer grants ``sel`` after ``valid`` or
holds it throughout, sometimes drops it for one to three cycles, and answers with ``ack`` after the
readout start, before ``valid``, late (up to past the timeout), twice, or never. ``rst_n`` falls in every
state at a random time of the cycle, and twice in a run the threshold code is set to zero until
``stuck`` has risen. Every output is compared with a reference model of this note in the middle of
every cycle and just after each fall of ``rst_n``. Every output change must fall on a clock edge, a fall
of ``rst_n`` or a change of ``sel``. Six cycles into ``rd`` the held step (the buffer output less the
follower's level before the hit) must lie within 1 mV plus 3 % of the step that the model's parameters
give for the charge held. A run that misses a reset in any state, or any of the cases above, fails.

CI runs the default seed, which reads 0 failures. Seeds 2 to 11 were also run by hand with the present
controller and model. Seeds 2 to 5 and 9 read 0 failures. Five are kept as listed misses, outside CI:

- Seeds 6, 8 and 11: ``rst_n`` pulsed during a hit's tail, below the threshold, arms the channel on the
  falling tail, and a later hold reads 3.3 to 4.0 mV short of the step against the follower's level
  before it (the design notes give the cause).
- Seeds 7 and 10: the run holds no edge in the warning cycles, so its coverage check fails. No output
  was wrong.

Before the check grew to five cycles, seed 2 held a hit whose charge arrived late in the release cycle
partly captured.
