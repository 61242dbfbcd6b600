# Akips

Akips is the amplitude readout of one timing pixel of a monolithic time-of-flight PET chip in SKY130. A
charge-sensitive preamplifier integrates the sensor charge, a leading-edge discriminator with a 6-bit
threshold DAC gives the timestamp edge, and a peak detector follows the preamplifier. At the end of a peak
window a bootstrapped switch isolates the peak on a 1 pF hold capacitor, and a PMOS follower puts it on a
2 pF ADC input shared with other channels. A SystemVerilog hold controller sequences the channel. The held
amplitude is linear over 1.6 to 16 fC and gives both the energy and the time-walk correction. The
datasheet is [doc/datasheet.rst](doc/datasheet.rst).

## Results

Every row of the specification and of the project from the signoff run in the CI run of 2026-12-21 on
commit `68094e7` (`.ci/run` in a fresh clone, `signoff run signoff/akips.toml`), as in the datasheet.
"transistors" means the bias, preamplifier, discriminator and DAC from their schematics, with the wiring
that their drawn cells carry as wire loads, and the peak detector, switch, hold capacitor and follower
simulated from their drawn, capacitance-extracted cells; "model" the real-number model against the same
transistors; "RTL" the controller's Icarus benches; "routed netlist" the controller after the stock
OpenROAD flow. Rows with mismatch samples give the range over 20 samples at each corner. The `droop` row
reads `aout` during one readout that `sel` holds for the 5 us; a held value that waits 5 us for its
readout droops 0.16 mV at the hold node at fast_hot (`core_droop` in `signoff/akips_cells.toml`, same CI
run). The table is written by `doc/plots.py`.

| row | limit | tt | slow_cold | slow_hot | fast_hot | from | status |
|---|---|---|---|---|---|---|---|
| inl | ≤ 1 % of full scale | 0.2045 | 0.128 | 0.2705 | 0.2954 | transistors | met |
| droop | ≤ 2 mV |  |  |  | 0.0249 | transistors | met |
| enc | ≤ 550 e- rms | 245.8 | 251.4 | 285.8 |  | transistors | met |
| rise_time | ≤ 7 ns | 4.939 | 5.054 | 5.795 | 4.897 | transistors | met |
| threshold | ≥ 2700 and ≤ 3300 e- | 2934 to 3079 | 2939 to 3064 | 2921 to 3072 | 2916 to 3082 | transistors | met |
| power | ≤ 450 uW | 411.9 |  |  |  | transistors | met |
| model_agreement | ≤ 2 % | 1.998 |  |  |  | model | met |
| switch_stress | ≤ 1.98 V | 1.693 | 1.697 | 1.653 | 1.936 | transistors | met |
| function_typ | ≥ 85 and ≤ 105 % | 89.73 |  |  |  | transistors | met |
| function | ≥ 85 and ≤ 105 % | 89.73 | 86.36 | 90.45 | 91.57 | transistors | met |
| fires_once | ≥ 1 and ≤ 1 | 1 | 1 | 1 | 1 | transistors | met |
| preamp_stability | ≥ 60 deg | 88.1 | 87.37 | 87.78 | 89.36 | transistors | met |
| peakdet_stability | ≥ 45 deg | 66.29 | 68.44 | 69.29 | 68.58 | transistors | met |
| startup | ≤ 20 us | 0.001384 | 0 | 0.000901 | 0 | transistors | met |
| logic_bench | ≤ 0 | 0 |  |  |  | RTL | met |
| logic_reset | ≤ 0 | 0 |  |  |  | RTL | met |
| flow_routing | ≤ 0 | 0 |  |  |  | routed netlist | met |
| flow_setup | ≥ 0 ns | 10.27 |  |  |  | routed netlist | met |
| flow_hold | ≥ 0 ns | 0.155 |  |  |  | routed netlist | met |
| inl_stretch | ≤ 0.5 % of full scale | 0.2045 | 0.128 | 0.2705 | 0.2954 | transistors | met (stretch) |
| jitter | ≤ 250 ps rms | 121.5 | 127.3 | 165.8 | 117.6 | transistors | met (stretch) |
| controller_sequences | ≤ 0 | 0 |  |  |  | RTL | met |
| follower_gain | ≥ 0.97 | 0.9843 |  |  |  | model | met |
| recovered | ≥ -0.24 and ≤ 0.24 mV | -0.0043 | 0 | 0.0248 | -0.0055 | transistors | met |
| rearm_function | ≥ 85 and ≤ 105 % | 94.06 | 89.81 | 92.58 | 95.18 | transistors | met |
| pileup | ≥ -0.1 and ≤ 0.1 % of full scale | 0.0042 | 0.003 | 0.0041 | 0.0058 | transistors | met |
| rearm_after_full_scale | ≥ -0.1 and ≤ 0.1 % of full scale | -0.0382 | -0.0382 | -0.0391 | -0.0404 | transistors | met |
| reset_during_hold | ≥ -0.1 and ≤ 0.1 % of full scale | -0.0267 | -0.0312 | -0.0313 | -0.0224 | transistors | met |
| refresh_small | ≥ -0.1 and ≤ 0.1 % of full scale | 0.0042 | 0.0065 | 0.011 | 0 | transistors | met |
| refresh_full | ≥ -0.1 and ≤ 0.1 % of full scale | 0.0044 | 0.003 | 0.0126 | 0.0038 | transistors | met |
| refresh_drive | ≥ -25 and ≤ 25 mV |  | -9.197 |  | -8.73 | transistors | met |
| hit_rate_threshold | ≥ -200 and ≤ 200 e- | 498.2 |  |  |  | transistors | open, out of reach |
| hit_rate_step | ≥ -0.1 and ≤ 0.1 % | 0.0017 |  |  |  | transistors | met |
| release_margin | ≥ 2 mV | 2.756 to 3.745 | 2.248 to 3.205 | 2.219 to 2.776 | 2.791 to 3.661 | transistors | met |
| hysteresis | ≥ 3 mV | 3.494 to 4.159 | 3.035 to 3.861 | 3.375 to 3.975 | 4.378 to 5.235 | transistors | met |
| threshold_after_full_scale | ≥ 2700 and ≤ 3300 e- | 2988 to 3145 | 2907 to 3107 | 2905 to 3112 | 2985 to 3157 | transistors | met |
| carried_mismatch | ≥ 85 and ≤ 105 % | 90.96 to 98.39 |  |  |  | transistors | met |
| decay_mismatch | ≤ 1 mV | 0.01376 to 0.3995 |  |  |  | transistors | met |
| controller_power | ≤ 37 uW | 46.82 |  |  |  | routed netlist | open, out of reach |
| power_up_reset | ≤ 0 | 0 | 0 | 0 | 0 | transistors | met |
| power_up_reference | ≥ -1 and ≤ 1 mV | -0.0549 | 0.294 | 0.2113 | -0.2245 | transistors | met |

Open in `signoff/pending`: `hit_rate_threshold` and `controller_power`, each out of reach after three
recorded attempts (`doc/attempts/`); the channel's area (`channel_area`, 30,550 um2 against 30,000 um2,
three attempts); the front end simulated from its extraction (the models configurations simulate the
bias, preamplifier, discriminator and DAC from their schematics with their extracted wiring as wire loads,
because on their extraction the discriminator's window fails; one attempt); and the switch's dummy, which
Magic's extraction cannot give its own junction area (`tool:`). The `akips` run ends with
`SIGNOFF OPEN`. `signoff/akips_cells.toml` (each of the eight cells alone: both DRC decks, LVS, extraction,
one row on each cell and the droop of the hold path) and `signoff/akips_crossing.toml` (INL, switch
stress, headroom and the carried step at ss, 1.62 V, 0 C with low resistors and capacitors) end with
`SIGNOFF PASS`; `signoff/akips_channel.toml` (the assembled channel: DRC, LVS, LEF, and the function and
INL of its flat extraction at tt and fast_hot) ends with `SIGNOFF OPEN` for its area. Six planted faults are
caught: a preamplifier cascode finger (`enc`), the follower's well on `vdd` in schematic and drawing
(`follower_gain`, a model parameter), a controller that clears with the switch open and a `timeout` never
cleared (the controller's sequences and its bench), a hold unit left off the hold net (LVS of the cell),
and the bias currents of the peak detector and the follower swapped between the cells (LVS of the
assembled channel only).

## Blocks

```
           Cc 5 pF                                   +-- akips_disc ---> hit (to the TDC)
 sensor --||--+-- akips_preamp --------------------+     |  ref: gated low-pass of the preamp output
 500 fF       |   (Cf 60 fF, MOS feedback R)       |     v  thr[5:0] -> akips_thdac
 0.6 nA                                            |  akips_holdctl (SystemVerilog, 50 MHz)
                                                   |     |  pd_rst, pd_off, trk, rd, boost
                  akips_peakdet --[akips_bootsw]---+-- akips_buffer --[sel]--> aout (shared 2 pF)
                                                   |
                                             akips_holdcap 1 pF
 akips_bias (constant-gm) feeds every block
```

The currents come from an operating point of the channel at tt with every block on its own supply source
(the switch open and the peak detector following), taken on the schematic in the delivery before commit
`cd48a35`; they add up to 408 uW. They were not taken again on the drawn cells; the `power` row gives the
channel's total.

| cell | function | current at 1.8 V, tt | width in the strip |
|---|---|---|---|
| `akips_preamp` | charge-sensitive amplifier with Cc, lvt input at 106 uA, cascode, MOS feedback resistor | 120 uA | 75 um |
| `akips_bias` | constant-gm reference with `res_high_po` and a start-up branch | 9.9 uA | 16 um |
| `akips_disc` | three-stage discriminator, 3.0 to 5.3 mV hysteresis, reference filtered from the preamp output | 13.0 uA | 36 um |
| `akips_thdac` | 6-bit current-steering threshold DAC with a pedestal | 1.6 uA | 36 um |
| `akips_peakdet` | OTA and two-to-one mirror charger onto 1.25 pF, a 5 nA bleed, reset as a two-way follower | 33.6 uA | 30 um |
| `akips_bootsw` | bootstrapped NMOS switch with protection devices, an inner logic supply with a standing load, and a hold-side dummy | 0.9 uA | 36 um |
| `akips_holdcap` | 1 pF of `cap_mim_m3_1`, two by two over a `vss` shield | none | 30 um |
| `akips_buffer` | PMOS follower with a bootstrapped drain, a long-channel source and a select switch onto the shared ADC input | 46.5 uA | 24 um |
| `akips_holdctl` | hold controller (RTL) with four clock gates, run in ngspice through `d_cosim`; 46.8 uW at 50 MHz after the flow | | RTL, routed |

`circuits/akips_channel.sp` is the top level: the eight cells, the kit's `sky130_fd_sc_hd` buffers at the
logic boundary, and the wire load of the preamplifier output's track between the cells, from the
assembled extraction.

## Layout

Every cell is drawn by its own Magic script under `layout/` from the kit's device generators, with its
devices at explicit coordinates and its routes where the script puts them; `layout/akips_kit.tcl` holds
what every script uses (a kit device, a via stack, a wire, a tap strip, a pin and the strip's rows).
`layout/akips_channel.tcl` assembles them into a strip 100 um wide beside the pixel: the electrode at one
end, the cells 1 um apart in signal order (preamplifier, bias, discriminator, DAC, peak detector, switch,
hold capacitor, follower), the shared `aout` line across the strip on metal4, and the thirteen kit
buffers behind a substrate ring at the far end. `vss` runs along one long edge and `vdd` along the other.
Between each strap and the devices a band carries the channel's metal3 tracks: the bias currents and the
preamplifier output on the `vss` side, the controls and `hit` on the `vdd` side above a `vss` shield
track. `make layout` writes every GDS, the channel's LEF and the netlists that the configurations
simulate under `build/layout`.

| matched group | cell | drawn as |
|---|---|---|
| input pair | `akips_preamp` | the replica input (4 fingers) beside the input device (22) in one row |
| bias mirror (10 : 8 : 3 : 1 units) | `akips_preamp` | `D A E A B E A E A E A C B A E A E A E B A E A D` |
| feedback device and replica | `akips_preamp` | `D A A A A B A A A A D` |
| input pair | `akips_disc` | cross-quad of halves, `D A B D` over `D B A D` |
| load resistors | `akips_disc` | `D A B B A A B B A D` |
| unit sources (63 bit units, 31 pedestal) | `akips_thdac` | two columns of 49 rows, each bit point-symmetric about the centre |
| OTA input pair | `akips_peakdet` | cross-quad of halves with a tap each side |
| loads and output mirrors | `akips_peakdet` | `D xn2o xn1o xn2 xn1 D` |
| charger, two to one | `akips_peakdet` | `D B A B D` |
| reset sink, feed-forward, reference | `akips_peakdet` | one array, the reference diode in the middle row between the feed-forward units |
| beta multiplier, output mirrors | `akips_bias` | common-centroid rows about the start-up device and the reference |
| current-source mirror (40 : 2 : 1) | `akips_buffer` | the reference and copy in the middle row of the source units |
| switch and dummy | `akips_bootsw` | side by side in one orientation, in a deep n-well with a p+ guard ring |

## Ports

| port | direction | description |
|---|---|---|
| `vdd`, `vss` | supply | 1.62 to 1.98 V, 0 to 70 C |
| `in` | analog in | sensor electrode, the outer plate of Cc |
| `thr[5:0]` | digital in | threshold DAC code, static, trimmed at the supply and temperature of use |
| `clk` | digital in | 50 MHz |
| `rst_n` | digital in | asynchronous reset, active low, released through a synchroniser; low for 30 us after power-up |
| `sel` | digital in | the ADC sequencer grants the shared input to this channel |
| `ack` | digital in | readout done |
| `hit` | digital out | discriminator edge, for the TDC |
| `valid` | digital out | a held value is ready |
| `busy` | digital out | a hit now is lost, judged two clock edges after the hit (defined in the hold controller note) |
| `timeout` | digital out | the last readout was released without `ack` |
| `stuck` | digital out | the discriminator has been high for 4096 cycles, far longer than any hit |
| `aout` | analog out | held amplitude onto the shared 2 pF ADC input |

## Tools

The project needs ngspice 45 with `d_cosim`, Icarus Verilog 13, Yosys with `read_slang`, Magic, OpenROAD
with OpenSTA and OpenROAD-flow-scripts under `$FLOW_HOME` (the controller's flow), KLayout, Python 3 with
pytest, and the SKY130 PDK under `$PDK_ROOT`. Sign-off is the `signoff` command, which the project needs
but does not contain: `signoff run signoff/akips.toml` runs every bench at every corner and holds each
figure to its limit. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed is in `signoff/pending`.

Two targets need Python packages that CI does not install. `make layout-png` runs under `$PYTHON_EXE`,
which has the `klayout` module; elsewhere `python3 -m pip install klayout` provides it and
`PYTHON_EXE=python3 make layout-png` uses it. `make datasheet` needs matplotlib for `python3`:

```
python3 -m pip install matplotlib
```

## Commands

Run the tests (build from source, measurement tests, `signoff run` on every configuration, and the open
items); CI runs `.ci/run`, which installs what it uses and then calls this:

```
make check
```

Other targets:

| target | what it does |
|---|---|
| `make channel` | the whole channel at typical, with its figures |
| `make logic` | the controller's self-checking bench around the model, and the reset test |
| `make layout` | every cell from its script, the assembled channel with its LEF, and the netlists that the configurations simulate |
| `make layout-png` | the pictures of the channel and of its hold path in `doc/` |
| `make crossings` | each block's shortest bench at six crossed corners (outside CI, about 15 minutes) |
| `make model-records` | linearity, hit arrival, dead time and hit trains on the model (outside CI, about 15 minutes) |
| `make curves`, `make datasheet` | the threshold sweep at four corners, then the datasheet's plots and tables from the last signoff run |

## Run time

`.ci/run` in a fresh clone with an empty `HOME` on 8 cores took 32.3 minutes and 236 CPU minutes (user
time, 3.5 more in the system) on 2026-12-21 (commit `68094e7`). It ended with `SIGNOFF OPEN` for `akips`
and `akips_channel` (each open row is in `signoff/pending`) and `SIGNOFF PASS` for `akips_cells` and
`akips_crossing`, with all six planted faults caught. A second CI run in a fresh clone, of the
documentation commit `7f7c374` that followed (no circuit, bench or configuration changed), took 27.4
minutes and 200 CPU minutes (3.2 more in the system) with the same four endings. The first run is over
both aims, 30 minutes and 160 CPU minutes, and the second over the CPU aim. Drawing the channel added
the cells' and the assembled channel's configurations, which run beside `akips` in its first 21 minutes (77 of the minutes in the table below). A 2-core machine would
take about two hours, an estimate from the CPU time. Shortening the flat channel's `channel` deck (19
minutes a run) and the trim samples that stop and run again (up to 3.7 minutes against 0.3) are the
first things to try; neither is done yet.

The table gives each bench's wall minutes a run in the first of those CI runs, from the time its command file was
written to the last write of its log; `inl` runs three ngspice runs at a time. The four configurations
ran side by side on 8 cores with more runs than cores, so these minutes add up to more than the run's
CPU minutes; the run does not record CPU minutes by bench.

| configuration | bench | runs | minutes a run | minutes in all runs |
|---|---|---|---|---|
| `akips` | `inl` | 4 corners | 13.6 to 18.6 | 61.1 |
| `akips` | `trim` | 4 corners x 20 samples | 0.3 to 3.7 | 81.7 |
| `akips` | `channel` | 4 corners | 5.4 to 5.7 | 22.5 |
| `akips` | `preamp` | 4 corners | 5.3 to 5.6 | 21.8 |
| `akips` | `refresh` | 2 corners | 4.3 to 4.4 | 8.7 |
| `akips` | `carried`, `decay` | 20 samples each at tt | 0.2 to 0.6 | 14.3 |
| `akips` | `stability`, `startup`, `droop` | 4, 4, 1 | 0.6 to 2.3 | 9.2 |
| `akips` | `model`, `logic`, `flow`, `hit_rate`, `sequences` | 1 each | 2.9, 2.1, 5.9, 3.0, under 0.1 | 13.9 |
| `akips` | four planted faults | 1 each | up to 1.9 | about 5 |
| `akips_cells` | `cell_dc`, `cell_tran`, `core_droop` | 3, 3, 1 | 0.3 to 7.3 | 26.1 |
| `akips_channel` | `channel`, `inl` | 2 corners each | 18.8 to 19.0, 6.1 to 6.7 | 50.7 |
| `akips_crossing` | `channel`, `inl` | 1 each | 15.9, 14.8 | 30.7 |

## Documents

- `doc/datasheet.rst`: what an integrator reads, with the curves.
- `doc/hold_controller.rst`: the controller's states, timing and the `busy` definition.
- `doc/design_review.rst`: the review of the plan and of the later work, each case with its fix and the run that covers it.
- `doc/operating_points.rst`: signal levels and headroom at the four corners, and the crossed corners.
- `doc/design_notes.rst`: design failures met, with cause and fix, and the attempts at missed rows.
- `doc/model_records.rst`: the records run on the model, written by `make model-records`.
- `doc/attempts/`: the three recorded attempts at each row that stays out of reach.
