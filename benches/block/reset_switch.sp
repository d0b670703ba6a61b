reset_switch off leakage, reset time and charge injection on a 1.36 pF top plate
* Leakage is read in pA, so gmin and abstol sit well below it.
.options num_threads=1 gmin=1e-15 abstol=1e-15

* SUPPLIES
vsupply vdd 0 {vdd}
vreference vref 0 {vref}

* RESET LINES THROUGH THE ISOLATION CLAMPS, which swing to vref
vrst rst_src 0 pwl 0 0 100n 0 100.1n {vdd} 160n {vdd} 160.1n 0
vhold hold_src 0 0
rrst rst_src rst_in 1k
rhold hold_src hold_in 1k
xclamp_rst rst_in vdd 0 0 vref vref rst sky130_fd_sc_hd__and2_1
xclamp_hold hold_in vdd 0 0 vref vref hold sky130_fd_sc_hd__and2_1

* TOP PLATES
* One 25.9 um square MIM is the 1.36 pF of a 512-unit array at typical.
xplate_mid top_mid 0 sky130_fd_pr__cap_mim_m3_1 w=25.9 l=25.9
xplate_high top_high 0 sky130_fd_pr__cap_mim_m3_1 w=25.9 l=25.9
xplate_reset top_reset 0 sky130_fd_pr__cap_mim_m3_1 w=25.9 l=25.9
vsense_mid top_mid drain_mid 0
vsense_high top_high drain_high 0
xoff_mid drain_mid hold 0 reset_switch
xoff_high drain_high hold 0 reset_switch
xon top_reset rst 0 reset_switch
.ic v(top_mid)=0.75 v(top_high)=1.5 v(top_reset)=0.75

.tran 100p 1300n uic

.control
run

* OFF LEAKAGE OVER 1 US
meas tran v_mid_start find v(top_mid) at=200n
meas tran v_mid_end find v(top_mid) at=1200n
meas tran v_high_start find v(top_high) at=200n
meas tran v_high_end find v(top_high) at=1200n
meas tran i_mid avg i(vsense_mid) from=200n to=1200n
meas tran i_high avg i(vsense_high) from=200n to=1200n
let drift_mid_uv = (v_mid_start - v_mid_end) * 1e6
let drift_high_uv = (v_high_start - v_high_end) * 1e6
let leak_mid_pa = i_mid * 1e12
let leak_high_pa = i_high * 1e12

* RESET TO 10 UV AND CHARGE INJECTION
meas tran t_rst_rise when v(rst)=0.75 rise=1
meas tran t_reset when v(top_reset)=10u fall=1
meas tran v_after find v(top_reset) at=300n
let reset_ns = (t_reset - t_rst_rise) * 1e9
let injection_uv = v_after * 1e6

echo "drift_mid_uv = $&drift_mid_uv"
echo "drift_high_uv = $&drift_high_uv"
echo "leak_mid_pa = $&leak_mid_pa"
echo "leak_high_pa = $&leak_high_pa"
echo "reset_ns = $&reset_ns"
echo "injection_uv = $&injection_uv"
.endc
.end
