Akips cells alone: bias currents, threshold DAC steps, follower gain and hold capacitance

* SUPPLY
vdd vdd 0 {vdd}

* BIAS
* Each output into a source held 0.7 V below vdd, about where the blocks' diodes take it.
xbias vdd 0 pre fb disc dac pd buf akips_bias
vpre vdd pre 0.7
vfb vdd fb 0.7
vdisc vdd disc 0.7
vdac vdd dac 0.7
vpd vdd pd 0.7
vbuf vdd buf 0.7

* THRESHOLD DAC
* Loaded by the discriminator's first-stage resistors, fed 1 uA as the bias gives it.
xdac vdd 0 b5 b4 b3 b2 b1 b0 ib_dac trim_p trim_n akips_thdac
idac ib_dac 0 1u
xrp trim_p 0 0 sky130_fd_pr__res_high_po w=0.35 l=128
xrn trim_n 0 0 sky130_fd_pr__res_high_po w=0.35 l=128
vb5 b5 0 0
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0

* FOLLOWER
* Selected, with no boost, into the shared 2 pF; the hold node is driven from a source.
xbuffer vdd 0 hold aout sel 0 ib_buf fol akips_buffer
vhold hold 0 0.55
vsel sel 0 {vdd}
ibuf ib_buf 0 2u
cadc aout 0 2p

* HOLD CAPACITOR
xhold top 0 akips_holdcap
vtop top 0 dc 0 ac 1

.control
set num_threads=1

* BIAS CURRENTS
op
set bias_plot = $curplot
let ib_pre_ua = 1e6*i(vpre)
let ib_fb_na = 1e9*i(vfb)
let ib_disc_ua = 1e6*i(vdisc)
let ib_dac_ua = 1e6*i(vdac)
let ib_pd_ua = 1e6*i(vpd)
let ib_buf_ua = 1e6*i(vbuf)
echo "ib_pre_ua = $&ib_pre_ua"
echo "ib_fb_na = $&ib_fb_na"
echo "ib_disc_ua = $&ib_disc_ua"
echo "ib_dac_ua = $&ib_dac_ua"
echo "ib_pd_ua = $&ib_pd_ua"
echo "ib_buf_ua = $&ib_buf_ua"

* Every later result lives in the const plot, which each analysis can see.
setplot const
let supply = {$bias_plot}.v(vdd)
let follower = vector(2)
let steps = vector(64)
let code = vector(2)
let bit = vector(2)
let level = vector(2)

* FOLLOWER GAIN
* Slope from 0.45 to 0.65 V at the hold node, which covers most of the held range at every corner.
alter vhold dc = 0.45
op
let follower[0] = v(aout)
alter vhold dc = 0.65
op
let follower[1] = v(aout)
let follower_gain = (follower[1] - follower[0])/0.2
echo "follower_gain = $&follower_gain"

* THRESHOLD DAC
* The DAC's output is the difference of the two branch voltages, taken at every code.
while code[0] < 64
  let bit[0] = code[0]
  foreach source vb0 vb1 vb2 vb3 vb4 vb5
    let level[0] = (bit[0] - 2*floor(bit[0]/2))*supply
    let value = level[0]
    alter $source dc = $&value
    let bit[0] = floor(bit[0]/2)
  end
  op
  let index = code[0]
  let steps[index] = v(trim_p) - v(trim_n)
  let code[0] = code[0] + 1
end
let lsb_mv = 1e3*(steps[63] - steps[0])/63
let least = vecmin(1e3*(steps[1,63] - steps[0,62])/lsb_mv)
echo "dac_lsb_mv = $&lsb_mv"
echo "dac_least_step_lsb = $&least"

* HOLD CAPACITANCE
ac lin 1 1meg 1meg
let holdcap_pf = 1e12*abs(i(vtop))/(2*pi*1e6)
echo "holdcap_pf = $&holdcap_pf"
.endc
.end
