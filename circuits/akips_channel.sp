* akips_channel
.subckt akips_channel vdd vss in thr5 thr4 thr3 thr2 thr1 thr0 rst_n_in trk_in pd_rst_in pd_off_in rd_in boost_in hit aout

* BIAS
xbias vdd vss ib_pre ib_fb ib_disc ib_dac ib_pd ib_buf akips_bias

* FRONT END
xpre vdd vss in inode inode out ib_pre ib_fb akips_preamp
xdisc vdd vss out rst_n hit_core ib_disc trim_p trim_n akips_disc
xdac vdd vss thr5_core thr4_core thr3_core thr2_core thr1_core thr0_core ib_dac trim_p trim_n akips_thdac

* HOLD PATH
xpd vdd vss out store store pd_rst pd_off ib_pd akips_peakdet
xsw vdd vss store hold trk akips_bootsw
xhold hold vss akips_holdcap
xbuf vdd vss hold aout rd boost ib_buf fol akips_buffer

* LOGIC BOUNDARY
xb_hit hit_core vss vss vdd vdd hit sky130_fd_sc_hd__buf_2
xb_rst rst_n_in vss vss vdd vdd rst_n sky130_fd_sc_hd__buf_2
xb_trk trk_in vss vss vdd vdd trk sky130_fd_sc_hd__buf_2
xb_pdr pd_rst_in vss vss vdd vdd pd_rst sky130_fd_sc_hd__buf_2
xb_pdo pd_off_in vss vss vdd vdd pd_off sky130_fd_sc_hd__buf_2
xb_rd rd_in vss vss vdd vdd rd sky130_fd_sc_hd__buf_2
xb_boost boost_in vss vss vdd vdd boost sky130_fd_sc_hd__buf_2
xb_t5 thr5 vss vss vdd vdd thr5_core sky130_fd_sc_hd__buf_1
xb_t4 thr4 vss vss vdd vdd thr4_core sky130_fd_sc_hd__buf_1
xb_t3 thr3 vss vss vdd vdd thr3_core sky130_fd_sc_hd__buf_1
xb_t2 thr2 vss vss vdd vdd thr2_core sky130_fd_sc_hd__buf_1
xb_t1 thr1 vss vss vdd vdd thr1_core sky130_fd_sc_hd__buf_1
xb_t0 thr0 vss vss vdd vdd thr0_core sky130_fd_sc_hd__buf_1

* WIRE LOADS
* From the extraction of the assembled channel (make layout, 2026-12-21). The front end is simulated
* from its schematic, so the wiring inside its cells stands here as well: on out 32.0 fF in the
* preamplifier, 20.7 fF in the discriminator and 14.2 fF on the track between the cells; on inode 9.3 fF
* of the input node and 9.0 fF of the input gate, besides the input node's 230 fF to in across Cc.
* store and hold cross 1 um gaps between extracted cells and carry 0.1 to 0.2 fF.
cw_out out vss 66.9f
cw_inode inode vss 18.3f
.ends
