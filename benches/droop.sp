Droop of a full-scale hold at the buffer output over 5 us, run by the hold controller
.include $ROOT/benches/sensor.sp
.include $ROOT/benches/rig.sp
.include $ROOT/circuits/akips_channel.sp
.model holdctl d_cosim simulation="ivlng" delay=12n sim_args=["$ROOT/build/cosim/akips_channel.vvp" "+ack_ns=5300"]
.param t1=1u tstop=7u
.csparam tstop={tstop}

* SUPPLY AND RESET
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vrst rst_src 0 pwl(0 0 200n 0 200.1n {vdd})
xbrst rst_src 0 0 vbench vbench rst_n sky130_fd_sc_hd__buf_2

* SENSOR AND HIT
xsens in 0 akips_sensor
xhit in 0 akips_hit q=16f t={t1}

* CHANNEL
* The shared input is parked at 0.2 V, the far end from a full-scale value.
xrig vdd rst_n in aout hit sample busy valid timeout done park akips_rig code=32
vpark park 0 0.2

.control
set num_threads=1
save v(aout) v(sample) v(xrig.xch.hold)
tran 10n $&tstop
meas tran t_sample when v(sample)=0.9 rise=1
let t_end = t_sample + 5e-6
meas tran start find v(aout) at=$&t_sample
meas tran finish find v(aout) at=$&t_end
meas tran hold_start find v(xrig.xch.hold) at=$&t_sample
meas tran hold_finish find v(xrig.xch.hold) at=$&t_end
let droop = 1e3*abs(finish - start)
let hold_droop = 1e3*(hold_finish - hold_start)
echo "droop_mv = $&droop"
echo "hold_droop_mv = $&hold_droop"
.endc
.end
