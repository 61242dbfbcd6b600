controller_power, second attempt
================================

The clock tree was limited to 4x buffers, with no dummy loads and no insertion delay.

Result: ``flow`` bench, power in typical use 51.6 uW (row: at most 42 uW). Kept.
