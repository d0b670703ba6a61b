* SUPPLIES
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vref_src vref_ext 0 {vref}
rref vref_ext vref 50

* CLOCK, from an inverter on the bench's own supply
vclk clk_ideal 0 pulse(0 {vdd} 0 200p 200p 31.05n 62.5n)
xclk clk_ideal 0 0 vbench vbench clk sky130_fd_sc_hd__inv_2

* CONTROLS
vpd pd_src 0 pwl(0 {vdd} {release} {vdd} {release+1n} 0)
rpd pd_src pd 1k
vmode mode_src 0 {mode*vdd}
rmode mode_src mode 1k
vreps1 reps1_src 0 {reps_1*vdd}
rreps1 reps1_src reps_1 1k
vreps0 reps0_src 0 {reps_0*vdd}
rreps0 reps0_src reps_0 1k

* INPUTS through 1 kohm
rinp inp_src vinp 1k
rinn inn_src vinn 1k

* CONVERTER
xdut vinp vinn vref vdd 0 clk pd mode reps_1 reps_0
+ dout_14 dout_13 dout_12 dout_11 dout_10 dout_9 dout_8 dout_7 dout_6 dout_5 dout_4 dout_3 dout_2 dout_1 dout_0
+ valid ready teak_tally

* OUTPUT LOADS
cl14 dout_14 0 5f
cl13 dout_13 0 5f
cl12 dout_12 0 5f
cl11 dout_11 0 5f
cl10 dout_10 0 5f
cl9 dout_9 0 5f
cl8 dout_8 0 5f
cl7 dout_7 0 5f
cl6 dout_6 0 5f
cl5 dout_5 0 5f
cl4 dout_4 0 5f
cl3 dout_3 0 5f
cl2 dout_2 0 5f
cl1 dout_1 0 5f
cl0 dout_0 0 5f
clvalid valid 0 5f
clready ready 0 5f
