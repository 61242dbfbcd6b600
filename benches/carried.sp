Akips 1.6 fC step through peak detector, switch and follower, read at readout start
.include $ROOT/benches/sensor.sp
.include $ROOT/benches/rig.sp
.include $ROOT/circuits/akips_channel.sp
.model holdctl d_cosim simulation="ivlng" delay=12n sim_args=["$ROOT/build/cosim/akips_channel.vvp" "+ack_ns=1000"]
.param t1=1u tstop=1.45u
.csparam t1={t1}
.csparam tstop={tstop}

* SUPPLY AND RESET
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vrst rst_src 0 pwl(0 0 200n 0 200.1n {vdd})
xbrst rst_src 0 0 vbench vbench rst_n sky130_fd_sc_hd__buf_2

* SENSOR AND HIT
xsens in 0 akips_sensor
xhit in 0 akips_hit q=1.6f t={t1}

* CHANNEL
xrig vdd rst_n in aout hit sample busy valid timeout done park akips_rig code=32
vpark park 0 {vdd-0.3}

.control
set num_threads=1
save v(xrig.xch.out) v(xrig.xch.store) v(xrig.xch.hold) v(xrig.xch.fol) v(aout) v(sample) v(xrig.trk)
tran 10n $&tstop

* BEFORE THE HIT
let before = t1 - 20e-9
meas tran out0 find v(xrig.xch.out) at=$&before
meas tran hold0 find v(xrig.xch.hold) at=$&before
meas tran fol0 find v(xrig.xch.fol) at=$&before

* PEAK AND HOLD
let window = t1 + 200e-9
meas tran out_peak max v(xrig.xch.out) from=$&t1 to=$&window
meas tran t_open when v(xrig.trk)=0.9 fall=1 from=$&t1
let before_open = t_open - 2e-9
meas tran store_open find v(xrig.xch.store) at=$&before_open

* READOUT START
meas tran t_sample when v(sample)=0.9 rise=1
meas tran aout1 find v(aout) at=$&t_sample
meas tran hold1 find v(xrig.xch.hold) at=$&t_sample

let carried = 100*(aout1 - fol0)/(out_peak - out0)
let capture = 1e3*(store_open - out_peak)
let pedestal = 1e3*(hold1 - store_open)
let gain = (aout1 - fol0)/(hold1 - hold0)
echo "carried_pct = $&carried"
echo "capture_mv = $&capture"
echo "pedestal_mv = $&pedestal"
echo "follower_gain = $&gain"
.endc
.end
