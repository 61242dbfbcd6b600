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

RESULTS_TABLE

Rows not met yet, and parts not built yet, are listed in `signoff/pending`, which CI prints.

## Blocks

| cell | function | current at 1.8 V, tt |
|---|---|---|
| `akips_bias` | constant-gm reference with `res_high_po` and a start-up branch | 10 uA |
| `akips_preamp` | charge-sensitive amplifier with Cc, lvt input, cascode, MOS feedback resistor | 101 uA |
| `akips_disc` | three-stage discriminator, 4.8 mV hysteresis, reference filtered from the preamp output | 14 uA |
| `akips_thdac` | 6-bit current-steering threshold DAC with a pedestal | 1.6 uA |
| `akips_peakdet` | OTA and mirror charger onto 0.5 pF, reset as a two-way follower | 13.5 uA |
| `akips_bootsw` | bootstrapped NMOS switch with protection devices and a hold-side dummy | dynamic |
| `akips_holdcap` | 1 pF of `cap_mim_m3_1` in four units | none |
| `akips_buffer` | PMOS follower and select switch onto the shared ADC input | 40 uA |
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

RUN_TIME_TABLE

## Documents

- `doc/design_review.rst`: the review of the plan, each case with its fix and the run that covers it.
- `doc/operating_points.rst`: signal levels and headroom at the four corners.
- `doc/design_notes.rst`: design failures met, with cause and fix.
