.subckt core top_p msb_p_0 msb_p_1
Cw0 msb_p_0 msb_p_1
Cw1 top_p msb_p_0 1.5f
.ends core
