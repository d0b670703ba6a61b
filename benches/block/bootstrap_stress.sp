bootstrap_stress: largest terminal voltages of every bootstrap switch device with a full-scale 500 kHz input
* The switch's ports sit on bench nets of the same name, because the post script reads a port as
* v(port) and an inner node as v(xdut.node). Every inner node of the switch is saved.

* SUPPLIES
vsupply vdd 0 {vdd}
vground vss 0 0

* INPUT through 1 kohm
* The phase puts the peak and the trough of the sine on alternate sampling instants.
vin_src vin_src 0 sin({vref/2} {vref/2} 500k 0 0 11.25)
rin vin_src vin 1k

* SAMPLE CLOCK
* 16 MHz, 16 cycles a conversion, three of them tracking (187.5 ns), through an inverter on vdd.
vsmp smp_src 0 pulse({vdd} 0 250n 200p 200p 187.3n 1u)
xsmp smp_src vss vss vdd vdd smp sky130_fd_sc_hd__inv_2

* SWITCH AND TOP PLATE
xdut vin vout smp vdd vss bootstrap_switch
xtop vout vss sky130_fd_pr__cap_mim_m3_1 w=26.4 l=26.4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vin_src) v(vin) v(vout) v(smp) v(vdd) v(vss) v(xdut.smpb) v(xdut.smpd) v(xdut.smpbd) v(xdut.gate) v(xdut.boost) v(xdut.bot) v(xdut.mid) v(xdut.pgate) v(xdut.cascode)
tran 0.1n 4.5u 0 1n
wrdata bootstrap.txt v(vin_src) v(vin) v(vout) v(smp) v(vdd) v(vss) v(xdut.smpb) v(xdut.smpd) v(xdut.smpbd) v(xdut.gate) v(xdut.boost) v(xdut.bot) v(xdut.mid) v(xdut.pgate) v(xdut.cascode)

* HELD VALUE
* Held top plate 12 ns after each sampling instant against the source at the instant. The input
* is at a peak or a trough there, so the 1 kohm lag drops out and what is left is mostly the
* switch's charge injection.
meas tran input_1 find v(vin_src) at=437.5n
meas tran held_1 find v(vout) at=450n
meas tran input_2 find v(vin_src) at=1437.5n
meas tran held_2 find v(vout) at=1450n
meas tran input_3 find v(vin_src) at=2437.5n
meas tran held_3 find v(vout) at=2450n
meas tran input_4 find v(vin_src) at=3437.5n
meas tran held_4 find v(vout) at=3450n
let held_error_mv = 1e3 * abs(held_1 - input_1)
if 1e3 * abs(held_2 - input_2) > held_error_mv
  let held_error_mv = 1e3 * abs(held_2 - input_2)
end
if 1e3 * abs(held_3 - input_3) > held_error_mv
  let held_error_mv = 1e3 * abs(held_3 - input_3)
end
if 1e3 * abs(held_4 - input_4) > held_error_mv
  let held_error_mv = 1e3 * abs(held_4 - input_4)
end

* GATE BOOST IN THE FIRST TRACKING PHASE
meas tran gate_peak max v(xdut.gate) from=250n to=437n
meas tran input_peak max v(vin) from=250n to=437n
let gate_over_input_v = gate_peak - input_peak

echo "held_error_mv = $&held_error_mv"
echo "gate_over_input_v = $&gate_over_input_v"
.endc
.end
