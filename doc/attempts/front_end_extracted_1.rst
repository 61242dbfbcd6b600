front_end_extracted, first attempt
==================================

The front end (bias, preamplifier, discriminator and DAC) was simulated from its extraction in every
bench. On the first drawing the preamplifier's output carried 70 fF of wiring and its input gate 11 fF,
and its 10 to 90 % rise at 1.6 fC grew from 5.3 to 6.6 ns at slow_hot. The preamplifier was drawn again
with short drain stripes, its output on one metal3 spine and the input gate on narrow metal2: 32 fF on
the output and 9 fF on the gate.

Result: signoff run of 2026-12-21 on the second drawing, front end extracted. Rise at 1.6 fC 5.6 ns at
tt and 6.7 ns at slow_hot (row: at most 7); gain 13.2 mV/fC at tt and 11.7 at slow_cold and slow_hot,
about 10 % under the schematic's, partly the 3.4 fF that Magic extracts between the feedback
capacitor's plates beside the 60 fF device. The trimmed threshold of 3000 e- then stands only 5.6 mV
above the reference at slow_hot, against a hysteresis of 3.6 to 4.6 mV, so the release margin fell to
1.06 mV (row: at least 2 mV) and 7 of 80 trim samples latched, which fails the threshold row. Kept for
the layout; the models configurations went back to the front end's schematic with its extracted wiring
as wire loads. A smaller drawn feedback capacitor would restore the gain but slow the rise past 7 ns,
so the next attempt needs more input current or less input capacitance as well.
