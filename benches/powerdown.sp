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
save i(vdd) i(vref_src) v(xdut.vddl)
run
meas tran idd_avg avg i(vdd) from=3u to=4u
meas tran iref_avg avg i(vref_src) from=3u to=4u
meas tran vddl_late avg v(xdut.vddl) from=3u to=4u
let idd_ua = -(idd_avg + iref_avg) * 1e6
let vdd_ua = -idd_avg * 1e6
let vref_ua = -iref_avg * 1e6
echo "idd_ua = $&idd_ua"
echo "vdd_ua = $&vdd_ua"
echo "vref_ua = $&vref_ua"
echo "vddl_v = $&vddl_late"
.endc
.end
