Droop of a full-scale hold on the drawn hold path, peak detector to hold capacitor
.param t_open=1.3u t_end=6.5u
.csparam t_open={t_open}
.csparam t_end={t_end}

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ipd ib_pd 0 1u

* INPUT
* A step from the preamplifier's baseline to full scale, through the source resistance of its output.
vsrc src 0 pwl(0 0.55 1u 0.55 1.003u 0.79)
rsrc src in 2k

* CONTROL
* The controller's order: reset with the switch open, close while in reset, release with the
* charger off, track, then open the switch with the charger off for the whole hold.
vrst rst_src 0 pwl(0 {vdd} 300n {vdd} 300.1n 0)
vtrk trk_src 0 pwl(0 0 200n 0 200.1n {vdd} {t_open} {vdd} {t_open+0.1n} 0)
voff off_src 0 pwl(0 0 300n 0 300.1n {vdd} 350n {vdd} 350.1n 0 {t_open} 0 {t_open+0.1n} {vdd})
xbrst rst_src 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2
xbtrk trk_src 0 0 vdd vdd trk sky130_fd_sc_hd__buf_2
xboff off_src 0 0 vdd vdd off sky130_fd_sc_hd__buf_2

* HOLD PATH
xpd vdd 0 in store store rst off ib_pd akips_peakdet
xsw vdd 0 store hold trk akips_bootsw
xhold hold 0 akips_holdcap

.control
set num_threads=1
save v(in) v(store) v(hold) v(trk) v(off) v(rst)
tran 2n $&t_end
let t_start = $&t_open + 100n
let t_finish = t_start + 5u
meas tran hold_start find v(hold) at=$&t_start
meas tran hold_finish find v(hold) at=$&t_finish
let droop = 1e3*abs(hold_finish - hold_start)
let held_step = hold_start - 0.55
echo "droop_mv = $&droop"
echo "held_v = $&hold_start"
wrdata core_droop.txt v(in) v(store) v(hold) v(trk) v(off) v(rst)
.endc
.end
