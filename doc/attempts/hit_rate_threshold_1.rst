hit_rate_threshold, first attempt
=================================

A second minimum NMOS tied the node between the filter switch ``xm23`` and the GOhm resistor to the
reference while the discriminator was high, so that node would drive no current into the reference
during a hit. When the discriminator falls, ``hitb`` closes ``xm23`` before ``hit`` opens the new switch,
so the preamplifier output briefly meets the reference at every falling edge (about +1.3 mV a hit).

Result: ``hit_rate`` bench at tt on the schematic, 4215 e- (row: within 200 e-), still drifting 1305 e-
over the last ten periods. The change was removed.
