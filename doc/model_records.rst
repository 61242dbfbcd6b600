Model records
=============

Written by ``make model-records`` (``model/records.py``) from the model's default parameters (the model bench's at tt). Each figure is the
real-number model's, run in Icarus with the hold controller and the testbench's ADC sequencer.

Linearity
---------

100 charges evenly spaced over 1.6 to 16 fC, each a single hit read out at readout start:
best-fit INL 0.2011 % of full scale, gain 14.250 mV/fC, full-scale step 226.99 mV.

Hit arrival against the clock
-----------------------------

The same hit at 40 arrival times over one 20 ns clock period.

===========  =====================  ========================
charge (fC)  held step spread (mV)  spread (% of full scale)
===========  =====================  ========================
1.6          0.0000                 0.0000                  
16           0.0000                 0.0000                  
===========  =====================  ========================

Dead time
---------

From the hit to the next arming, with ``ack`` 200 ns after ``sel``.

===========  ==============
charge (fC)  dead time (us)
===========  ==============
1.6          8.37          
4.8          9.87          
8            11.29         
11.2         12.71         
16           14.87         
===========  ==============

Hit trains
----------

300 hits a rate with exponential gaps (seed 1) and charges uniform over 1.6 to 16 fC. The
estimate is that of a non-paralysable dead time equal to the mean above (11.42 us).

==========  ====  ====  ===============  =====  ========
rate (kHz)  hits  held  busy at the hit  lost   estimate
==========  ====  ====  ===============  =====  ========
5           300   261   41               0.130  0.054   
10          300   255   46               0.150  0.102   
20          300   207   97               0.310  0.186   
40          300   174   127              0.420  0.314   
60          300   136   167              0.547  0.407   
80          300   103   198              0.657  0.477   
100         300   80    221              0.733  0.533   
==========  ====  ====  ===============  =====  ========
