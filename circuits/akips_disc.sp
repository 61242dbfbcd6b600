* akips_disc
.subckt akips_disc vdd vss vin rst_n hit ib_disc trim_p trim_n

* BIAS
xm0 ib_disc ib_disc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA diode, low Vt for the bias sink's headroom at 1.62 V
xm1 tail1 ib_disc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 8 uA, 4x the diode
xm2 tail2 ib_disc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4 uA, 2x the diode

* INPUT PAIR
* Low-Vt devices, because a standard pfet_01v8 needs 1.15 V from gate to source at ss and 0 C,
* which leaves no room for the tail above a 0.5 V baseline at 1.62 V. Their mismatch is about
* twice that of pfet_01v8, so the area is 24 um2 a device.
xm3 trim_p vin tail1 tail1 sky130_fd_pr__pfet_01v8_lvt w=12 l=2 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 24 um2, low-Vt mismatch gives 4 mV sigma at 9 um2, body on tail
xm4 trim_n ref tail1 tail1 sky130_fd_pr__pfet_01v8_lvt w=12 l=2 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matched to xm3

* FIRST STAGE LOADS
xr0 trim_p vss vss sky130_fd_pr__res_high_po w=0.35 l=128 $ 120 kOhm, gain near 5 so the second stage adds little offset
xr1 trim_n vss vss sky130_fd_pr__res_high_po w=0.35 l=128 $ matched to xr0

* SECOND STAGE
xm5 n5 trim_p tail2 tail2 sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ takes the first stage's 0.5 V common mode, 16 um2 for offset
xm6 out2 trim_n tail2 tail2 sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to xm5
xm7 n5 n5 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load, long for output resistance
xm8 out2 n5 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xm7

* THIRD STAGE
* out2 swings only between vss and tail2 (0.7 to 1 V), so a current-source load restores the full swing.
xm9 n3 ib_disc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA load
xm10 n3 out2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low Vt, trips near 0.4 V, well below the 0.65 V high level of out2

* OUTPUT INVERTERS
xm12 hitb n3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum
xm13 hitb n3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xm14 hit hitb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ drives a kit buffer with 100 ps edges
xm15 hit hitb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ drives a kit buffer with 100 ps edges

* HYSTERESIS
* The current is steered, never switched off, so its source stays saturated. Moving it from trim_p
* to trim_n lowers the trip point by twice its own offset. Reset steers it to the resting side, so a
* discriminator left high at rest falls.
xm16 hys ib_disc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ near 55 nA, 3.0 to 5.2 mV of hysteresis over the corners and samples, 17 um2 for matching
xm17 trim_p armed hys vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum for low Vt
xm18 trim_n armedb hys vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum for low Vt

* STATE GATE
xm32 armedb n3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xm33 armedb rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xm34 armedb n3 stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xm35 stack rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xm36 armed armedb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xm37 armed armedb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* REFERENCE FILTER
* The reference is the preamplifier output itself, low-passed with a time constant near 1 ms
* (about 0.6 GOhm on 2 pF). That is a thousand times the 1 to 1.5 us decay of a hit, so the part of a
* tail below the trip point moves the reference by a few uV, yet the reference still follows a
* baseline that moves with temperature and with the hit rate. The switch is on the vin side and
* opens while hit is high, so a hit's excursion never reaches the filter, and its charge
* injection lands on the small node m, which the switch then returns to vin.
* The resistor's gate must not follow vin during a hit, because its channel would then fill and
* empty onto ref (1 mV after a 16 fC hit). So the gate is fed through a pseudo-resistor onto a
* MOS capacitor (tens of ms), which takes the baseline but not a hit.
* Hazard: ref floats while hit is high, and after power-up the gate capacitor takes milliseconds
* to reach its level. Only a long reset (below) sets both. The resistor uses four devices of L=10,
* because a single nfet_01v8 of L=20 gives no operating point at ss and 0 C.
xm19 rg ib_disc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ near 25 nA for the resistor bias
xm20 rg rg vin vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ weak inversion, sets the gate a Vgs above vin
xm29 rp rp rg rg sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pseudo-resistor, above 100 GOhm near zero bias
xm30 rp rp rgf rgf sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ second half, back to back
xm31 vss rgf vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 200 fF gate capacitor
xm21 m rgf mr1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 1/3000 of xm20, four in series for GOhm
xm22 mr1 rgf mr2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xm21
xm27 mr2 rgf mr3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xm21
xm28 mr3 rgf ref vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xm21
xm23 vin hitb m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, little charge to inject
xc0 ref vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF, kT/C noise 45 uV

* RESET BYPASS
* The fast path conducts only while the discriminator is low, so a reset during a hit leaves the
* reference at the baseline. The slow path is a current source of a fraction of a nA at the
* baseline, which moves the reference by 0.2 to 0.9 mV in a 1 us reset during a 16 fC hit, and
* which gives the operating point a single solution with the reference on vin.
xm24 vin rstb bypass vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, little charge to inject
xm38 bypass hitb ref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, off while hit is high
xm39 bypass rgf ref vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 1/150 of xm20 at a baseline Vgs
xm25 rstb rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum
xm26 rstb rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* LONG RESET
* A reset longer than about 4 us joins the resistor's gate to rg, and ref to vin if hit is high.
* That clears a discriminator left high with a stale reference, for example by a reset released
* during power-up, while the 1 us reset of a hold still sees only the conditional bypass. The
* join of ref acts only while hit is high, because its gate edge at every release would otherwise
* step ref by about 0.2 mV.
xm40 timer_source ib_disc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ near 25 nA, as xm19
xm41 timer rst_n timer_source vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xm42 timer rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, empties the timer at release
xc1 timer vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 130 fF, 4 us to the inverter's threshold at 25 nA
xm43 longb timer vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, so the slow input draws little crossing current
xm44 longb timer vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, as xm43
xm45 long longb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xm46 long longb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xm49 clear_stack longb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xm50 clear hitb clear_stack vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xm51 clear longb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xm52 clear hitb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xm47 bypass clear ref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, as xm38
xm48 rgf longb rg rg sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, body on rg so rgf sees no junction bias at rest
.ends
