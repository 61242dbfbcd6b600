Akips preamp decay and undershoot after a 16 fC hit

* SENSOR AND HIT
.include $ROOT/benches/sensor.sp
xsensor in vss akips_sensor
xhit in vss akips_hit q=16f t=1u

* SUPPLY
vdd vdd 0 {vdd}
vss vss 0 0

* CHANNEL
* Static controls as in the preamp bench: the switch is open and the peak detector follows.
.include $ROOT/circuits/akips_channel.sp
vhigh high vss {vdd}
xch vdd vss in high vss vss vss vss vss high vss vss vss vss vss hit aout akips_channel

.control
set num_threads=1
save xch.out xch.xpre.vpl xch.xpre.vcas
tran 2n 31u 0 20n

* BASELINE
meas tran base avg v(xch.out) from=0.8u to=0.99u
meas tran vpl0 avg v(xch.xpre.vpl) from=0.8u to=0.99u
meas tran vcas0 avg v(xch.xpre.vcas) from=0.8u to=0.99u
let deviation = v(xch.out) - base

* DEVIATION AFTER THE HIT
meas tran d15 find deviation at=16u
meas tran d17 find deviation at=18u
meas tran d20 find deviation at=21u
meas tran d25 find deviation at=26u
meas tran vpl15 find v(xch.xpre.vpl) at=16u
meas tran vcas15 find v(xch.xpre.vcas) at=16u

* SETTLING
* Last time outside a 1 mV band around the baseline. It reads 30 us when the output never settles.
let outside = abs(deviation) gt 1m
let settle = vecmax(time*outside) - 1u

* FIGURES
let decay_mv = 1e3*abs(d15)
let dev15_mv = 1e3*d15
let dev17_mv = 1e3*d17
let dev20_mv = 1e3*d20
let dev25_mv = 1e3*d25
let vpl_mv = 1e3*(vpl15 - vpl0)
let vcas_mv = 1e3*(vcas15 - vcas0)
let settle_us = 1e6*settle
let baseline_v = base
echo "decay_mv = $&decay_mv"
echo "settle_us = $&settle_us"
echo "dev15_mv = $&dev15_mv"
echo "dev17_mv = $&dev17_mv"
echo "dev20_mv = $&dev20_mv"
echo "dev25_mv = $&dev25_mv"
echo "vpl_mv = $&vpl_mv"
echo "vcas_mv = $&vcas_mv"
echo "baseline_v = $&baseline_v"
.endc
.end
