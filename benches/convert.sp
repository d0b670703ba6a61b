teak-tally convert: eight DC levels through the whole circuit
.include ../spice/teak_tally.spice
.include ../spice/tally_fsm_cosim.spice

* LEVELS
* Eight differential levels from -0.875 to +0.875 of the actual full scale,
* taken as 2 vref (512/520) / (1 + cp_budget). The measured Cp/Cs is printed beside.
* d4 sits 2.5 LSB above mid-scale, where the switched plate settles lowest after the MSB
* step and so dips lowest on its way.
.param cp_budget=0.05
.param fs_half={vref*(512/520)/(1+cp_budget)}
.param vcm={vref/2}
.param frame=1u
.param first_change=900n

.param release=100n mode=0 reps_1=0 reps_0=0
.include lib/harness.spice

* INPUTS, each level held for one frame
.param d0={-0.875*fs_half} d1={-0.625*fs_half} d2={-0.375*fs_half} d3={-0.125*fs_half}
.param d4={0.005*fs_half} d5={0.375*fs_half} d6={0.625*fs_half} d7={0.875*fs_half}
vinp_src inp_src 0 pwl(0 {vcm+d0/2}
+ {first_change+0*frame} {vcm+d0/2} {first_change+0*frame+5n} {vcm+d1/2}
+ {first_change+1*frame} {vcm+d1/2} {first_change+1*frame+5n} {vcm+d2/2}
+ {first_change+2*frame} {vcm+d2/2} {first_change+2*frame+5n} {vcm+d3/2}
+ {first_change+3*frame} {vcm+d3/2} {first_change+3*frame+5n} {vcm+d4/2}
+ {first_change+4*frame} {vcm+d4/2} {first_change+4*frame+5n} {vcm+d5/2}
+ {first_change+5*frame} {vcm+d5/2} {first_change+5*frame+5n} {vcm+d6/2}
+ {first_change+6*frame} {vcm+d6/2} {first_change+6*frame+5n} {vcm+d7/2})
vinn_src inn_src 0 pwl(0 {vcm-d0/2}
+ {first_change+0*frame} {vcm-d0/2} {first_change+0*frame+5n} {vcm-d1/2}
+ {first_change+1*frame} {vcm-d1/2} {first_change+1*frame+5n} {vcm-d2/2}
+ {first_change+2*frame} {vcm-d2/2} {first_change+2*frame+5n} {vcm-d3/2}
+ {first_change+3*frame} {vcm-d3/2} {first_change+3*frame+5n} {vcm-d4/2}
+ {first_change+4*frame} {vcm-d4/2} {first_change+4*frame+5n} {vcm-d5/2}
+ {first_change+5*frame} {vcm-d5/2} {first_change+5*frame+5n} {vcm-d6/2}
+ {first_change+6*frame} {vcm-d6/2} {first_change+6*frame+5n} {vcm-d7/2})
* Device bypass: a transistor whose terminal voltages and currents moved less than the
* tolerances since its last evaluation keeps that evaluation (README, CI cost).
.options method=gear reltol=1e-3 klu bypass=1
.tran 0.1n 8.4u 0 2n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(inp_src) v(inn_src) v(xdut.c_sample) v(xdut.top_p) v(xdut.top_n) v(valid) v(dout_9) v(dout_8) v(dout_7) v(dout_6) v(dout_5) v(dout_4) v(dout_3) v(dout_2) v(dout_1) v(dout_0)
run
wrdata convert.txt v(inp_src) v(inn_src) v(xdut.c_sample) v(xdut.top_p) v(xdut.top_n) v(valid) v(dout_9) v(dout_8) v(dout_7) v(dout_6) v(dout_5) v(dout_4) v(dout_3) v(dout_2) v(dout_1) v(dout_0)
.endc
.end
