Akips loop gain of the preamplifier with Tian's probe
.include $ROOT/benches/sensor.sp

* SUPPLY
vdd vdd 0 {vdd}
vss vss 0 0

* BIAS
xbias vdd vss ib_pre ib_fb ib_disc ib_dac ib_pd ib_buf akips_bias
vdisc vdd ib_disc 0.7
vdac vdd ib_dac 0.7
vpd vdd ib_pd 0.7
vbuf vdd ib_buf 0.7

* PREAMP LOOP
* The loop is opened between inode and the input gate, which the channel ties together.
xsensor in vss akips_sensor
xpre vdd vss in inode gate out ib_pre ib_fb akips_preamp
cwire_in inode vss 18.3f
cwire_out out vss 66.9f
xload out vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
vprobe gate inode dc 0 ac 1
iprobe vss inode dc 0 ac 0

* PEAK DETECTOR LOOP
* A second front end drives the peak detector at the preamplifier's baseline. The probe breaks the
* loop between store and the feedback input sense, and a load on store sets the charger's current,
* so the operating point of the loop.
.param iload=0
xsensor2 in2 vss akips_sensor
xbias2 vdd vss ib_pre2 ib_fb2 ib_disc2 ib_dac2 ib_pd2 ib_buf2 akips_bias
vdisc2 vdd ib_disc2 0.7
vdac2 vdd ib_dac2 0.7
vbuf2 vdd ib_buf2 0.7
xpre2 vdd vss in2 inode2 inode2 out2 ib_pre2 ib_fb2 akips_preamp
cwire_in2 inode2 vss 18.3f
cwire_out2 out2 vss 66.9f
vrst rst vss 0
voff off vss 0
vtrk trk vss 0
xpd vdd vss out2 store sense rst off ib_pd2 akips_peakdet
vpprobe sense store dc 0 ac 0
ipprobe vss sense dc 0 ac 0
iload store vss {iload}
* The switch's two sides and the hold capacitor stand on store, as the closed switch puts them, while
* trk stays low, so the bootstrap capacitor is precharged and the operating point is defined in DC. The
* closed switch's 300 Ohm against 1 pF would add a zero near 500 MHz, two decades above the crossover.
xsw vdd vss store store trk akips_bootsw
xhold store vss akips_holdcap

.control
set num_threads=1
ac dec 20 1k 10g
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 1k 10g

* Middlebrook's combination of the voltage and current ratios, equal to Tian's loop gain
let tv = -ac1.v(inode)/ac1.v(gate)
let ti = -(1 + ac2.i(vprobe))/ac2.i(vprobe)
let loopgain = (tv*ti - 1)/(tv + ti + 2)
let loopdb = db(loopgain)
let loopphase = 180/pi*cph(loopgain)
meas ac preamp_ugf when loopdb=0 fall=last
meas ac preamp_phase find loopphase at=preamp_ugf
let preamp_pm_deg = 180 + preamp_phase
let preamp_ugf_mhz = preamp_ugf/1e6
echo "preamp_pm_deg = $&preamp_pm_deg"
echo "preamp_ugf_mhz = $&preamp_ugf_mhz"

* SWITCH DRIVE
* The precharged bootstrap capacitor, which becomes the switch's gate drive as it closes
op
let switch_drive = v(xsw.top) - v(xsw.bot)
echo "switch_drive_v = $&switch_drive"

* LOAD POINTS
* The loop's vectors live in the const plot, so every analysis below can see them.
setplot const
* Idle first, where the charger carries only the bleed, then charging from 0.1 to 30 uA.
let loads = vector(7)
let loads[0] = 0
let loads[1] = 0.1u
let loads[2] = 0.3u
let loads[3] = 1u
let loads[4] = 3u
let loads[5] = 10u
let loads[6] = 30u
let pm_at = vector(7)
let ugf_at = vector(7)
let k = 0
while k < 7
  let il = loads[k]
  alterparam iload = $&il
  reset
  op
  alter vpprobe acmag = 1
  alter ipprobe acmag = 0
  ac dec 40 1 10g
  set by_voltage = $curplot
  alter vpprobe acmag = 0
  alter ipprobe acmag = 1
  ac dec 40 1 10g
  set by_current = $curplot

* LOOP GAIN
  let tv = -{$by_voltage}.v(store) / {$by_voltage}.v(sense)
  let ti = {$by_current}.i(vpprobe) / (1 - {$by_current}.i(vpprobe))
  let t = (tv * ti - 1) / (tv + ti + 2)
  let tdb = db(t)
  let tph = 180 / pi * cph(t)
* A loop whose gain never reaches 0 dB has no crossover; its margin is taken as 180 deg.
  if vecmax(tdb) > 0
    meas ac f_unity when tdb=0 fall=1
    meas ac ph_unity find tph when tdb=0 fall=1
    let pm_at[k] = 180 + ph_unity
    let ugf_at[k] = f_unity / 1e6
  else
    let pm_at[k] = 180
    let ugf_at[k] = 0
  end
  destroy $by_voltage
  let k = k + 1
end
print loads pm_at ugf_at

let pm_idle = pm_at[0]
let pm_charging = vecmin(pm_at[1,6])
let ugf_idle = ugf_at[0]
let ugf_charging = vecmin(ugf_at[1,6])
let pm = pm_idle
if pm_charging < pm_idle
  let pm = pm_charging
end
echo "peakdet_pm_idle_deg = $&pm_idle"
echo "peakdet_pm_charging_deg = $&pm_charging"
echo "peakdet_ugf_idle_mhz = $&ugf_idle"
echo "peakdet_ugf_charging_mhz = $&ugf_charging"
echo "peakdet_pm_deg = $&pm"
.endc
.end
