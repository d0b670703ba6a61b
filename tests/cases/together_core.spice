* small extracted core with MSB lines of both sides, a step line and a top plate
.subckt core top_p top_n br_p msb_p_0 msb_p_1 msb_p_10 msb_n_0 msb_n_12 bit_p_7 vss
X0 top_p msb_p_0 sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X1 top_n msb_n_0 sky130_fd_pr__cap_mim_m3_1 l=1 w=1
Cw0 msb_p_0 msb_p_1 3e-16
Cw1 msb_p_10 msb_p_1 250a
Cw2 msb_n_12 msb_n_0 0.4f
Cw3 msb_p_0 msb_n_0 5.6f
Cw4 msb_p_1 bit_p_7 1.2f
Cw5 top_p msb_p_0 1.5f
Cw6 msb_n_12 untied_substrate 2e-15
Cw7 br_p msb_p_10 0.7f
Rsubstrate untied_substrate 0 1m
.ends core
