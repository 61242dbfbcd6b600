controller_power, first attempt
===============================

Four register groups of the hold controller were put on the kit's ``dlclkp_1`` clock gate, each opened
only in cycles where the group can change: the state with the output registers, ``timeout`` and the reset
synchroniser; the count above bit 2; the stuck counter with the edge detector's last stage; the ``ack``
synchroniser with ``sel_seen``. The count went from 11 to 9 bits. 50 registers became 42 and 4 gates.

Result: ``flow`` bench, power of the routed netlist in typical use (armed, a hit every 50 us, ``ack`` 1 us
after ``sel``), 95.6 uW against 182.4 uW before (row: at most 42 uW). The stock clock tree of 18
``clkbuf_8`` with delay buffers and dummy loads drew 68 uW of it. Kept.
