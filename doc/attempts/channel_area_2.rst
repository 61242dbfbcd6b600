channel_area, second attempt
============================

The peak detector was redrawn with its six MIM units in two columns over the reset sink and the bleed,
using its whole height (40 to 30 um); the bias cell's long devices were turned a quarter turn to lie
across the strip (23 to 16 um); the hold capacitor's margins were cut (32 to 30 um); and the logic
column's output pins came 1.2 um closer to its cells.

Result: ``make layout``, 316.1 by 100 um, 31,610 um2 (row: at most 30,000 um2). Every cell and the
assembled channel still pass DRC and LVS. Kept.
