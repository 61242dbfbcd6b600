channel_area, first attempt
===========================

The eight cells were drawn each within its first width budget (preamplifier 75 um, bias 23, discriminator
36, DAC 36, peak detector 40, switch 36, hold capacitor 32, follower 24 um) and assembled 2 um apart, with
the shared ``aout`` line and a column of the thirteen kit buffers at the logic end.

Result: ``make layout``, the assembled channel 336.3 by 100 um, 33,630 um2 (row: at most 30,000 um2).
The peak detector left 16 um of its height empty under its three columns of storage units, and the bias
cell's long devices stood along the strip. Kept.
