* akips_rig
* The channel, its hold controller and the testbench ADC sequencer, with the shared 2 pF ADC input.
* Each deck defines the d_cosim model holdctl, which carries the sequencer's plusargs.
.subckt akips_rig vdd rst_n in aout hit sample busy valid timeout done park code=32

* THRESHOLD CODE
vthr5 thr5 0 {vdd*floor(code/32)}
vthr4 thr4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vthr3 thr3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vthr2 thr2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vthr1 thr1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vthr0 thr0 0 {vdd*(code-2*floor(code/2))}

* BENCH CLOCK
* The 50 MHz clock reaches only the co-simulated controller, so it stays an event-driven source.
* An analog clock would add a breakpoint at every edge for no node of the channel.
vrate rate 0 0
aclock rate dclk clock
.model clock d_osc cntl_array=[-1 1] freq_array=[50e6 50e6] duty_cycle=0.5 init_phase=90 rise_delay=1p fall_delay=1p

* HOLD CONTROLLER AND ADC SEQUENCER
abridge_in [rst_n hit] [drst ddisc] bridge_in
.model bridge_in adc_bridge in_low=0.8 in_high=0.8 rise_delay=100p fall_delay=100p
acontrol [dclk drst ddisc] [dtrk dpdr dpdo drd dboost dvalid dbusy dtimeout dstuck dsel dack dsample dpre ddone] holdctl
abridge_out [dtrk dpdr dpdo drd dboost dvalid dbusy dtimeout dstuck dsel dack dsample dpre ddone]
+ [trk pd_rst pd_off rd boost valid busy timeout stuck sel ack sample precharge done] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* CHANNEL
xch vdd 0 in thr5 thr4 thr3 thr2 thr1 thr0 rst_n trk pd_rst pd_off rd boost hit aout akips_channel

* SHARED ADC INPUT
* Parked at park until sel, as another channel may leave it anywhere in its range.
cadc aout 0 2p
spark aout park precharge 0 park_switch
.model park_switch sw vt=0.9 vh=0.1 ron=200 roff=1e12
.ends
