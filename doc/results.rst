.. Written by doc/plots.py from the signoff run in build/signoff/akips.

==========================  ================================  =================  ==============  ==============  ==============  ==============  ==================
row                         limit                             tt                 slow_cold       slow_hot        fast_hot        from            status
==========================  ================================  =================  ==============  ==============  ==============  ==============  ==================
inl                         ≤ 1 % of full scale               0.1992             0.1532          0.2792          0.2772          transistors     met
droop                       ≤ 2 mV                            ..                 ..              ..              0.017           transistors     met
enc                         ≤ 550 e- rms                      259.9              265.9           301.5           ..              transistors     met
rise_time                   ≤ 7 ns                            4.511              4.597           5.308           4.492           transistors     met
threshold                   ≥ 2700 and ≤ 3300 e-              2917 to 3078       2948 to 3071    2921 to 3072    2916 to 3063    transistors     met
power                       ≤ 450 uW                          412.2              ..              ..              ..              transistors     met
model_agreement             ≤ 2 %                             0.4803             ..              ..              ..              model           met
switch_stress               ≤ 1.98 V                          1.64               1.633           1.609           1.916           transistors     met
function_typ                ≥ 85 and ≤ 105 %                  88.95              ..              ..              ..              transistors     met
function                    ≥ 85 and ≤ 105 %                  88.95              87.79           89.99           89.66           transistors     met
fires_once                  ≥ 1 and ≤ 1                       1                  1               1               1               transistors     met
preamp_stability            ≥ 60 deg                          87.88              86.98           87.41           88.97           transistors     met
peakdet_stability           ≥ 45 deg                          63.99              52.58           71.12           66.11           transistors     met
startup                     ≤ 20 us                           0.001456           0               8e-05           0               transistors     met
logic_bench                 ≤ 0                               0                  ..              ..              ..              RTL             met
logic_reset                 ≤ 0                               0                  ..              ..              ..              RTL             met
flow_routing                ≤ 0                               0                  ..              ..              ..              routed netlist  met
flow_setup                  ≥ 0 ns                            10.27              ..              ..              ..              routed netlist  met
flow_hold                   ≥ 0 ns                            0.155              ..              ..              ..              routed netlist  met
inl_stretch                 ≤ 0.5 % of full scale             0.1992             0.1532          0.2792          0.2772          transistors     met (stretch)
jitter                      ≤ 250 ps rms                      117.4              122.4           160.2           113.5           transistors     met (stretch)
controller_sequences        ≤ 0                               0                  ..              ..              ..              RTL             met
follower_gain               ≥ 0.97                            0.9842             ..              ..              ..              model           met
recovered                   ≥ -0.24 and ≤ 0.24 mV             -0.004             -0.001          0.0244          -0.0059         transistors     met
rearm_function              ≥ 85 and ≤ 105 %                  94.18              90.52           92.89           94.01           transistors     met
pileup                      ≥ -0.1 and ≤ 0.1 % of full scale  0.0042             0.003           0.0041          0.0059          transistors     met
rearm_after_full_scale      ≥ -0.1 and ≤ 0.1 % of full scale  -0.035             -0.0275         -0.0316         -0.0338         transistors     met
reset_during_hold           ≥ -0.1 and ≤ 0.1 % of full scale  -0.0246            -0.027          -0.0257         -0.0163         transistors     met
refresh_small               ≥ -0.1 and ≤ 0.1 % of full scale  0.0055             0.004           0.0204          0.0012          transistors     met
refresh_full                ≥ -0.1 and ≤ 0.1 % of full scale  0.0066             -0.0015         0.018           0.0025          transistors     met
refresh_drive               ≥ -25 and ≤ 25 mV                 ..                 -1.18           ..              -7.085          transistors     met
hit_rate_threshold          ≥ -200 and ≤ 200 e-               535.2              ..              ..              ..              transistors     open, out of reach
hit_rate_step               ≥ -0.1 and ≤ 0.1 %                0.0041             ..              ..              ..              transistors     met
release_margin              ≥ 2 mV                            2.574 to 3.795     2.265 to 3.204  2.21 to 2.757   2.821 to 3.653  transistors     met
hysteresis                  ≥ 3 mV                            3.425 to 4.346     3.037 to 3.846  3.396 to 3.932  4.382 to 5.2    transistors     met
threshold_after_full_scale  ≥ 2700 and ≤ 3300 e-              2985 to 3144       2906 to 3114    2905 to 3112    2982 to 3136    transistors     met
carried_mismatch            ≥ 85 and ≤ 105 %                  91.71 to 97.48     ..              ..              ..              transistors     met
decay_mismatch              ≤ 1 mV                            0.01375 to 0.4001  ..              ..              ..              transistors     met
controller_power            ≤ 37 uW                           46.82              ..              ..              ..              routed netlist  open, out of reach
power_up_reset              ≤ 0                               0                  0               0               0               transistors     met
power_up_reference          ≥ -1 and ≤ 1 mV                   -0.055             0.2927          0.2108          -0.2246         transistors     met
==========================  ================================  =================  ==============  ==============  ==============  ==============  ==================
