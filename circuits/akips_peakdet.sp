* akips_peakdet
.subckt akips_peakdet vdd vss in store sense rst off ib_pd

* BIAS
xbp ib_pd ib_pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA reference, long for matching
xbt tail ib_pd vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=2 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 24 uA tail, 48 uA of charger at the two-to-one ratio
xbn nref ib_pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 uA into the NMOS reference
xbd nref nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NMOS reference diode

* INPUT FILTER
* A 2 ns low-pass takes the steepest part off a full-scale edge, so the OTA stays nearer its
* linear range and the capture error scales with the amplitude.
xrf1 in filt vss sky130_fd_pr__res_high_po w=0.35 l=26.25 $ about 30 kOhm
xcf filt vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF

* INPUT PAIR
* The wells sit on the common source, so the pair has no body effect over the input range.
xp1 d1 filt tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak inversion at 3 uA, high gm per uA
xp2 d2 sense tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matched to xp1

* LOADS AND OUTPUT MIRRORS
xn1 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ input side load, wide so the pair keeps its drain-source voltage at the low input level of fast_hot
xn2 d2 d2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ feedback side load
xn1o m1 d1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unity mirror, long for output resistance
xn2o gate d2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ sinks from the charger gate
xpm m1 m1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ folds the input side current
xpmo gate m1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sources into the charger gate

* CHARGER
* The charger mirrors the net OTA current at gain 5, so the gate node stays low impedance
* while charging and the loop keeps one dominant pole on store. At gain 10 the gate node
* carried eleven gates and its pole fell inside the loop at 0.1 to 1 uA of charger current,
* which left 33 deg of phase margin. The high threshold and the longer channel keep its
* leakage at fast_hot below the bleed.
xcd gate gate vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.35 nf=1 ad=0.183 as=0.183 pd=1.84 ps=1.84 $ mirror reference, small to keep the gate node fast; at l=0.15 it leaked 10 nA at fast_hot
xcc store gate vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.35 nf=1 m=2 ad=0.183 as=0.183 pd=1.84 ps=1.84 $ two copies of the reference

* CHARGER OFF
xoi offb off vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ inverter
xoin offb off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ inverter
xoff gate offb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overrides the 12 uA OTA output

* RESET SINK
* Part of the sink's current is fed forward to the charger gate, so the OTA stays in its linear
* range in reset. The feed-forward is 3 uA, 2 uA below the 5 uA that the two-to-one charger needs,
* so store leaves reset below the loop's idle point and the loop lifts it there in the cycles after
* release. Left above it, store would come down only at the bleed's rate, and a hit would be
* captured short by the excess. With a margin of 1 uA the charger's and the sink's mismatch
* crossed it in one of 20 samples.
xrs store rst rsx vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
xrsk rsx nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 m=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 uA, 1.5 pF full scale in under 40 ns
xrf gate rst rfx vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, long because its leakage is multiplied by five in the charger
xrfk rfx nref vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 3 uA feed-forward

* BLEED
* A constant draw of a few nA gives the loop a defined idle point, with the charger carrying it.
* Over the 130 ns from peak to hold it takes off about 0.2 mV, the same at every amplitude.
xbl1 store nref bl1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ sixteen of L = 10 in series, about 1/100 of nref; a single L = 20 device has no operating point at ss and 0 C
xbl2 bl1 nref bl2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbl3 bl2 nref bl3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbl4 bl3 nref bl4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbl5 bl4 nref bl5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbl6 bl5 nref bl6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbl7 bl6 nref bl7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbl8 bl7 nref bl8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbl9 bl8 nref bl9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbl10 bl9 nref bl10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbl11 bl10 nref bl11 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbl12 bl11 nref bl12 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbl13 bl12 nref bl13 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbl14 bl13 nref bl14 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbl15 bl14 nref bl15 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbl16 bl15 nref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* STORAGE
xcs1 store vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF
xcs2 store vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF
xcs3 store vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF
xcs4 store vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF
xcs5 store vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF, the fourth and fifth for phase margin against the drawn charger gate
.ends
