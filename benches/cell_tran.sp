Akips cells alone: preamplifier gain and rise, discriminator delay, peak detector capture

* SUPPLY
vdd vdd 0 {vdd}

* PREAMPLIFIER
* The sensor and a 1.6 fC hit at the input, the bias cell's currents, and a 0.1 pF load standing for
* the discriminator and the peak detector.
.include $ROOT/benches/sensor.sp
xsensor in 0 akips_sensor
xhit in 0 akips_hit q=1.6f t=1u
xbias vdd 0 ib_pre ib_fb ib_disc ib_dac ib_pd ib_buf akips_bias
vdisc vdd ib_disc 0.7
vdac vdd ib_dac 0.7
vpd vdd ib_pd 0.7
vbuf vdd ib_buf 0.7
xpre vdd 0 in inode inode out ib_pre ib_fb akips_preamp
xload out 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* DISCRIMINATOR
* Code 32 on the DAC, reset for the first microsecond so the reference takes the input's level, then
* a 10 mV step through the preamplifier's output resistance, about 1.4 times the threshold.
xdisc vdd 0 vin rst_n hit ib_dsc trim_p trim_n akips_disc
xdac vdd 0 high 0 0 0 0 0 ib_dc trim_p trim_n akips_thdac
vhigh high 0 {vdd}
idsc ib_dsc 0 2u
idc ib_dc 0 1u
vrst rst_n 0 pwl(0 0 1u 0 1.001u {vdd})
vstep step 0 pwl(0 0.45 1.5u 0.45 1.5005u 0.46)
rstep step vin 2k
cvin vin 0 0.1p

* PEAK DETECTOR
* A 0.25 V step from the baseline through 2 kOhm, after a reset and a release with the charger off.
xpd vdd 0 pin store store prst poff ipd akips_peakdet
ipdb ipd 0 1u
vpin psrc 0 pwl(0 0.45 1.5u 0.45 1.503u 0.70)
rpin psrc pin 2k
vprst prst 0 pwl(0 {vdd} 1.0u {vdd} 1.0001u 0)
vpoff poff 0 pwl(0 0 1.0u 0 1.0001u {vdd} 1.05u {vdd} 1.0501u 0)
chold store 0 1p

.control
set num_threads=1
save v(out) v(hit) v(vin) v(store) v(vdd)
tran 0.5n 2u

* PREAMPLIFIER
meas tran base find v(out) at=0.99u
meas tran peak max v(out) from=1u to=1.2u
let step = peak - base
let gain_mv_fc = 1e3*step/1.6
let lo = base + 0.1*step
let hi = base + 0.9*step
meas tran t10 when v(out)=$&lo rise=1 from=1u
meas tran t90 when v(out)=$&hi rise=1 from=1u
let rise_ns = 1e9*(t90 - t10)
echo "gain_mv_fc = $&gain_mv_fc"
echo "rise_ns = $&rise_ns"

* DISCRIMINATOR
let half = v(vdd)[0]/2
meas tran t_hit when v(hit)=$&half rise=1 from=1.4u
let disc_delay_ns = 1e9*(t_hit - 1.5u)
echo "disc_delay_ns = $&disc_delay_ns"

* PEAK DETECTOR
meas tran store_base find v(store) at=1.49u
meas tran store_peak find v(store) at=1.65u
let capture_pct = 100*(store_peak - store_base)/0.25
echo "capture_pct = $&capture_pct"
.endc
.end
