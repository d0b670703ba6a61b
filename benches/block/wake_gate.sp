wake_gate sequence from power-down release and power-down current
* Power-down current is read in nA, so gmin sits well below it. Gear integration is used
* because the trapezoidal method stalls at a clock edge during the short sleep.
.options num_threads=1 gmin=1e-15 method=gear

* SUPPLIES
* The wake gate and everything behind its header draw from vcell alone.
vsupply vdd 0 {vdd}
vcell vddc 0 {vdd}

* POWER-DOWN AND CLOCK THROUGH BUFFERS
* pd is released at 1 us, pulsed high for 150 ns at 2.02 us, and asserted for good at 4 us.
vpd pd_src 0 pwl 0 {vdd} 1u {vdd} 1.0002u 0 2.02u 0 2.0202u {vdd} 2.17u {vdd} 2.1702u 0 4u 0 4.0002u {vdd}
rpd pd_src pd_in 1k
xpd_buffer pd_in 0 0 vdd vdd pd sky130_fd_sc_hd__buf_1
vclk clk_src 0 pulse({vdd} 0 0 200p 200p 31.05n 62.5n)
rclk clk_src clk_src_r 1k
xclk_inverter clk_src_r 0 0 vdd vdd clk_in sky130_fd_sc_hd__clkinv_1

* CELL
xdut pd clk_in vddc 0 vddl clk_out rst_n iso_n ready wake_gate

* LOGIC BEHIND THE HEADER
* 20 pF of decoupling, a clock root that draws about 2 mA peaks, and the two-flop reset synchronizer.
xdecap vddl 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
vload vddl vddl_load 0
xclock_root clk_out 0 0 vddl_load vddl_load clk_tree sky130_fd_sc_hd__buf_16
xclock_load clk_tree 0 sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xsync1 clk_tree vddl rst_n 0 0 vddl vddl sync1 sky130_fd_sc_hd__dfrtp_1
xsync2 clk_tree sync1 rst_n 0 0 vddl vddl logic_rst_n sky130_fd_sc_hd__dfrtp_1

* CLAMP LOAD ON ISO_N
xclamp_load iso_n 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
.ic v(vddl)=0

.tran 100p 7u

.control
save v(pd) v(vddl) v(rst_n) v(iso_n) v(ready) v(clk_out) v(clk_in) v(logic_rst_n) i(vcell) i(vload) v(vddc)
run
let vdd_volts = v(vddc)[0]
let half = vdd_volts / 2

* WAKE SEQUENCE
meas tran t_release when v(pd)=half fall=1
meas tran t_vddl_good when v(vddl)=0.9*vdd_volts rise=1 from=1u
meas tran t_rst_n when v(rst_n)=half rise=1 from=1u
meas tran vddl_at_rst find v(vddl) when v(rst_n)=half rise=1 from=1u
meas tran t_ready when v(ready)=half rise=1 from=1u
meas tran t_iso_n when v(iso_n)=half rise=1 from=1u
meas tran t_clk_first when v(clk_out)=half rise=1 from=1u
meas tran t_logic_reset when v(logic_rst_n)=half rise=1 from=1u
let vddl_good_ns = (t_vddl_good - t_release) * 1e9
let rst_n_ns = (t_rst_n - t_release) * 1e9
let ready_ns = (t_ready - t_release) * 1e9
let clk_out_ns = (t_clk_first - t_release) * 1e9
let iso_n_ns = (t_iso_n - t_release) * 1e9
let logic_reset_ns = (t_logic_reset - t_release) * 1e9
let vddl_at_rst_frac = vddl_at_rst / vdd_volts

* CLOCK PULSES AND VDDL WHILE AWAKE
* Rising edges of clk_out and clk_in are counted from the first clk_out edge, so a runt or a
* split pulse shows as a surplus, and the first pulse is timed on its own.
let window = (time gt (t_clk_first - 1n)) * (time lt 1.99u)
let points = length(time)
let clk_high = (v(clk_out) gt half) * window
let in_high = (v(clk_in) gt half) * window
let clk_rises = (clk_high[1,points-1] - clk_high[0,points-2]) gt 0.5
let in_rises = (in_high[1,points-1] - in_high[0,points-2]) gt 0.5
let clk_pulses = mean(clk_rises) * length(clk_rises)
let clk_in_pulses = mean(in_rises) * length(in_rises)
meas tran t_first_fall when v(clk_out)=half fall=1 from=1u
let first_width_ns = (t_first_fall - t_clk_first) * 1e9
meas tran vddl_avg avg v(vddl) from=2.5u to=3.9u
meas tran vddl_min min v(vddl) from=2.5u to=3.9u
let vddl_drop_mv = (vdd_volts - vddl_avg) * 1e3
let vddl_dip_mv = (vdd_volts - vddl_min) * 1e3
meas tran iawake avg i(vcell) from=2.5u to=3.9u
let awake_ua = -iawake * 1e6
meas tran load_peak max i(vload) from=2.5u to=3.9u
let load_peak_ma = load_peak * 1e3
meas tran inrush min i(vcell) from=1u to=1.3u
let inrush_ma = -inrush * 1e3

* SHORT SLEEP
* vddl stays above the falling threshold, and rst_n must still wait for the rising one.
meas tran rst_n_short_max max v(rst_n) from=2.03u to=2.17u
meas tran clk_out_short_max max v(clk_out) from=2.03u to=2.17u
meas tran t_rerelease when v(pd)=half fall=2
meas tran vddl_short_min min v(vddl) from=2.02u to=2.2u
meas tran t_rst_n_again when v(rst_n)=half rise=1 from=2.17u
meas tran vddl_at_rst_again find v(vddl) when v(rst_n)=half rise=1 from=2.17u
meas tran t_clk_again when v(clk_out)=half rise=1 from=2.17u
meas tran t_clk_again_fall when v(clk_out)=half fall=1 from=t_clk_again
let short_sleep_vddl_frac = vddl_short_min / vdd_volts
let short_rst_n_ns = (t_rst_n_again - t_rerelease) * 1e9
let short_vddl_at_rst_frac = vddl_at_rst_again / vdd_volts
let short_first_width_ns = (t_clk_again_fall - t_clk_again) * 1e9

* POWER-DOWN ENTRY AND CURRENT
meas tran t_sleep when v(pd)=half rise=1 from=3.9u
meas tran t_rst_low when v(rst_n)=half fall=1 from=3.9u
meas tran t_iso_low when v(iso_n)=half fall=1 from=3.9u
let rst_n_fall_ns = (t_rst_low - t_sleep) * 1e9
let iso_n_fall_ns = (t_iso_low - t_sleep) * 1e9
meas tran clk_out_sleep max v(clk_out) from=4.1u to=7u
meas tran vddl_sleep find v(vddl) at=7u
meas tran isleep avg i(vcell) from=6.5u to=7u
let powerdown_na = -isleep * 1e9

echo "vddl_good_ns = $&vddl_good_ns"
echo "rst_n_ns = $&rst_n_ns"
echo "vddl_at_rst_frac = $&vddl_at_rst_frac"
echo "ready_ns = $&ready_ns"
echo "iso_n_ns = $&iso_n_ns"
echo "clk_out_ns = $&clk_out_ns"
echo "logic_reset_ns = $&logic_reset_ns"
echo "clk_pulses = $&clk_pulses"
echo "clk_in_pulses = $&clk_in_pulses"
echo "first_width_ns = $&first_width_ns"
echo "vddl_drop_mv = $&vddl_drop_mv"
echo "vddl_dip_mv = $&vddl_dip_mv"
echo "awake_ua = $&awake_ua"
echo "inrush_ma = $&inrush_ma"
echo "load_peak_ma = $&load_peak_ma"
echo "short_sleep_vddl_frac = $&short_sleep_vddl_frac"
echo "short_rst_n_high_v = $&rst_n_short_max"
echo "short_clk_out_high_v = $&clk_out_short_max"
echo "short_rst_n_ns = $&short_rst_n_ns"
echo "short_vddl_at_rst_frac = $&short_vddl_at_rst_frac"
echo "short_first_width_ns = $&short_first_width_ns"
echo "rst_n_fall_ns = $&rst_n_fall_ns"
echo "iso_n_fall_ns = $&iso_n_fall_ns"
echo "clk_out_sleep_v = $&clk_out_sleep"
echo "vddl_sleep_v = $&vddl_sleep"
echo "powerdown_na = $&powerdown_na"
.endc
.end
