* akips_holdcap
.subckt akips_holdcap top vss
* HOLD CAPACITOR
xc1 top vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF, one of four units drawn two by two over a vss shield
xc2 top vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xc3 top vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xc4 top vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
.ends
