* cdac_core, extracted by Magic
.subckt cdac_core top_p top_n br_p
+ msb_p_0 msb_n_0 cof_p_7 vss
X0 top_p msb_p_0 sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X1 top_n msb_n_0 sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X2 br_p cof_p_7 sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X3 vss vss sky130_fd_pr__cap_mim_m3_1 l=1 w=1
Cw0 top_p vss 1.2e-14
Cw1 top_p msb_p_0 1.5f
.ends

.subckt comparator inp inn
X0 inp inn sky130_fd_pr__cap_mim_m3_1 l=1 w=1
.ends
