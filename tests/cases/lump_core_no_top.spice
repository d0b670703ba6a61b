.subckt core msb_p_0 msb_p_1
Cw0 msb_p_0 msb_p_1 3e-16
.ends core
