* akips_bootsw
.subckt akips_bootsw vdd vss a b trk

* INNER SUPPLY
* The control logic and the top plate's precharge run from vddl, a diode drop below vdd, with the
* logic's n-wells on vddl. An edge kick on a logic node or on the boosted plate then stays within
* the supply, and the bootstrap capacitor is charged to less than the supply. A standing load keeps
* the diode conducting, so vddl has one level whatever the history of refreshes: an unloaded diode
* gave back each precharge's charge only by its subthreshold current and sank over many refreshes.
xdl vddl vddl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ diode, low Vt so vddl stays near 1.2 V at ss, 1.62 V and 0 C; wide, so it refills the top plate within the three open cycles
xcrp vddl vdd sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF, holds vddl through an edge
xld1 vddl vddl ld1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=10 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ load, 1.2 to 6 uA over the corners, scaled with the diode so vddl keeps its level
xld2 ld1 vddl ld2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=10 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ four of L = 10 in series
xld3 ld2 vddl ld3 vss sky130_fd_pr__nfet_01v8 w=1.26 l=10 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
xld4 ld3 vddl vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=10 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1

* INPUT FILTER
* The kit buffer's own edge overshoots trk past either rail, so only resistors touch trk, each
* with its body on its far end. The filter keeps most of the overshoot off the logic, and the
* clamp passes trki on only up to a threshold below vddl, with its body on its source. The
* keeper then lifts trkc to vddl, so no logic gate sees what is left of the overshoot.
xrin1 trk trkm trkm sky130_fd_pr__res_high_po w=0.35 l=8.75 $ about 10 kOhm, split so each half sees part of the edge
xrin2 trkm trki trki sky130_fd_pr__res_high_po w=0.35 l=8.75 $ about 10 kOhm
xcin trki vddl sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ 20 fF, 0.4 ns with the resistors
xcl trki vddl trkc trkc sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ clamp, pulls trkc down against the keeper; low Vt so trkc reaches the inverter's threshold at a low vddl
xkp trkc trkb vddl vddl sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper, weak so that the clamp wins

* CONTROL
xip trkb trkc vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ inverter
xin trkb trkc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ inverter
xdp trkd trkb vddl vddl sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow inverter, about 2 ns
xdn trkd trkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow inverter, about 2 ns
xcdl trkd vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ 40 fF, sets the delay and takes the gate charge of xbp and xbn

* BOTTOM PLATE TIMING
* The bottom plate follows trk only after the delay, so it is grounded once the gate has fallen
* at the opening edge and store never sees vss through xm5 while it holds a peak. At the closing
* edge store is pulled towards vss for the delay, which the controller covers by closing while
* the peak detector is in reset.
xbp bdis trkd vddl vddl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ inverter
xbn bdis trkd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ inverter
xtp trkbb trkb vddl vddl sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ inverter, trk one stage after trkb
xtn trkbb trkb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ inverter

* BOOTSTRAP
xcb top bot sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, five times the drawn gate and top-plate wiring with the switch gate
xm1 bot bdis vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bottom plate to vss while open, holds it as the gate charges
xm2 top gate vddl top sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ top plate to vddl while open, recharged within 5 ns
xm3 gate z top top sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ top plate onto the gate while tracking, weak so that bot does not dip as the gate charges
xm9 z gate top top sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds xm3 off while open
xm5 bot gate a bot sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bottom plate onto a while tracking

* PULL-DOWNS FROM BOOSTED NODES
* The pull-down of z takes trkbb, one stage after trkb, so xm3 turns on only after xm8 has let
* go of the gate. With trk itself, top drained through xm3, xm7p and xm8 and pulled bot 0.27 V
* below vss.
* Each pull-down sits below a protection NMOS with its gate on vddl and its body on its source,
* so no terminal pair sees the boosted level against vss.
xm6p z vddl zx zx sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ protection
xm6 zx trkbb bot bot sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ turns xm3 on, wins over xm9 at the closing edge
xm7p gate vddl gx gx sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ protection, wide so the gate falls before the top plate can follow it
xm8 gx trkb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ opens the switch
xcgx gx vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 10 fF, keeps trkb's edge from lifting gx above vdd

* SWITCH
* The body follows a, so the gate-source and body-source voltages stay constant over the range.
xsw a gate b a sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 300 Ohm against 1 pF
xdm b trkb b a sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ dummy on the hold side, a little over full size because the drawn gate wiring adds to the switch's charge
.ends
