* akips_preamp
.subckt akips_preamp vdd vss in inode gate out ib_pre ib_fb

* COUPLING AND FEEDBACK CAPACITORS
xcc inode in sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=4 $ 5 pF, bottom plate c1 on the sensor side
xcf inode out sky130_fd_pr__cap_mim_m3_1 w=5.33 l=5.33 $ 60 fF, bottom plate on the driven output

* INPUT
* The gate has a port of its own, tied to inode at the level above, so a testbench can open the loop there.
xm1 nc gate vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 m=22 ad=0.73 as=0.73 pd=5.29 ps=5.29 $ 106 uA, gm/Id near 22, Cgg 0.08 pF, sets the rise time

* CASCODE
xm2 out vcas nc vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 m=17 ad=0.73 as=0.73 pd=5.29 ps=5.29 $ L for output resistance

* LOAD
xm3 out vpl vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=2 nf=1 m=68 ad=0.18 as=0.18 pd=1.54 ps=1.54 $ 1.5 uA a finger, Vdsat 0.25 V

* BIAS INPUTS
xm10 ib_pre ib_pre vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA a unit
xm11 ib_fb ib_fb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.1 uA

* LOAD BIAS
* The load gate is filtered by 1 MOhm and about 5 pF (30 kHz), because the 1:68 mirror would
* otherwise multiply the noise of this branch and of the bias into the signal band.
xm12 nt ib_pre vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1.5 uA
xm13 nt nt vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm14 vpd nt vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm15 vpd vpd vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=2 nf=1 ad=0.36 as=0.36 pd=3.08 ps=3.08 $ one load finger
xr1 vpd vpl vdd sky130_fd_pr__res_high_po w=0.35 l=1000 $ about 0.93 MOhm
xm23 vdd vpl vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 3.5 pF filter

* CASCODE BIAS
xm16 vcd ib_pre vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA
xm17 vcd vcd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ nc 0.18 to 0.22 V over the corners
xr2 vcd vcas vss sky130_fd_pr__res_high_po w=0.35 l=1000 $ about 0.93 MOhm
xm24 vss vcas vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 3.5 pF filter

* FEEDBACK RESISTOR BIAS
* A cascoded finger of the input device sets vbl a fixed step below the baseline, and a replica of
* the feedback device on top of it sets vgf. The feedback device then carries Vgs of the replica at
* Vds = 0, where its conductance is its saturation current over UT. The ib_fb mirror is 10 um2 a
* device and the replica input four fingers, because their mismatch sets the decay time exponentially.
xm18 vbl ib_pre vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 uA
xm19 nr vbl vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 m=4 ad=0.73 as=0.73 pd=5.29 ps=5.29 $ four input fingers at 1 uA each
xm26 vbl vcas nr vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.5 nf=1 ad=0.93 as=0.93 pd=6.78 ps=6.78 $ matches Vds of the input
xm20 vgf ib_fb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=10 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ 0.15 uA
xm21 vgf vgf vbl vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 nf=1 m=8 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ sets the decay time

* FEEDBACK RESISTOR
* The channel is kept small because its drain-dependent charge adds to the feedback charge. At
* L = 4 um it moved the gain by 1.7 % over 1.6 to 16 fC, at L = 0.5 um drain-induced barrier
* lowering did, and W = 1.68 um tripled the INL.
xm22 out vgf inode vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ about 17 MOhm at tt
.ends
