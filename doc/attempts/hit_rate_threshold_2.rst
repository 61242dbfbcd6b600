hit_rate_threshold, second attempt
==================================

The filter switch was moved one resistor segment in from the preamplifier output, with a half-size dummy
to cancel its charge on the node it leaves. During the hit that node stayed within 0.4 mV of the
reference, so it drove almost no current. The first segment's node, now outside the switch, charged up
during the hit and fed the tail into the filter afterwards.

Result: ``hit_rate`` bench at tt on the schematic, 746 e- (row: within 200 e-). The change was removed.
