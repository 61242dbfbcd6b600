.. Written by doc/plots.py from the signoff run in the CI run of commit 68094e7 (build/signoff/akips of that clone).

==========================  ================================  =================  ==============  ==============  ==============  ==============  ==================
row                         limit                             tt                 slow_cold       slow_hot        fast_hot        from            status
==========================  ================================  =================  ==============  ==============  ==============  ==============  ==================
inl                         ≤ 1 % of full scale               0.2045             0.128           0.2705          0.2954          transistors     met
droop                       ≤ 2 mV                            ..                 ..              ..              0.0249          transistors     met
enc                         ≤ 550 e- rms                      245.8              251.4           285.8           ..              transistors     met
rise_time                   ≤ 7 ns                            4.939              5.054           5.795           4.897           transistors     met
threshold                   ≥ 2700 and ≤ 3300 e-              2934 to 3079       2939 to 3064    2921 to 3072    2916 to 3082    transistors     met
power                       ≤ 450 uW                          411.9              ..              ..              ..              transistors     met
model_agreement             ≤ 2 %                             1.998              ..              ..              ..              model           met
switch_stress               ≤ 1.98 V                          1.693              1.697           1.653           1.936           transistors     met
function_typ                ≥ 85 and ≤ 105 %                  89.73              ..              ..              ..              transistors     met
function                    ≥ 85 and ≤ 105 %                  89.73              86.36           90.45           91.57           transistors     met
fires_once                  ≥ 1 and ≤ 1                       1                  1               1               1               transistors     met
preamp_stability            ≥ 60 deg                          88.1               87.37           87.78           89.36           transistors     met
peakdet_stability           ≥ 45 deg                          66.29              68.44           69.29           68.58           transistors     met
startup                     ≤ 20 us                           0.001384           0               0.000901        0               transistors     met
logic_bench                 ≤ 0                               0                  ..              ..              ..              RTL             met
logic_reset                 ≤ 0                               0                  ..              ..              ..              RTL             met
flow_routing                ≤ 0                               0                  ..              ..              ..              routed netlist  met
flow_setup                  ≥ 0 ns                            10.27              ..              ..              ..              routed netlist  met
flow_hold                   ≥ 0 ns                            0.155              ..              ..              ..              routed netlist  met
inl_stretch                 ≤ 0.5 % of full scale             0.2045             0.128           0.2705          0.2954          transistors     met (stretch)
jitter                      ≤ 250 ps rms                      121.5              127.3           165.8           117.6           transistors     met (stretch)
controller_sequences        ≤ 0                               0                  ..              ..              ..              RTL             met
follower_gain               ≥ 0.97                            0.9843             ..              ..              ..              model           met
recovered                   ≥ -0.24 and ≤ 0.24 mV             -0.0043            0               0.0248          -0.0055         transistors     met
rearm_function              ≥ 85 and ≤ 105 %                  94.06              89.81           92.58           95.18           transistors     met
pileup                      ≥ -0.1 and ≤ 0.1 % of full scale  0.0042             0.003           0.0041          0.0058          transistors     met
rearm_after_full_scale      ≥ -0.1 and ≤ 0.1 % of full scale  -0.0382            -0.0382         -0.0391         -0.0404         transistors     met
reset_during_hold           ≥ -0.1 and ≤ 0.1 % of full scale  -0.0267            -0.0312         -0.0313         -0.0224         transistors     met
refresh_small               ≥ -0.1 and ≤ 0.1 % of full scale  0.0042             0.0065          0.011           0               transistors     met
refresh_full                ≥ -0.1 and ≤ 0.1 % of full scale  0.0044             0.003           0.0126          0.0038          transistors     met
refresh_drive               ≥ -25 and ≤ 25 mV                 ..                 -9.197          ..              -8.73           transistors     met
hit_rate_threshold          ≥ -200 and ≤ 200 e-               498.2              ..              ..              ..              transistors     open, out of reach
hit_rate_step               ≥ -0.1 and ≤ 0.1 %                0.0017             ..              ..              ..              transistors     met
release_margin              ≥ 2 mV                            2.756 to 3.745     2.248 to 3.205  2.219 to 2.776  2.791 to 3.661  transistors     met
hysteresis                  ≥ 3 mV                            3.494 to 4.159     3.035 to 3.861  3.375 to 3.975  4.378 to 5.235  transistors     met
threshold_after_full_scale  ≥ 2700 and ≤ 3300 e-              2988 to 3145       2907 to 3107    2905 to 3112    2985 to 3157    transistors     met
carried_mismatch            ≥ 85 and ≤ 105 %                  90.96 to 98.39     ..              ..              ..              transistors     met
decay_mismatch              ≤ 1 mV                            0.01376 to 0.3995  ..              ..              ..              transistors     met
controller_power            ≤ 37 uW                           46.82              ..              ..              ..              routed netlist  open, out of reach
power_up_reset              ≤ 0                               0                  0               0               0               transistors     met
power_up_reference          ≥ -1 and ≤ 1 mV                   -0.0549            0.294           0.2113          -0.2245         transistors     met
==========================  ================================  =================  ==============  ==============  ==============  ==============  ==================
