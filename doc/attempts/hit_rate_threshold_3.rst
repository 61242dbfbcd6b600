hit_rate_threshold, third attempt
=================================

A low-pass of 570 kOhm and 0.4 pF behind the filter switch was meant to keep the switch's node from
catching the rising edge. Because the switch opens several ns after the trip, the node still caught a
large part of a 16 fC edge and held 37 mV above the reference during the hit.

Result: ``hit_rate`` bench at tt on the schematic, 1714 e- (row: within 200 e-). The change was removed.

Why the row is out of reach with this reference filter: what lands on the reference each hit is the
small sum of much larger opposing charges, and the tails below the threshold alone move it 0.5 mV,
more than the row's 0.48 mV. A design that meets it must keep the filter disconnected until the recovery
reset and open the switch before the edge arrives, for example by sampling the output through a slower
path. The last signoff run reads 535 e-.
