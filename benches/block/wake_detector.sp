wake_gate vddl detector thresholds on a slow vddl ramp
.options num_threads=1

* SUPPLIES
vsupply vdd 0 {vdd}

* CELL AWAKE WITH VDDL FORCED
* The header is on, so a 10 ohm source overrides it, and vddl itself is read at each trip.
vpd pd_src 0 0
rpd pd_src pd_in 1k
xpd_buffer pd_in 0 0 vdd vdd pd sky130_fd_sc_hd__buf_1
vclk clk_in 0 0
vramp ramp 0 pwl 0 0 5u {vdd} 10u 0
rramp ramp vddl 10
xdut pd clk_in vdd 0 vddl clk_out rst_n iso_n ready wake_gate

.tran 2n 10u

.control
run
let vdd_volts = v(vdd)[0]
let half = vdd_volts / 2
meas tran vddl_rising find v(vddl) when v(xdut.vddl_low)=half fall=1
meas tran vddl_falling find v(vddl) when v(xdut.vddl_low)=half rise=1
let rising_frac = vddl_rising / vdd_volts
let falling_frac = vddl_falling / vdd_volts
echo "rising_frac = $&rising_frac"
echo "falling_frac = $&falling_frac"
.endc
.end
