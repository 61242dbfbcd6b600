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

All figures below come from the schematic (transistors with junction areas and estimated wire loads),
at the typical corner (tt, 1.8 V, 27 C) unless a column says otherwise, as printed by
`signoff sim signoff/akips.toml BENCH --corner tt`. The limits are the specification's; project rows are
marked.

The table gives every row of the specification and the project's own rows (marked), from one
`signoff run signoff/akips.toml` of the schematic on this machine, except the channel rows at slow_cold
and slow_hot, which come from `signoff sim signoff/akips.toml channel --corner slow_cold,slow_hot` after the
second hit of the channel bench was moved later for the slow corners. Where a row holds at several corners,
the worst corner is named.

| row | limit | tt | worst of the four corners | status |
|---|---|---|---|---|
| `function_typ`, 1.6 fC carried to the buffer output | 85 to 105 % | 88.2 % | | met |
| `function`, the same at every corner | 85 to 105 % | 88.2 % | 85.1 % (fast_hot) | met |
| `fires_once`, discriminator edges for one 1.6 fC hit with noise | exactly 1 | 1 | 1 | met |
| `inl`, best fit over 1.6 to 16 fC | at most 1 % of full scale | 0.082 % | 0.261 % (fast_hot) | met on the schematic core |
| `inl_stretch` | at most 0.5 % | 0.082 % | 0.261 % (fast_hot) | met |
| `switch_stress`, any terminal pair of the switch | at most 1.98 V | 1.920 V | 1.960 V (slow_cold, 32 fC) | met |
| `droop`, 16 fC over 5 us | at most 2 mV | | 0.029 mV (fast_hot) | met |
| `enc`, tt and slow corners | at most 550 e- | 240 e- | 281 e- (slow_hot) | met |
| `rise_time`, 10 to 90 % at 1.6 fC | at most 7 ns | 6.37 ns | 7.65 ns (slow_hot) | pending |
| `jitter` (stretch), rise time over SNR | at most 250 ps | 153 ps | 215 ps (slow_hot) | met |
| `threshold` after trim, 20 samples a corner | 2700 to 3300 e- | | 2901 to 3109 e- (80 samples) | met |
| `power` at 1.8 V | at most 450 uW | 361 uW | | met |
| `preamp_stability`, phase margin | at least 60 deg | 88.1 deg | 87.4 deg (slow_cold) | met |
| `peakdet_stability`, worse of idle and charging | at least 45 deg | 56.1 deg | 28.0 deg (slow_cold) | pending |
| `startup`, bias within 2 % after the ramp | at most 20 us | 0 us | 0 us | met |
| `recovered` (project), idle level after a hit cycle | within 0.24 mV | -0.064 mV | -0.064 mV (tt) | met |
| `rearm_function` (project), second 1.6 fC hit | 85 to 105 % | 92.2 % | 87.2 % (fast_hot) | met |
| `pileup` (project), 16 fC during a 1.6 fC readout | within 0.1 % | 0.002 % | 0.003 % (fast_hot) | met |
| `rearm_after_full_scale` (project) | within 0.1 % | -0.26 % | -0.30 % (fast_hot) | pending |
| `reset_during_hold` (project) | within 0.1 % | -9.4 % | -9.8 % (slow_hot) | pending |
| `controller_sequences` (project), directed RTL checks | 0 failures | 0 | | met |
| `model_agreement`, `logic_bench`, `logic_reset`, `flow_*` | | | | not built yet |

Other figures of the same run at tt: gain 14.6 mV/fC, preamplifier baseline 0.576 V, settling of the shared
input 62 ns from the far end of its range, noise injected in the channel bench 0.64 mV rms at the
preamplifier output, switch gate drive 1.51 V at the hold, and the trimmed codes span the DAC (LSB near
140 e-).

Rows not met yet, and parts not built yet, are listed in `signoff/pending`, which CI prints.

## Blocks

The currents come from each block's own design runs on the schematic at tt, and the channel's total is the
`power` row above.

| cell | function | current at 1.8 V, tt |
|---|---|---|
| `akips_bias` | constant-gm reference with `res_high_po` and a start-up branch | 10 uA |
| `akips_preamp` | charge-sensitive amplifier with Cc, lvt input, cascode, MOS feedback resistor | 101 uA |
| `akips_disc` | three-stage discriminator, 4.8 mV hysteresis, reference filtered from the preamp output | 14 uA |
| `akips_thdac` | 6-bit current-steering threshold DAC with a pedestal | 1.6 uA |
| `akips_peakdet` | OTA and mirror charger onto 0.5 pF, a 5 nA bleed, reset as a two-way follower | about 20 uA |
| `akips_bootsw` | bootstrapped NMOS switch with protection devices, an inner logic supply and a hold-side dummy | dynamic |
| `akips_holdcap` | 1 pF of `cap_mim_m3_1` in four units | none |
| `akips_buffer` | PMOS follower with a bootstrapped drain, cascoded source and select switch onto the shared ADC input | 51 uA |
| `akips_holdctl` | hold controller (RTL), run in ngspice through `d_cosim` | |

`circuits/akips_channel.sp` is the top level. It places the kit's `sky130_fd_sc_hd` buffers at the logic
boundary and the estimated wire loads.

## Ports

| port | direction | description |
|---|---|---|
| `vdd`, `vss` | supply | 1.62 to 1.98 V, 0 to 70 C |
| `in` | analog in | sensor electrode, the outer plate of Cc |
| `thr[5:0]` | digital in | threshold DAC code, static |
| `clk` | digital in | 50 MHz |
| `rst_n` | digital in | asynchronous reset, active low, released through a synchroniser |
| `sel` | digital in | the ADC sequencer grants the shared input to this channel |
| `ack` | digital in | readout done |
| `hit` | digital out | discriminator edge, for the TDC |
| `valid` | digital out | a held value is ready |
| `busy` | digital out | a hit now is lost |
| `timeout` | digital out | the last readout was released without `ack` |
| `aout` | analog out | held amplitude onto the shared 2 pF ADC input |

## Tools

The project needs ngspice 45 with `d_cosim` and Icarus Verilog 13, Yosys, Python 3 with pytest, and the
SKY130 PDK under `$PDK_ROOT`. Sign-off is the `signoff` command: `signoff run signoff/akips.toml` runs every
bench at every corner and holds each figure to its limit. Only a last line of `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is in `signoff/pending`.

## Commands

Run the channel at typical and print its figures:

```
make channel
```

Run the tests (build from source, measurement tests, `signoff run` on every configuration, and the open items):

```
make check
```

CI runs `.ci/run`, which installs what it uses and then calls `make check`.

## Run time

Measured in the `signoff run` above, on 8 cores (times are per run, under full load):

| bench | runs | seconds a run | CPU minutes |
|---|---|---|---|
| `trim` | 4 corners x 20 samples | 27 to 40 | 40 |
| `inl` | 4 corners, 13 whole hit cycles each | 916 to 1097 | 68 |
| `channel` | 4 | 213 to 231 | 15 |
| `preamp` | 4 | 140 to 171 | 10 |
| `stability`, `startup` | 4 each | 18 to 27 | 3 |
| `droop`, `sequences` | 1 each | 42, under 1 | 1 |
| planted faults | 2, each at every corner of its row | | about 10 |

The whole `signoff run` took 22 minutes of wall time and 153 CPU minutes, so a 2-core machine needs
about 80 minutes. The preamp bench was cut to a 50 ps step after this run (about 60 s at tt alone). The
whole CI (`.ci/run` in a fresh clone with an empty `HOME`, faults included) then took 23 minutes on the
same 8 cores and ended with `SIGNOFF OPEN`: every failed item is in `signoff/pending`.

## Documents

- `doc/design_review.rst`: the review of the plan, each case with its fix and the run that covers it.
- `doc/operating_points.rst`: signal levels and headroom at the four corners.
- `doc/design_notes.rst`: design failures met, with cause and fix.
