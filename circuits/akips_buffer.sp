* akips_buffer
.subckt akips_buffer vdd vss in aout sel boost ib_buf fol

* BIAS
xref ib_buf ib_buf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA reference, a twentieth of xsrc
xcopy ncopy ib_buf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA
xndio ncopy ncopy vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnbst vbst ncopy vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbst vbst vbst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 uA, an eightieth of xbst

* CURRENT SOURCE
* One wide device at L = 1 instead of a cascode: it holds its current down to about 0.17 V below vdd,
* where the cascode needed 0.27 V and ran out at full scale at ss, 1.62 V, 0 C with low passives.
xsrc fol ib_buf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 m=40 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 40 uA, Vdsat near 0.1 V, output conductance under 1 % of the follower's gm
* FOLLOWER
* The follower drain is driven a fixed step below its source by xdrn, whose gate follows the hold
* node through xsh, so the short follower sees a constant drain-source voltage. xsh sits in its own
* isolated p-well with the body on its source.
xfol drain in fol fol sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=1 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ well on source, wide for gm at 40 uA
xdrn vss shift drain drain sky130_fd_pr__pfet_01v8_lvt w=54 l=0.35 nf=1 ad=15.66 as=15.66 pd=108.58 ps=108.58 $ 0.15 to 0.35 V across xfol
xdrs sense shift drain drain sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ a tenth of the follower current
xsh vdd in shift shift sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2 uA level shift
xshs shift ncopy vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA

* READOUT BOOST
* While boost is high, xsteer takes back about twice the follower current from the 80 uA boost,
* so the boost lapses once aout reaches its level and the follower is near 40 uA when boost
* falls. The mirror gate vbst has its own reference to keep the switching off ib_buf.
xsen sense sense vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsteer bstd sense steer vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 m=32 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ratio trimmed at tt for the drain split
xssw steer boost vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbst bstd vbst vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 m=40 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 80 uA
xbsw fol boostb bstd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbip boostb boost vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbin boostb boost vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* SELECT
xsip selb sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsin selb sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtgn fol sel aout vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ about 1 ns into 2 pF
xtgp fol selb aout vdd sky130_fd_pr__pfet_01v8 w=36 l=0.15 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
.ends
