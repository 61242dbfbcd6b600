akips preamp noise, gain and rise time at 1.6 fC

* SENSOR AND HIT
.include $ROOT/benches/sensor.sp
xsensor in vss akips_sensor
xhit in vss akips_hit q=1.6f t=100n
iref in vss dc 0 ac 1

* SUPPLY
vdd vdd 0 {vdd}
vss vss 0 0

* CHANNEL
* The preamplifier drives its real loads. The controls are static: the peak detector follows, and the
* switch is open with its bootstrap capacitor charged, because a switch held closed from the start has
* a floating bootstrap charge that leaves the operating point undefined.
.include $ROOT/circuits/akips_channel.sp
vhigh high vss {vdd}
xch vdd vss in high vss vss vss vss vss high vss vss vss vss vss hit aout akips_channel

* KLU gives wrong .noise results, so the default solver is pinned.
.option sparse

.control
set num_threads=1

* OPERATING POINT
op
let baseline = v(xch.out)
let sensor = v(in)
let leak = @i.xsensor.ileak[current]

* NOISE
set sqrnoise
noise v(xch.out) iref dec 20 1k 1g
let vnoise = sqrt(onoise_total)
set wr_vecnames
wrdata noise_spectrum.txt noise1.onoise_spectrum

* HIT
save xch.out
tran 50p 300n
let step = v(xch.out) - op1.baseline
meas tran peak max step from=100n to=300n
let lo = 0.1*peak
let hi = 0.9*peak
meas tran t_lo when step=lo rise=1
meas tran t_hi when step=hi rise=1

* FIGURES
let electrons = 1.6e-15/1.602176634e-19
let enc_e = noise2.vnoise/(peak/electrons)
let rise_ns = (t_hi - t_lo)*1e9
let jitter_ps = rise_ns*1e3*noise2.vnoise/peak
let gain_mv_fc = peak*1e3/1.6
let baseline_v = op1.baseline
let sensor_v = op1.sensor
let leak_na = op1.leak*1e9
echo "enc_e = $&enc_e"
echo "rise_ns = $&rise_ns"
echo "jitter_ps = $&jitter_ps"
echo "gain_mv_fc = $&gain_mv_fc"
echo "baseline_v = $&baseline_v"
echo "sensor_v = $&sensor_v"
echo "leak_na = $&leak_na"
.endc
.end
