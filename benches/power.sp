teak-tally power: supply and reference power at 1 MS/s with the synthesized logic on transistors
.include ../spice/teak_tally.spice
.include ../build/logic/tally_fsm.spice

* INPUT
* A held level at 0.3 of the full scale. Power is averaged over the one frame
* between the ends of the first two sampling phases.
.param vcm={vref/2}
.param level={-0.4*vref}
vinp_src inp_src 0 {vcm+level/2}
vinn_src inn_src 0 {vcm-level/2}

.param release=50n mode=0 reps_1=0 reps_0=0
.include lib/harness.spice

.options method=gear reltol=1e-3 klu
.tran 0.1n 1.6u 0 2n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.c_sample) v(valid) i(vdd) i(vref_src)
run
wrdata power.txt v(xdut.c_sample) v(valid) i(vdd) i(vref_src)
.endc
.end
