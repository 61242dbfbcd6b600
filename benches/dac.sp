Akips threshold against the DAC code, from a slow ramp through the trip point
.include $ROOT/benches/sensor.sp
.include $ROOT/circuits/akips_channel.sp
.csparam supply={vdd}

* SUPPLY AND RESET
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vrst rst_src 0 pwl(0 0 200n 0 200.1n {vdd})
xbrst rst_src 0 0 vbench vbench rst_n sky130_fd_sc_hd__buf_2

* CODE
vthr5 thr5 0 0
vthr4 thr4 0 0
vthr3 thr3 0 0
vthr2 thr2 0 0
vthr1 thr1 0 0
vthr0 thr0 0 0

* Below code 16 the trip point falls under the hysteresis and the discriminator latches at rest, which
* the trim never selects, so the sweep starts there.

* INPUT RAMP
* About 1 mV/us at the preamplifier output, so the discriminator's delay adds under 0.05 mV and the
* reference filter (about 1 ms) moves by less. The ramp reaches about 40 mV for code 63.
xsens in 0 akips_sensor
iramp in 0 pwl(0 0 1u 0 41u 2.4n 42u 0)

* CHANNEL
* Hold path at rest: switch open, peak detector in reset.
vlow low 0 0
xch vdd 0 in thr5 thr4 thr3 thr2 thr1 thr0 rst_n low vdd low low low hit aout akips_channel
cadc aout 0 2p

.control
set num_threads=1
save v(xch.out) v(xch.xdisc.ref) v(hit)
foreach code 16 24 32 40 48 56 63
  let rest = $code
  foreach bit 5 4 3 2 1 0
    let weight = 2^$bit
    let level = floor(rest/weight)
    let rest = rest - level*weight
    let volts = level*supply
    alter vthr$bit dc = $&volts
  end
  tran 20n 42u
  let overdrive = v(xch.out) - v(xch.xdisc.ref)
  meas tran t_rise when v(hit)=0.9 rise=1 from=1u
  meas tran trip find overdrive at=$&t_rise
  let trip_mv = 1e3*trip
  echo "trip_mv_code$code = $&trip_mv"
  unlet t_rise trip trip_mv overdrive
  destroy all
end
.endc
.end
