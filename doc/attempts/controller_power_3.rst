controller_power, third attempt
===============================

The edge detector's stage and count bit 3 were gated too, the tree was built from 1x and 2x buffers and
the core placed at 60 % utilisation: 46.6 uW. The 1x and 2x buffers left 158 ps of slew at the clock
pins at tt, over the 150 ps allowed for clocks, so the tree went back to 2x and 4x buffers (49.8 uW).
With five checking cycles the last signoff run reads 46.8 uW.

What is left: the free-running clock tree (TritonCTS builds a root and two leaves even for nine sinks,
about 13 uW), the five registers that must see every clock (the discriminator synchroniser and the low
count bits, about 14 uW) and the four gates (about 5.6 uW), about 33 uW before any logic switches. With
the channel's 412 uW the pair needs the controller under 38 uW, so the row is out of reach for a 50 MHz
controller of this size.
