* akips_sensor
.subckt akips_sensor in vss
* PIXEL
csens in vss 500f
rbias in bias 1g
vbias bias vss 1.0
ileak in vss 0.6n

* LEAKAGE SHOT NOISE
* Resistor noise 4kT/R at 27 C equals 2qI for 0.6 nA. The resistor is held at 0 V in a loop of its
* own and only its short-circuit current is copied onto the electrode, so the noise comes without an
* 86 MOhm path that would restore the electrode after a hit and pull its current through the
* feedback resistor. The instance temperature is pinned so the figure holds at every corner.
rshot shot vss {2*1.380649e-23*300.15/(1.602176634e-19*0.6e-9)} temp=27
vshot shot vss 0
fshot in vss vshot 1
.ends

* akips_hit
* Collected electrons leave the electrode as a 1 ns current pulse.
.subckt akips_hit in vss q=1.6f t=100n
iq in vss pulse(0 {q/1n} {t} 100p 100p 900p 1)
.ends
