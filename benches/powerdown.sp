teak-tally powerdown: supply and reference current held in power-down, synthesized logic on transistors
.include ../spice/teak_tally.spice
.include ../build/logic/tally_fsm.spice

* INPUT
.param vcm={vref/2}
vinp_src inp_src 0 {vcm}
vinn_src inn_src 0 {vcm}

* pd is never released, and the clock keeps running.
.param release=1 mode=0 reps_1=0 reps_0=0
.include lib/harness.spice

.ic v(xdut.vddl)=0

* Device bypass: a transistor whose terminal voltages and currents moved less than the
* tolerances since its last evaluation keeps that evaluation (README, CI cost).
.options method=gear reltol=1e-3 klu bypass=1
.tran 1n 4u 0 5n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vdd) i(vref_src) v(xdut.vddl)
run
wrdata powerdown.txt i(vdd) i(vref_src) v(xdut.vddl)
.endc
.end
