bootstrap_hold: held error of the bootstrap switch against input level
* The switch's ports sit on bench nets of the same name, as in bootstrap_stress.

* SUPPLIES
vsupply vdd 0 {vdd}
vground vss 0 0

* INPUT through 1 kohm
* Five DC levels from 0 to vref, one a conversion. Each changes in the hold phase, 150 ns
* after the sampling instant, and is settled long before the next tracking phase.
.param frame=1u
.param change=590n
vin_src vin_src 0 pwl(0 0
+ {change+0*frame} 0 {change+0*frame+5n} {0.25*vref}
+ {change+1*frame} {0.25*vref} {change+1*frame+5n} {0.5*vref}
+ {change+2*frame} {0.5*vref} {change+2*frame+5n} {0.75*vref}
+ {change+3*frame} {0.75*vref} {change+3*frame+5n} {vref})
rin vin_src vin 1k

* SAMPLE CLOCK, as in bootstrap_stress
vsmp smp_src 0 pulse({vdd} 0 250n 200p 200p 187.3n 1u)
xsmp smp_src vss vss vdd vdd smp sky130_fd_sc_hd__inv_2

* SWITCH AND TOP PLATE
xdut vin vout smp vdd vss bootstrap_switch
xtop vout vss sky130_fd_pr__cap_mim_m3_1 w=26.4 l=26.4

.options method=gear
.control
set num_threads=1
save v(vin_src) v(vin) v(vout) v(smp) v(xdut.bot) v(xdut.gate)
tran 0.1n 5u 0 1n
rusage all

* HELD ERROR
* Held top plate 50 ns after each sampling instant, less the level. The input is DC and
* the source current is zero there, so the 1 kohm drops out.
let level = 0
while level < 5
  let hold = 437.5e-9 + level * 1e-6
  let late = hold + 50e-9
  let settle = hold + 30e-9
  meas tran input_at find v(vin_src) at=$&hold
  meas tran held_at find v(vout) at=$&late
  meas tran dip_at min v(vin) from=$&hold to=$&settle
  let millivolts = floor(1e3 * input_at + 0.5)
  let error_mv = 1e3 * (held_at - input_at)
  let dip_mv = 1e3 * (input_at - dip_at)
  echo "held_error_{$&millivolts}mv = $&error_mv"
  echo "input_dip_{$&millivolts}mv = $&dip_mv"
  unlet input_at held_at dip_at
  let level = level + 1
end

* BOTTOM PLATE at hold entry and in hold
meas tran bottom_min_v min v(xdut.bot) from=430n to=5u
echo "bottom_min_v = $&bottom_min_v"
.endc
.end
