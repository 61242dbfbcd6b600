# Akips

Akips is the amplitude readout of one timing pixel of a monolithic time-of-flight PET chip in SKY130. A
charge-sensitive preamplifier integrates the sensor charge, a leading-edge discriminator with a 6-bit
threshold DAC gives the timestamp edge, and a peak detector follows the preamplifier. At the end of a peak
window a bootstrapped switch isolates the peak on a 1 pF hold capacitor, and a PMOS follower puts it on a
2 pF ADC input shared with other channels. A SystemVerilog hold controller sequences the channel. The held
amplitude is linear over 1.6 to 16 fC and gives both the energy and the time-walk correction.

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

## Results

The figures come from one `signoff run signoff/akips.toml` of this design on this machine, the last before
the CI run of 2026-12-21. The peak detector, the bootstrapped switch and the hold capacitor are
simulated from their drawn layout, extracted with capacitance (`signoff/akips_core.toml`), and every
other block from its schematic with junction areas and estimated wire loads. The limits are the
specification's; project rows are marked. Where a row holds at several corners, the worst corner is named.

| row | limit | tt | worst of the four corners | status |
|---|---|---|---|---|
| `function_typ`, 1.6 fC carried to the buffer output | 85 to 105 % | 88.4 % | | met |
| `function`, the same at every corner | 85 to 105 % | 88.4 % | 86.4 % (slow_cold) | met |
| `fires_once`, discriminator edges for one 1.6 fC hit with noise | exactly 1 | 1 | 1 | met |
| `inl`, best fit over 1.6 to 16 fC, extracted core | at most 1 % of full scale | 0.20 % | 0.28 % (slow_hot) | met |
| `inl_stretch` | at most 0.5 % | 0.20 % | 0.28 % (slow_hot) | met |
| `switch_stress`, any terminal pair of the switch, extracted | at most 1.98 V | 1.679 V | 1.917 V (fast_hot) | met |
| `droop`, 16 fC over 5 us, extracted core in the channel | at most 2 mV | | 0.027 mV (fast_hot) | met |
| `enc`, tt and slow corners | at most 550 e- | 260 e- | 302 e- (slow_hot) | met |
| `rise_time`, 10 to 90 % at 1.6 fC | at most 7 ns | 4.51 ns | 5.31 ns (slow_hot) | met |
| `jitter` (stretch), rise time over SNR | at most 250 ps | 117 ps | 160 ps (slow_hot) | met |
| `threshold` after trim, 20 samples a corner | 2700 to 3300 e- | 2930 to 3076 e- | 2904 to 3136 e- (slow_hot) | met |
| `power` at 1.8 V | at most 450 uW | 408 uW | | met |
| `preamp_stability`, phase margin | at least 60 deg | 87.7 deg | 87.0 deg (slow_cold) | met |
| `peakdet_stability`, worse of idle and charging, extracted | at least 45 deg | 64.4 deg | 52.6 deg (slow_cold) | met |
| `startup`, bias within 2 % after the ramp | at most 20 us | 0 us | 0 us | met |
| `recovered` (project), idle level after a hit cycle | within 0.24 mV | -0.005 mV | -0.030 mV (slow_cold) | met |
| `rearm_function` (project), second 1.6 fC hit | 85 to 105 % | 93.1 % | 89.5 % (slow_cold) | met |
| `pileup` (project), 16 fC during a 1.6 fC readout | within 0.1 % | 0.004 % | 0.006 % (fast_hot) | met |
| `rearm_after_full_scale` (project) | within 0.1 % | -0.036 % | -0.036 % (tt) | met |
| `reset_during_hold` (project) | within 0.1 % | -0.025 % | -0.030 % (slow_cold) | met |
| `refresh_small`, `refresh_full` (project), holds after an idle refresh | within 0.1 % | 0.045 %, 0.043 % | 0.069 % (slow_hot) | met |
| `refresh_drive` (project), gate drive after ten refreshes | within 25 mV | | -23.2 mV (slow_cold) | met |
| `release_margin` (project), threshold less hysteresis, 20 samples a corner | at least 2 mV | 2.70 mV | 2.12 mV (slow_hot) | met |
| `hysteresis` (project), 20 samples a corner | at least 3 mV | 3.45 mV | 3.04 mV (slow_cold) | met |
| `threshold_after_full_scale` (project), at re-arm, 20 samples a corner | 2700 to 3300 e- | 2947 to 3101 e- | 2919 to 3156 e- | met |
| `carried_mismatch` (project), 20 samples at tt, no noise | 85 to 105 % | 71.2 to 96.8 % | | missed in 1 sample |
| `decay_mismatch` (project), 20 samples at tt | at most 1 mV | 0.40 mV | | met |
| `hit_rate_threshold` (project), settled 16 fC train at 58.8 kHz | within 200 e- | 664 e- | | missed |
| `hit_rate_step` (project) | within 0.1 % | -0.003 % | | met |
| `controller_sequences` (project), directed RTL checks | 0 failures | 0 | | met |
| `model_agreement`, `logic_bench`, `logic_reset`, `flow_*` | | | | not built yet |

The drawn core on its own (`signoff run signoff/akips_core.toml`) passes DRC in the kit's KLayout deck and in
Magic's full rules, matches in LVS, and holds a 16 fC hold on the drawn hold node within 0.23 mV over 5 us at
fast_hot (`core_droop`, limit 2 mV). Its planted fault, a hold unit whose top plate is left off the hold
net, is caught by LVS. The layout is in `doc/akips_core.png`. `signoff/akips_crossing.toml` runs `inl` and
`channel` at ss, 1.62 V, 0 C with low resistors and capacitors, where the levels sit highest: its figures
and the other crossed corners are in `doc/operating_points.rst`.

Other figures of the same run: gain 14.3 mV/fC at tt (12.5 to 16.1 over the corners), preamplifier baseline
0.579 V, settling of the shared input 50 ns at tt and 68 ns at fast_hot from the far end of its range (0.1 %
of full scale, against 60 ns of acquisition), switch gate drive 1.36 V at the hold (1.09 V at slow_cold), a
pedestal of -0.3 to +0.4 mV, trimmed codes 7 to 48, and an LSB of 127 to 209 e-.

The dead time of the channel, from a hit to the next arming, is 8.4 us after a 1.6 fC hit and 15.2 us
after a 16 fC hit at tt (7.8 to 17.4 us over the corners, from `inl`). Over mismatch the discriminator
stays high for up to 30 us after a 16 fC hit at slow_cold, because the feedback device's decay time
varies with its weak-inversion mismatch (`trim` prints `dead_time_us` in every sample). A train of 16 fC
hits at 58.8 kHz, the rate that the dead time allows at tt, moves the output's baseline between hits 10 mV
down and the threshold 664 e- up once settled (`hit_rate`), which is listed as missed.

Rows not met yet, and parts not built yet, are listed in `signoff/pending`, which CI prints.

## Blocks

The currents come from an operating point of the channel at tt with every block on its own supply source
(the switch open and the peak detector following), and they add up to the `power` row above.

| cell | function | current at 1.8 V, tt | view in the channel |
|---|---|---|---|
| `akips_bias` | constant-gm reference with `res_high_po` and a start-up branch | 9.9 uA | schematic |
| `akips_preamp` | charge-sensitive amplifier with Cc, lvt input at 106 uA, cascode, MOS feedback resistor | 120 uA | schematic |
| `akips_disc` | three-stage discriminator, 3.0 to 5.3 mV hysteresis, reference filtered from the preamp output | 13.0 uA | schematic |
| `akips_thdac` | 6-bit current-steering threshold DAC with a pedestal | 1.6 uA | schematic |
| `akips_peakdet` | OTA and two-to-one mirror charger onto 1.25 pF, a 5 nA bleed, reset as a two-way follower | 33.6 uA | drawn, extracted |
| `akips_bootsw` | bootstrapped NMOS switch with protection devices, an inner logic supply with a standing load, and a hold-side dummy | 0.9 uA | drawn, extracted |
| `akips_holdcap` | 1 pF of `cap_mim_m3_1` in four units inside a ring of dummy units | none | drawn, extracted |
| `akips_buffer` | PMOS follower with a bootstrapped drain, a long-channel source and a select switch onto the shared ADC input | 46.5 uA | schematic |
| `akips_holdctl` | hold controller (RTL), run in ngspice through `d_cosim` | | RTL |

`circuits/akips_channel.sp` is the top level. It places the kit's `sky130_fd_sc_hd` buffers at the logic
boundary and the estimated wire loads of the preamplifier's nodes and of the wiring between the drawn
cells. `layout/akips_core.tcl` draws the three hold-path cells from the kit's Magic device generators
(`make layout` writes them under `build/`): the OTA input pair is common-centroid with dummies, the hold
units sit in a ring of dummy units, and the switch and its dummy sit in deep n-well.

## Ports

| port | direction | description |
|---|---|---|
| `vdd`, `vss` | supply | 1.62 to 1.98 V, 0 to 70 C |
| `in` | analog in | sensor electrode, the outer plate of Cc |
| `thr[5:0]` | digital in | threshold DAC code, static |
| `clk` | digital in | 50 MHz |
| `rst_n` | digital in | asynchronous reset, active low, released through a synchroniser; after power-up it must stay low until the preamplifier has settled (about 10 us), see `signoff/pending` |
| `sel` | digital in | the ADC sequencer grants the shared input to this channel |
| `ack` | digital in | readout done |
| `hit` | digital out | discriminator edge, for the TDC |
| `valid` | digital out | a held value is ready |
| `busy` | digital out | a hit now is lost |
| `timeout` | digital out | the last readout was released without `ack` |
| `stuck` | digital out | the discriminator has been high for 4096 cycles, far longer than any hit |
| `aout` | analog out | held amplitude onto the shared 2 pF ADC input |

## Tools

The project needs ngspice 45 with `d_cosim` and Icarus Verilog 13, Yosys, Magic (the hold-path layout),
Python 3 with pytest, and the SKY130 PDK under `$PDK_ROOT`. The layout picture needs the `klayout` Python
module (`$PYTHON_EXE`). Sign-off is the `signoff` command: `signoff run signoff/akips.toml` runs every
bench at every corner and holds each figure to its limit. Only a last line of `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is in `signoff/pending`.

## Commands

Run the channel at typical and print its figures:

```
make channel
```

Draw the hold-path core and run its DRC, LVS and extraction:

```
make layout
signoff run signoff/akips_core.toml
```

Run each block's shortest bench at the crossed corners (outside CI, about 15 minutes on 8 cores):

```
make crossings
```

Run the tests (build from source, measurement tests, `signoff run` on every configuration, and the open items):

```
make check
```

CI runs `.ci/run`, which installs what it uses and then calls `make check`.

## Run time

Measured in the `signoff run` above, on 8 cores (seconds a run under full load):

| bench | runs | seconds a run | CPU minutes |
|---|---|---|---|
| `trim` | 4 corners x 20 samples | 19 to 49 | 40 |
| `inl` | 4 corners, 14 whole-cycle runs each | 466 to 489 | 32 |
| `channel` | 4 | 122 to 129 | 8 |
| `refresh` | 2 | 176 | 6 |
| `carried`, `decay` | 20 samples each at tt | 10 to 19 | 9 |
| `preamp`, `stability`, `startup` | 4 each | 6 to 49 | 6 |
| `hit_rate`, `droop`, `sequences` | 1 each | 104, 23, under 1 | 2 |
| planted faults | 2, each at every corner of its row | | about 12 |
| `akips_crossing` (`inl`, `channel`) | 1 each | about 500, 130 | 10 |
| `akips_core` (DRC, LVS, extraction, `core_droop`, fault) | 1 | | 1 |

The `akips` run took 16 minutes of wall time and about 115 CPU minutes with its faults, `akips_crossing`
7.5 minutes and `akips_core` under half a minute, so a 2-core
machine needs about an hour for all three configurations. The benches with the controller take a 10 ns
step with a 12 ns controller delay, which halved `inl` against the first cut.

The whole CI (`.ci/run` in a fresh clone with an empty `HOME`, faults included) took 31 minutes of wall
time and 165 CPU minutes on the same 8 cores and ended with `SIGNOFF OPEN` for `akips` (every failed item
is in `signoff/pending`) and `SIGNOFF PASS` for `akips_core` and `akips_crossing`. That is over the
30-minute aim, because `make signoff` runs the three configurations one after the other and puts
`akips_crossing`'s 7.5 minutes after the `akips` run.

## Documents

- `doc/design_review.rst`: the review of the plan, each case with its fix and the run that covers it.
- `doc/operating_points.rst`: signal levels and headroom at the four corners, and the crossed corners.
- `doc/design_notes.rst`: design failures met, with cause and fix, and the attempts at missed rows.
- `doc/akips_core.png`: the drawn hold path, written by `make layout-png` from the layout script's GDS.
