teak-tally power: supply, logic and reference power at 1 MS/s over four conversions, synthesized logic on transistors
.include ../spice/teak_tally.spice
.include ../build/logic/tally_fsm.spice

* LEVELS
* The first frame after wake is left out. Power is averaged from the end of
* the second sampling phase to the end of the sixth, over four conversions of
* the levels d1 to d4, which cover both MSB decisions. d3 sits 1.5 LSB above
* mid-scale, where the MSB and the steps after it switch on both sides.
.param vcm={vref/2}
.param frame=1u
.param first_change=900n
.param d0={-0.4*vref} d1={0.6*vref} d2={-0.25*vref} d3={0.003*vref} d4={-0.75*vref}

.param release=50n mode=0 reps_1=0 reps_0=0
.include lib/harness.spice

* INPUTS
* Each level steps in the middle of a conversion, clear of the sampling phases.
vinp_src inp_src 0 pwl(0 {vcm+d0/2}
+ {first_change+0*frame} {vcm+d0/2} {first_change+0*frame+5n} {vcm+d1/2}
+ {first_change+1*frame} {vcm+d1/2} {first_change+1*frame+5n} {vcm+d2/2}
+ {first_change+2*frame} {vcm+d2/2} {first_change+2*frame+5n} {vcm+d3/2}
+ {first_change+3*frame} {vcm+d3/2} {first_change+3*frame+5n} {vcm+d4/2})
vinn_src inn_src 0 pwl(0 {vcm-d0/2}
+ {first_change+0*frame} {vcm-d0/2} {first_change+0*frame+5n} {vcm-d1/2}
+ {first_change+1*frame} {vcm-d1/2} {first_change+1*frame+5n} {vcm-d2/2}
+ {first_change+2*frame} {vcm-d2/2} {first_change+2*frame+5n} {vcm-d3/2}
+ {first_change+3*frame} {vcm-d3/2} {first_change+3*frame+5n} {vcm-d4/2})

* Device bypass: a transistor whose terminal voltages and currents moved less than the
* tolerances since its last evaluation keeps that evaluation (README, CI cost).
.options method=gear reltol=1e-3 klu bypass=1
.tran 0.1n 5.53u 0 2n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* HEADER CURRENT
* The logic's share is read as the drain current of the wake gate's header
* (M1), which reaches vddl alone. This needs the wake gate as a schematic,
* and the post script fails if the vector is missing.
save v(xdut.c_sample) i(vdd) i(vref_src) @m.xdut.xwake.xm1.msky130_fd_pr__pfet_01v8_hvt[id]
save v(inp_src) v(inn_src) v(valid) v(dout_9) v(dout_8) v(dout_7) v(dout_6) v(dout_5) v(dout_4) v(dout_3) v(dout_2) v(dout_1) v(dout_0)
run
wrdata power.txt v(xdut.c_sample) i(vdd) i(vref_src) @m.xdut.xwake.xm1.msky130_fd_pr__pfet_01v8_hvt[id] v(inp_src) v(inn_src) v(valid) v(dout_9) v(dout_8) v(dout_7) v(dout_6) v(dout_5) v(dout_4) v(dout_3) v(dout_2) v(dout_1) v(dout_0)
rusage all
.endc
.end
