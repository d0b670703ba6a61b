bit_driver settling and leakage on the 128-unit bit
* Leakage is read in pA, so gmin and abstol sit well below it.
.options num_threads=1 gmin=1e-15 abstol=1e-15

* SUPPLIES
vsupply vdd 0 {vdd}
vcell vddc 0 {vdd}
vreference vrefc 0 {vref}

* STIMULUS THROUGH THE ISOLATION CLAMP
vdn dn_src 0 pwl 0 0 500n 0 500.1n {vdd} 1000n {vdd} 1000.1n 0
rdn dn_src dn_in 1k
xclamp dn_in vdd 0 0 vdd vdd dn sky130_fd_sc_hd__and2_1

* CELL AND THE 128-UNIT BIT
* Top plates are tied to ground, the heaviest load the bit can see.
xdut dn vrefc vddc 0 out bit_driver
cwire out 0 20f
xunit0 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit1 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit2 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit3 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit4 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit5 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit6 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit7 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit8 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit9 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit10 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit11 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit12 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit13 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit14 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit15 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit16 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit17 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit18 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit19 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit20 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit21 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit22 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit23 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit24 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit25 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit26 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit27 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit28 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit29 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit30 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit31 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit32 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit33 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit34 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit35 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit36 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit37 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit38 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit39 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit40 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit41 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit42 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit43 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit44 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit45 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit46 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit47 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit48 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit49 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit50 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit51 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit52 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit53 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit54 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit55 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit56 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit57 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit58 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit59 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit60 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit61 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit62 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit63 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit64 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit65 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit66 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit67 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit68 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit69 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit70 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit71 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit72 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit73 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit74 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit75 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit76 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit77 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit78 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit79 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit80 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit81 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit82 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit83 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit84 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit85 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit86 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit87 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit88 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit89 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit90 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit91 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit92 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit93 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit94 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit95 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit96 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit97 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit98 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit99 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit100 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit101 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit102 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit103 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit104 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit105 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit106 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit107 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit108 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit109 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit110 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit111 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit112 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit113 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit114 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit115 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit116 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit117 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit118 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit119 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit120 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit121 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit122 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit123 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit124 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit125 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit126 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit127 out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1

.tran 50p 1500n

.control
run

* SETTLING TO 0.29 MV
meas tran t_dn_rise when v(dn)=0.9 rise=1 from=450n to=600n
meas tran t_out_fall when v(out)=0.29m fall=1 from=450n to=600n
meas tran t_dn_fall when v(dn)=0.9 fall=1 from=950n to=1100n
meas tran t_out_rise when v(out)=1.49971 rise=1 from=950n to=1100n
let settle_fall_ns = (t_out_fall - t_dn_rise) * 1e9
let settle_rise_ns = (t_out_rise - t_dn_fall) * 1e9

* LEAKAGE IN BOTH OUTPUT STATES
meas tran ivdd_high avg i(vcell) from=300n to=480n
meas tran ivref_high avg i(vreference) from=300n to=480n
meas tran ivdd_low avg i(vcell) from=800n to=980n
meas tran ivref_low avg i(vreference) from=800n to=980n
let leak_high_na = -(ivdd_high + ivref_high) * 1e9
let leak_low_na = -(ivdd_low + ivref_low) * 1e9

echo "settle_fall_ns = $&settle_fall_ns"
echo "settle_rise_ns = $&settle_rise_ns"
echo "leak_high_na = $&leak_high_na"
echo "leak_low_na = $&leak_low_na"
.endc
.end
