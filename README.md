# Akips

Akips is the amplitude readout of one timing pixel of a monolithic time-of-flight PET chip in SKY130. A
charge-sensitive preamplifier integrates the sensor charge, a leading-edge discriminator with a 6-bit
threshold DAC gives the timestamp edge, and a peak detector follows the preamplifier. At the end of a peak
window a bootstrapped switch isolates the peak on a 1 pF hold capacitor, and a PMOS follower puts it on a
2 pF ADC input shared with other channels. A SystemVerilog hold controller sequences the channel. The held
amplitude is linear over 1.6 to 16 fC and gives both the energy and the time-walk correction. The
datasheet is [doc/datasheet.rst](doc/datasheet.rst).

## Results

Every row of the specification and of the project from the signoff run of 2026-12-21 on commit `37395d9`
(`signoff run signoff/akips.toml`), as in the datasheet. "transistors" means the schematic blocks with the
peak detector, the switch and the hold capacitor simulated from their drawn, capacitance-extracted layout;
"model" the real-number model against the same transistors; "RTL" the controller's Icarus benches; "routed
netlist" the controller after the stock OpenROAD flow. Rows with mismatch samples give the range over 20
samples at each corner. The table is written by `doc/plots.py`.

| row | limit | tt | slow_cold | slow_hot | fast_hot | from | status |
|---|---|---|---|---|---|---|---|
| inl | ≤ 1 % of full scale | 0.1992 | 0.1532 | 0.2792 | 0.2772 | transistors | met |
| droop | ≤ 2 mV |  |  |  | 0.017 | transistors | met |
| enc | ≤ 550 e- rms | 259.9 | 265.9 | 301.5 |  | transistors | met |
| rise_time | ≤ 7 ns | 4.511 | 4.597 | 5.308 | 4.492 | transistors | met |
| threshold | ≥ 2700 and ≤ 3300 e- | 2917 to 3078 | 2948 to 3071 | 2921 to 3072 | 2916 to 3063 | transistors | met |
| power | ≤ 450 uW | 412.2 |  |  |  | transistors | met |
| model_agreement | ≤ 2 % | 0.4803 |  |  |  | model | met |
| switch_stress | ≤ 1.98 V | 1.64 | 1.633 | 1.609 | 1.916 | transistors | met |
| function_typ | ≥ 85 and ≤ 105 % | 88.95 |  |  |  | transistors | met |
| function | ≥ 85 and ≤ 105 % | 88.95 | 87.79 | 89.99 | 89.66 | transistors | met |
| fires_once | ≥ 1 and ≤ 1 | 1 | 1 | 1 | 1 | transistors | met |
| preamp_stability | ≥ 60 deg | 87.88 | 86.98 | 87.41 | 88.97 | transistors | met |
| peakdet_stability | ≥ 45 deg | 63.99 | 52.58 | 71.12 | 66.11 | transistors | met |
| startup | ≤ 20 us | 0.001456 | 0 | 8e-05 | 0 | transistors | met |
| logic_bench | ≤ 0 | 0 |  |  |  | RTL | met |
| logic_reset | ≤ 0 | 0 |  |  |  | RTL | met |
| flow_routing | ≤ 0 | 0 |  |  |  | routed netlist | met |
| flow_setup | ≥ 0 ns | 10.27 |  |  |  | routed netlist | met |
| flow_hold | ≥ 0 ns | 0.155 |  |  |  | routed netlist | met |
| inl_stretch | ≤ 0.5 % of full scale | 0.1992 | 0.1532 | 0.2792 | 0.2772 | transistors | met (stretch) |
| jitter | ≤ 250 ps rms | 117.4 | 122.4 | 160.2 | 113.5 | transistors | met (stretch) |
| controller_sequences | ≤ 0 | 0 |  |  |  | RTL | met |
| follower_gain | ≥ 0.97 | 0.9842 |  |  |  | model | met |
| recovered | ≥ -0.24 and ≤ 0.24 mV | -0.004 | -0.001 | 0.0244 | -0.0059 | transistors | met |
| rearm_function | ≥ 85 and ≤ 105 % | 94.18 | 90.52 | 92.89 | 94.01 | transistors | met |
| pileup | ≥ -0.1 and ≤ 0.1 % of full scale | 0.0042 | 0.003 | 0.0041 | 0.0059 | transistors | met |
| rearm_after_full_scale | ≥ -0.1 and ≤ 0.1 % of full scale | -0.035 | -0.0275 | -0.0316 | -0.0338 | transistors | met |
| reset_during_hold | ≥ -0.1 and ≤ 0.1 % of full scale | -0.0246 | -0.027 | -0.0257 | -0.0163 | transistors | met |
| refresh_small | ≥ -0.1 and ≤ 0.1 % of full scale | 0.0055 | 0.004 | 0.0204 | 0.0012 | transistors | met |
| refresh_full | ≥ -0.1 and ≤ 0.1 % of full scale | 0.0066 | -0.0015 | 0.018 | 0.0025 | transistors | met |
| refresh_drive | ≥ -25 and ≤ 25 mV |  | -1.18 |  | -7.085 | transistors | met |
| hit_rate_threshold | ≥ -200 and ≤ 200 e- | 535.2 |  |  |  | transistors | open, out of reach |
| hit_rate_step | ≥ -0.1 and ≤ 0.1 % | 0.0041 |  |  |  | transistors | met |
| release_margin | ≥ 2 mV | 2.574 to 3.795 | 2.265 to 3.204 | 2.21 to 2.757 | 2.821 to 3.653 | transistors | met |
| hysteresis | ≥ 3 mV | 3.425 to 4.346 | 3.037 to 3.846 | 3.396 to 3.932 | 4.382 to 5.2 | transistors | met |
| threshold_after_full_scale | ≥ 2700 and ≤ 3300 e- | 2985 to 3144 | 2906 to 3114 | 2905 to 3112 | 2982 to 3136 | transistors | met |
| carried_mismatch | ≥ 85 and ≤ 105 % | 91.71 to 97.48 |  |  |  | transistors | met |
| decay_mismatch | ≤ 1 mV | 0.01375 to 0.4001 |  |  |  | transistors | met |
| controller_power | ≤ 37 uW | 46.82 |  |  |  | routed netlist | open, out of reach |
| power_up_reset | ≤ 0 | 0 | 0 | 0 | 0 | transistors | met |
| power_up_reference | ≥ -1 and ≤ 1 mV | -0.055 | 0.2927 | 0.2108 | -0.2246 | transistors | met |

The two open rows are project rows that stand in `signoff/pending` as out of reach after three recorded
attempts each (`doc/attempts/`): the threshold after a settled train of 16 fC hits at 58.8 kHz, and the
controller's power (46.8 uW in typical use, against the 37 uW that the channel's 412 uW leaves of 450 uW).
The run ends with `SIGNOFF OPEN`, as both are listed. `signoff/akips_core.toml` (the drawn core: DRC, LVS,
extraction, droop on the core, a planted layout fault) and `signoff/akips_crossing.toml` (INL, switch
stress, headroom and the carried step at ss, 1.62 V, 0 C with low resistors and capacitors) end with
`SIGNOFF PASS`. Five planted faults are caught: a preamplifier cascode finger (`enc`), the follower in the
n-well on `vdd` (`follower_gain`, a model parameter), a controller that clears with the switch open
(`recovered`), a `timeout` never cleared (`logic_bench`) and a hold unit left off the hold net (LVS).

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
| `thr[5:0]` | digital in | threshold DAC code, static |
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

`.ci/run` in a fresh clone with an empty `HOME` on 8 cores took 33.4 minutes on 2026-12-21 (commit
`8a90bea`) and ended with `SIGNOFF OPEN` for `akips` (both failed rows are in
`signoff/pending` as out of reach), and `SIGNOFF PASS` for `akips_core` and `akips_crossing`, with all five
faults caught. That is over the 30-minute aim. The `akips` benches took 26 minutes with the two smaller
configurations beside them, and the planted faults 7.2 more: the faults run side by side, but the fault
caught by `recovered` reruns the `channel` bench at four corners two at a time (about 3.5 minutes each),
while the other three end within 2 minutes. Shortening the `channel` deck, or running its four corners at
once, is the first thing to do. A 2-core machine would take about 90 minutes, an estimate from the
benches' CPU time.

| bench | runs | minutes a run in that CI run (8 cores, loaded) |
|---|---|---|
| `trim` | 4 corners x 20 samples | about 1 |
| `inl` | 4 corners, 14 whole-cycle runs each, three at a time | about 11 |
| `channel`, `refresh` | 4, 2 | 4 to 5 |
| `carried`, `decay` | 20 samples each at tt | under 0.5 |
| `preamp`, `stability`, `startup`, `droop` | 4, 4, 4, 1 | 1 to 3 |
| `model`, `logic`, `flow`, `hit_rate`, `sequences` | 1 each | 2.3, 1.8, 5.4, 2.8, under 0.1 |
| `akips_crossing` (`inl`, `channel`) | 1 each | 12 in all |

## Documents

- `doc/datasheet.rst`: what an integrator reads, with the curves.
- `doc/hold_controller.rst`: the controller's states, timing and the `busy` definition.
- `doc/design_review.rst`: the review of the plan and of the later work, each case with its fix and the run that covers it.
- `doc/operating_points.rst`: signal levels and headroom at the four corners, and the crossed corners.
- `doc/design_notes.rst`: design failures met, with cause and fix, and the attempts at missed rows.
- `doc/model_records.rst`: the records run on the model, written by `make model-records`.
- `doc/attempts/`: the three recorded attempts at each row that stays out of reach.
