* small extracted core with both sides of the MSB lines and of two steps, a C_OF line and a top plate
.subckt core top_p top_n br_p msb_p_0 msb_p_1 msb_n_0 bit_p_7 bit_n_7 bit_p_6 redundant_p redundant_n cof_n_3 vss
X0 top_p msb_p_0 sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X1 top_n msb_n_0 sky130_fd_pr__cap_mim_m3_1 l=1 w=1
Cw0 msb_p_0 msb_p_1 3e-16
Cw1 msb_p_0 msb_n_0 5.6f
Cw2 bit_p_7 bit_n_7 2f
Cw3 bit_p_7 bit_p_6 1.1f
Cw4 msb_p_1 bit_p_7 1.2f
Cw5 msb_n_0 cof_n_3 0.7f
Cw6 redundant_n redundant_p 0.5f
Cw7 top_p msb_p_0 1.5f
Cw8 br_p bit_n_7 0.2f
Cw9 bit_n_7 untied_substrate 3f
Cw10 bit_p_6 msb_n_0 0.9f
Rsubstrate untied_substrate 0 1m
.ends core
