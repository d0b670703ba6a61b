teak-tally entry: the edge that starts an authenticate sequence, from a full-scale conversion or from wake
.include ../spice/teak_tally.spice
.include ../spice/tally_fsm_cosim.spice

* INPUT
* Full scale, held through the sequence's tracking cycle, so the N top plate
* tracks 0 V when every bottom plate falls.
.param vcm={vref/2}
vinp_src inp_src 0 {vref}
vinn_src inn_src 0 0

* CASES
* from_wake = 0: mode rises during the first conversion and the sequence
* starts at its end. from_wake = 1: mode is high at wake and the sequence
* starts as the reset synchronizer releases.
.param from_wake=0
.param release=50n mode={from_wake} reps_1=0 reps_0=0
.include lib/harness.spice
.csparam from_wake={from_wake}
.csparam mode_high={vdd}

* Device bypass: a transistor whose terminal voltages and currents moved less than the
* tolerances since its last evaluation keeps that evaluation (README, CI cost).
.options method=gear reltol=1e-3 klu bypass=1
.tran 0.1n 4.15u 0 2n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vinp) v(vinn) v(xdut.top_p) v(xdut.top_n) v(xdut.br_p) v(xdut.br_n) v(xdut.c_tp_rst) v(xdut.c_br_rst) v(xdut.c_sample) v(xdut.c_cmp_clk)

* Mode is raised between the first conversion's sampling phase and its last
* decision, where the logic takes it for the next frame. From wake the entry
* starts a conversion earlier, so the run stops once its window has passed.
if from_wake = 0
  stop when time = 700n
else
  stop when time = 3.15u
end
run
if from_wake = 0
  alter vmode dc = mode_high
  resume
end
wrdata entry.txt v(vinp) v(vinn) v(xdut.top_p) v(xdut.top_n) v(xdut.br_p) v(xdut.br_n) v(xdut.c_tp_rst) v(xdut.c_br_rst) v(xdut.c_sample) v(xdut.c_cmp_clk)
rusage all
.endc
.end
