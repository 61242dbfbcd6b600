* akips_bias
.subckt akips_bias vdd vss ib_pre ib_fb ib_disc ib_dac ib_pd ib_buf

* PMOS MIRROR
xm3 vn vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pfet_01v8 needs 1.2 V and left the core with no solution at slow_cold
xm4 vp vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4 uA a branch
xm8 nr vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA output reference
xm9 vc vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 uA cascode bias

* BETA MULTIPLIER
xm1 vn vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA unit, moderate inversion
xm2 vp vn vs vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 m=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ K = 4
xr1 vs vss vss sky130_fd_pr__res_high_po w=1.41 l=83 $ about 19 kOhm, sets 1 uA a unit at tt

* START-UP
* The pull-up carries 0.15 to 0.4 uA, well under the one unit that xm6 sinks once the core runs.
xm5a su1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, two in series
xm5b su vss su1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm6 su vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit
xm7 vp su vn vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pulls vp down and feeds vn while su is high

* CASCODE BIAS
xm22 vc vc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=10 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ about 0.2 V across the mirror devices

* OUTPUT REFERENCE
xm20 nr vc ng vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the output cascodes
xm21 ng nr vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two units

* OUTPUTS
xm10 d10 nr vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA
xm30 ib_pre vc d10 vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm11 d11 nr vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA
xm31 ib_disc vc d11 vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm12 d12 nr vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA
xm32 ib_dac vc d12 vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm13 d13 nr vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA
xm33 ib_pd vc d13 vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm14 d14 nr vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA
xm34 ib_buf vc d14 vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm15 d15 nr vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.1 uA, a tenth of a unit
xm35 ib_fb vc d15 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends
