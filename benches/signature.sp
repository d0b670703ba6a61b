teak-tally signature: authenticate sequence with one decision a code, first four unit pairs
.include ../spice/teak_tally.spice
.include ../spice/tally_fsm_cosim.spice

* INPUTS
* Both inputs equal and still, as an authenticate readout requires.
.param vcm={vref/2}
vinp_src inp_src 0 {vcm}
vinn_src inn_src 0 {vcm}

.param release=50n mode=1 reps_1=0 reps_0=0
.include lib/harness.spice

* Device bypass: a transistor whose terminal voltages and currents moved less than the
* tolerances since its last evaluation keeps that evaluation (README, CI cost).
.options method=gear reltol=1e-4 vntol=1e-8 abstol=1e-14 klu bypass=1
.tran 0.1n 13.25u 0 2n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.top_p) v(xdut.top_n) v(xdut.c_cmp_clk) v(xdut.c_sample) v(valid) v(dout_14) v(dout_13) v(dout_12) v(dout_11) v(dout_10) v(dout_9) v(dout_8) v(dout_7) v(dout_6) v(dout_5) v(dout_4) v(dout_3) v(dout_2) v(dout_1) v(dout_0)
run

* DRAWN CAPACITANCES
* Each kit MIM instance draws its own mismatch, so the prediction reads the values of this run.
* The extracted core numbers its 1,768 units x0 to x1767, and its wiring is read from the netlist.
print @c.xdut.xcore.x0.c1[capacitance] > signature_caps.txt
let k = 1
while k < 1768
  print @c.xdut.xcore.x{$&k}.c1[capacitance] >> signature_caps.txt
  let k = k + 1
end

wrdata signature.txt v(xdut.top_p) v(xdut.top_n) v(xdut.c_cmp_clk) v(xdut.c_sample) v(valid) v(dout_14) v(dout_13) v(dout_12) v(dout_11) v(dout_10) v(dout_9) v(dout_8) v(dout_7) v(dout_6) v(dout_5) v(dout_4) v(dout_3) v(dout_2) v(dout_1) v(dout_0)
.endc
.end
