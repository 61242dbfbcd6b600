* akips_thdac
.subckt akips_thdac vdd vss thr5 thr4 thr3 thr2 thr1 thr0 ib_dac trim_p trim_n

* REFERENCE
xm0 ib_dac ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 1 uA diode, wide so the unit is near 1/130 at a modest length

* PEDESTAL
xm1 trim_p ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=13 m=31 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 31 units, 200 nA, trip point near 7 mV at code 32 with the hysteresis current

* BIT SOURCES
* Every bit is made of separate unit devices, because the units run in weak inversion, where
* scaled widths do not scale the current, and each unit must draw its own mismatch.
xu0_0 s0 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=13 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, near 6.5 nA
xu1_0 s1 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=13 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the unit
xu1_1 s1 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=13 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu2_0 s2 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=13 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the unit
xu2_1 s2 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=13 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu2_2 s2 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=13 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu2_3 s2 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=13 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu3_0 s3 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=13 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the unit
xu3_1 s3 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=13 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu3_2 s3 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=13 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu3_3 s3 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=13 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu3_4 s3 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=13 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu3_5 s3 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=13 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu3_6 s3 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=13 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu3_7 s3 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=13 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4_0 s4 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=13 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the unit
xu4_1 s4 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=13 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4_2 s4 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=13 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4_3 s4 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=13 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4_4 s4 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=13 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4_5 s4 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=13 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4_6 s4 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=13 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4_7 s4 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=13 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4_8 s4 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=13 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4_9 s4 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=13 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4_10 s4 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=13 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4_11 s4 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=13 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4_12 s4 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=13 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4_13 s4 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=13 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4_14 s4 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=13 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4_15 s4 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=13 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_0 s5 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=13 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the unit
xu5_1 s5 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=13 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_2 s5 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=13 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_3 s5 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=13 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_4 s5 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=13 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_5 s5 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=13 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_6 s5 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=13 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_7 s5 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=13 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_8 s5 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=13 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_9 s5 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=13 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_10 s5 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=13 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_11 s5 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=13 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_12 s5 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=13 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_13 s5 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=13 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_14 s5 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=13 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_15 s5 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=13 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_16 s5 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=13 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_17 s5 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=13 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_18 s5 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=13 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_19 s5 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=13 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_20 s5 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=13 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_21 s5 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=13 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_22 s5 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=13 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_23 s5 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=13 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_24 s5 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=13 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_25 s5 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=13 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_26 s5 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=13 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_27 s5 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=13 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_28 s5 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=13 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_29 s5 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=13 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_30 s5 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=13 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_31 s5 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=13 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* STEERING SWITCHES
* A set bit steers its current into trim_p, which raises the threshold.
xm20 trim_p thrb0 s0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum for low Vt
xm30 trim_n thr0 s0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum for low Vt
xm21 trim_p thrb1 s1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum for low Vt
xm31 trim_n thr1 s1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum for low Vt
xm22 trim_p thrb2 s2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum for low Vt
xm32 trim_n thr2 s2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum for low Vt
xm23 trim_p thrb3 s3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum for low Vt
xm33 trim_n thr3 s3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum for low Vt
xm24 trim_p thrb4 s4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum for low Vt
xm34 trim_n thr4 s4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum for low Vt
xm25 trim_p thrb5 s5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum for low Vt
xm35 trim_n thr5 s5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum for low Vt

* BIT INVERTERS
xm40 thrb0 thr0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static
xm50 thrb0 thr0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static
xm41 thrb1 thr1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static
xm51 thrb1 thr1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static
xm42 thrb2 thr2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static
xm52 thrb2 thr2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static
xm43 thrb3 thr3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static
xm53 thrb3 thr3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static
xm44 thrb4 thr4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static
xm54 thrb4 thr4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static
xm45 thrb5 thr5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static
xm55 thrb5 thr5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static
.ends
