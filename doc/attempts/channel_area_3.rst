channel_area, third attempt
===========================

The cells were brought from 2 um to 1 um apart, which put the preamplifier's load well and the bias
cell's mirror well, both on ``vdd``, 1 um apart under the 1.27 um two wells must keep; the channel joins
them across the gap. The ``aout`` line moved 0.5 um closer to the follower and the logic 1.5 um closer to
the line, and the logic's thirteen metal2 risers went from a 0.6 to a 0.5 um pitch.

Result: ``make layout``, 305.5 by 100 um, 30,550 um2 (row: at most 30,000 um2), DRC, LVS and LEF of the
assembled channel pass. Kept. What is left is set by the cells themselves: the preamplifier's coupling
capacitor (2 x 2 units of 25 um) with its load and input rows across 75 um, the DAC's 94 unit sources of
13 um in two columns (36 um), and the switch's bootstrap capacitor beside its control logic (36 um).
Reaching 30,000 um2 needs about 5.5 um more, which only a redrawn preamplifier or switch would give.
