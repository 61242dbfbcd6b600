Akips hold switch through a hold and ten refreshes, controls driven directly
.param level=0.8 tstop=15u
.csparam tstop={tstop}

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
xbias vdd 0 ib_pre ib_fb ib_disc ib_dac ib_pd ib_buf akips_bias
vpre vdd ib_pre 0.7
vfb vdd ib_fb 0.7
vdisc vdd ib_disc 0.7
vdac vdd ib_dac 0.7
vbuf vdd ib_buf 0.7

* SLOW SOURCE
* A level near full scale, reached over 1 us and then held, behind a 20 kOhm source resistance.
vsrc src 0 pwl(0 0.6 1u {level})
xrsrc src in 0 sky130_fd_pr__res_high_po w=0.35 l=17.5

* CONTROLS
* The switch is open with the peak detector in reset until 1 us, as while rst_n is low, and then
* closes with the reset held for twelve more cycles.
* The refresh period is cut from 256 cycles to 64 (1.28 us) so that ten refreshes fit in 15 us. That
* leaves the inner supply less time to recover, so the drive change is an upper bound. Each refresh
* opens the switch for three cycles and then closes it with the peak detector in reset for twelve.
.param period=1.28u first=1.4u
vtrk_src trk_src trk_reset pulse({vdd} 0 {first} 100p 100p {60n-100p} {period})
vtrk_reset trk_reset 0 pwl(0 {-vdd} 1u {-vdd} 1.0001u 0)
vrst_src rst_src rst_reset pulse(0 {vdd} {first+60n} 100p 100p {240n-100p} {period})
vrst_reset rst_reset 0 pwl(0 {vdd} 1.24u {vdd} 1.2401u 0)
voff_src off_src 0 0
xbtrk trk_src 0 0 vdd vdd trk sky130_fd_sc_hd__buf_2
xbrst rst_src 0 0 vdd vdd pd_rst sky130_fd_sc_hd__buf_2
xboff off_src 0 0 vdd vdd pd_off sky130_fd_sc_hd__buf_2

* HOLD PATH
xpd vdd 0 in store store pd_rst pd_off ib_pd akips_peakdet
xsw vdd 0 store hold trk akips_bootsw
xhold hold 0 akips_holdcap

.control
set num_threads=1
save v(trk) v(store) v(hold) v(xsw.gate) v(xsw.vddl) v(xsw.top) v(xsw.bot) v(pd_rst)
tran 0.1n $&tstop

* GATE DRIVE
* Taken 1 ns before the first opening and before the eleventh, which follows ten refreshes.
meas tran t_open1 when v(trk)=0.9 fall=1
meas tran t_open11 when v(trk)=0.9 fall=11
let before1 = t_open1 - 1n
let before11 = t_open11 - 1n
let drive = v(xsw.gate) - v(store)
meas tran drive_first_v find drive at=$&before1
meas tran drive_tenth_v find drive at=$&before11
let drive_change_mv = 1e3*(drive_tenth_v - drive_first_v)

* PEDESTAL
* Step of the hold node from just before the first opening to 30 ns after it, with the source held.
let after1 = t_open1 + 30n
meas tran hold_before find v(hold) at=$&before1
meas tran hold_after find v(hold) at=$&after1
let pedestal_mv = 1e3*(hold_after - hold_before)

meas tran vddl_first find v(xsw.vddl) at=$&before1
meas tran vddl_tenth find v(xsw.vddl) at=$&before11
echo "drive_first_v = $&drive_first_v"
echo "drive_tenth_v = $&drive_tenth_v"
echo "drive_change_mv = $&drive_change_mv"
echo "pedestal_mv = $&pedestal_mv"
echo "vddl_first_v = $&vddl_first"
echo "vddl_tenth_v = $&vddl_tenth"
.endc
.end
