teak-tally wake: power-down release from forced worst states, four conversions of a held input
.include ../spice/teak_tally.spice
.include ../spice/tally_fsm_cosim.spice

* HELD INPUT
* 0.7 of the actual full scale, taken as 2 vref (512/520) / (1 + cp_budget).
.param cp_budget=0.05
.param vcm={vref/2}
.param held={0.4*vref*(512/520)/(1+cp_budget)}
vinp_src inp_src 0 {vcm+held/2}
vinn_src inn_src 0 {vcm-held/2}

.param release=50n mode=0 reps_1=0 reps_0=0
.include lib/harness.spice

* FORCED STATES
* Logic supply discharged, bootstrap capacitors empty, and each top plate
* at the rail away from its input. The logic model holds no state across
* power-down, so its registers start unknown and only the wake gate's reset
* can set them.
.ic v(xdut.vddl)=0 v(xdut.top_p)=0 v(xdut.top_n)={vdd}
.ic v(xdut.xboot_p.boost)=0 v(xdut.xboot_p.bot)=0
.ic v(xdut.xboot_n.boost)=0 v(xdut.xboot_n.bot)=0

* Device bypass: a transistor whose terminal voltages and currents moved less than the
* tolerances since its last evaluation keeps that evaluation (README, CI cost).
.options method=gear reltol=1e-3 klu bypass=1
.tran 0.1n 4.35u 0 2n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(pd) v(inp_src) v(inn_src) v(xdut.c_sample) v(xdut.top_p) v(xdut.top_n) v(xdut.vddl) v(valid) v(dout_9) v(dout_8) v(dout_7) v(dout_6) v(dout_5) v(dout_4) v(dout_3) v(dout_2) v(dout_1) v(dout_0)
run
wrdata wake.txt v(pd) v(inp_src) v(inn_src) v(xdut.c_sample) v(xdut.top_p) v(xdut.top_n) v(xdut.vddl) v(valid) v(dout_9) v(dout_8) v(dout_7) v(dout_6) v(dout_5) v(dout_4) v(dout_3) v(dout_2) v(dout_1) v(dout_0)
.endc
.end
