Akips channel through a refresh and two 1.6 fC hits, run by the hold controller
.include $ROOT/benches/sensor.sp
.include $ROOT/benches/rig.sp
.include $ROOT/tests/cases/noise.sp
.include $ROOT/circuits/akips_channel.sp
.model holdctl d_cosim simulation="ivlng" delay=12n sim_args=["$ROOT/build/cosim/akips_channel.vvp" "+ack_ns=1000"]

* TIMING
.param t1=6.4u t2=17.0u tstop=17.5u
.csparam t1={t1}
.csparam t2={t2}
.csparam tstop={tstop}
.csparam supply={vdd}

* SUPPLY AND RESET
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vrst rst_src 0 pwl(0 0 200n 0 200.1n {vdd})
xbrst rst_src 0 0 vbench vbench rst_n sky130_fd_sc_hd__buf_2

* SENSOR AND HITS
xsens in 0 akips_sensor
xhit1 in 0 akips_hit q=1.6f t={t1}
xhit2 in 0 akips_hit q=1.6f t={t2}

* INPUT NOISE
* White noise from a seeded file, charge-coupled into the electrode for 4.5 us from just before the
* first hit, so the discriminator's tail crossing sees it and the idle levels before each arming do not.
.param noise_v=10m
xnoise noise 0 akips_noise start={t1-300n}
bnoise scaled 0 v={noise_v}*v(noise)
rnoise scaled coupled 10k
cnoise coupled in 10f

* CHANNEL
xrig vdd rst_n in aout hit sample busy valid timeout done park akips_rig code=32
vpark park 0 {vdd-0.3}

.control
set num_threads=1
save v(xrig.xch.out) v(xrig.xch.store) v(xrig.xch.fol) v(aout) v(hit) v(sample) v(xrig.rd) v(busy) i(vdd)
tran 10n $&tstop

* READOUT
meas tran t_sel1 when v(xrig.rd)=0.9 rise=1
meas tran t_sample1 when v(sample)=0.9 rise=1
meas tran t_sample2 when v(sample)=0.9 rise=2
meas tran aout1 find v(aout) at=$&t_sample1
meas tran aout2 find v(aout) at=$&t_sample2

* INPUT NOISE AT THE OUTPUT
let quiet_start = t1 - 250e-9
let before1 = t1 - 20e-9
meas tran out_mean avg v(xrig.xch.out) from=$&quiet_start to=$&before1
let deviation = v(xrig.xch.out) - out_mean
meas tran out_noise rms deviation from=$&quiet_start to=$&before1
let noise = 1e3*out_noise

* FIRST HIT
let peak1 = t1 + 100e-9
meas tran fol0 find v(xrig.xch.fol) at=$&before1
meas tran out_peak max v(xrig.xch.out) from=$&t1 to=$&peak1
let carried1 = 100*(aout1-fol0)/(out_peak-out_mean)

* SECOND HIT
let before2 = t2 - 20e-9
let peak2 = t2 + 100e-9
meas tran out2 find v(xrig.xch.out) at=$&before2
meas tran fol2 find v(xrig.xch.fol) at=$&before2
meas tran out_peak2 max v(xrig.xch.out) from=$&t2 to=$&peak2
let carried2 = 100*(aout2-fol2)/(out_peak2-out2)

* RECOVERY
* Idle level of the follower three cycles after each arming, where both sit on a quiet baseline.
meas tran t_arm1 when v(busy)=0.9 fall=1
meas tran t_rearm when v(busy)=0.9 fall=LAST
let armed1 = t_arm1 + 60e-9
let rearmed = t_rearm + 60e-9
meas tran fol_arm1 find v(xrig.xch.fol) at=$&armed1
meas tran fol_rearm find v(xrig.xch.fol) at=$&rearmed
let recovered = 1e3*(fol_rearm-fol_arm1)

* DISCRIMINATOR EDGES
* The second edge must be the second hit's, else the first hit fired more than once.
meas tran t_edge2 when v(hit)=0.9 rise=2
let fires = 1 + (t_edge2 lt t2)

* SETTLING OF THE SHARED INPUT
* Last exit from a band of 0.1 % of full scale (0.24 mV) around the value 900 ns after sel.
let final = t_sel1 + 900e-9
meas tran aout_final find v(aout) at=$&final
let settle_error = abs(v(aout)-aout_final)
meas tran t_settled when settle_error=0.24m cross=LAST from=$&t_sel1 to=$&final
let settle = 1e9*(t_settled-t_sel1)

* IDLE POWER
* Armed and idle, between the first arming and the refresh that comes before the first hit.
let idle_start = 3e-6
let idle_stop = 5e-6
meas tran idd avg i(vdd) from=$&idle_start to=$&idle_stop
let power = -1e6*idd*supply

echo "fires = $&fires"
echo "carried_pct = $&carried1"
echo "rearm_carried_pct = $&carried2"
echo "recovered_mv = $&recovered"
echo "power_uw = $&power"
echo "settle_ns = $&settle"
echo "noise_mv = $&noise"
.endc
.end
