Akips start-up from a supply ramp, bias reference and switch stress, no controller
.include $ROOT/benches/sensor.sp
.include $ROOT/circuits/akips_channel.sp
.param ramp=5u release=35u tstop=56u
.csparam ramp={ramp}
.csparam release={release}
.csparam tstop={tstop}

* SUPPLY RAMP
vdd vdd 0 pwl(0 0 {ramp} {vdd})

* BIAS REFERENCE
* The bias alone, each output into a diode like the one at its block, with a probe on its line.
xbias vdd 0 pre fb disc dac pd buf akips_bias
vpre pre_d pre 0
vfb fb_d fb 0
vdisc disc_d disc 0
vdac dac_d dac 0
vpd pd_d pd 0
vbuf buf_d buf 0
xdpre pre_d pre_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdfb fb_d fb_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xddisc disc_d disc_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xddac dac_d dac_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdpd pd_d pd_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdbuf buf_d buf_d vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* CHANNEL
* Switch held open and peak detector in reset, as while rst_n is low. rst_n reaches only the
* discriminator, set to the middle threshold code, and rises 30 us after the end of the ramp.
xsens in 0 akips_sensor
vlow low 0 0
vrst rst_n 0 pwl(0 0 {release} 0 {release+1n} {vdd})
xch vdd 0 in vdd low low low low low rst_n low vdd low low low hit aout akips_channel
cadc aout 0 2p

.control
set num_threads=1
tran 20n $&tstop uic

* BIAS SETTLING
* Last time any reference line is 2 % away from its final current.
let settled = ramp
foreach line vpre vdisc vdac vpd vbuf vfb
  meas tran final avg i($line) from=35u to=40u
  let error = abs(i($line)/final - 1)
  meas tran last when error=0.02 cross=LAST
  if last > settled
    let settled = last
  end
  unlet final error last
end
let settle = 1e6*(settled - ramp)
echo "settle_us = $&settle"

* DISCRIMINATOR AFTER RESET
* hit and the reference 20 us after rst_n rises.
let check = release + 20e-6
meas tran hit_end find v(hit) at=$&check
meas tran ref_end find v(xch.xdisc.ref) at=$&check
meas tran out_end find v(xch.out) at=$&check
let hit_after_reset = hit_end gt 0.8
let reference_error_mv = 1e3*(ref_end - out_end)
echo "hit_after_reset = $&hit_after_reset"
echo "reference_error_mv = $&reference_error_mv"

* SWITCH NODES
* Every vector, so that the stress script finds each net of the switch by the name that the simulated
* netlist gives it, schematic or extracted; it stops if one is missing.
set wr_vecnames
set wr_singlescale
wrdata switch.txt all
.endc
.end
