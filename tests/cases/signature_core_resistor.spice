.subckt cdac_core top_p vss
X0 top_p vss sky130_fd_pr__cap_mim_m3_1 l=1 w=1
R0 top_p vss 10
.ends
