* small extracted core with two driven lines and a top plate
.subckt core top_p br_p msb_p_0 msb_p_1 vss
X0 top_p msb_p_0 sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X1 top_p msb_p_1 sky130_fd_pr__cap_mim_m3_1 l=1 w=1
Cw0 msb_p_0 msb_p_1 3e-16
Cw1 top_p msb_p_0 1.5f
Cw2 msb_p_1 untied_substrate 2e-15
Cw3 msb_p_0 vss 100a
Cw4 br_p msb_p_1 0.7f
Rsubstrate untied_substrate 0 1m
.ends core
