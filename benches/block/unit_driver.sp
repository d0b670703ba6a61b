unit_driver settling and leakage
* Leakage is read in pA, so gmin and abstol sit well below it.
.options num_threads=1 gmin=1e-15 abstol=1e-15

* SUPPLIES
* The cell under test has its own vdd source so that its current is read alone.
vsupply vdd 0 {vdd}
vcell vddc 0 {vdd}
vreference vref 0 {vref}

* ROW AND COLUMN DECODE AS IN THE TOP LEVEL
* The row supply comes from a bit_driver through a sense source, colb from a nor2.
vdnb dnb_src 0 pwl 0 {vdd} 500n {vdd} 500.1n 0 1100n 0 1100.1n {vdd}
vrow row_src 0 pwl 0 0 520n 0 520.1n {vdd}
vcol col_src 0 pwl 0 0 900n 0 900.1n {vdd} 1000n {vdd} 1000.1n 0
rdnb dnb_src dnb 1k
rrow row_src row 1k
rcol col_src col 1k
xrowsel row dnb 0 0 vdd vdd rowdn sky130_fd_sc_hd__nor2_1
xrowsup rowdn vref vdd 0 rowsup_drv bit_driver
xcolsel col dnb 0 0 vdd vdd colb sky130_fd_sc_hd__nor2_1
vsense rowsup_drv rowsup 0

* CELL AND ONE UNIT OF LOAD
xdut rowsup rowdn colb vddc 0 0 out unit_driver
xunit out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
cwire out 0 1f

.tran 20p 1300n

.control
run

* SETTLING TO 0.29 MV
meas tran t_dnb_fall when v(dnb)=0.9 fall=1 from=450n to=600n
meas tran t_out_fall when v(out)=0.29m fall=1 from=450n to=600n
meas tran t_col_rise when v(col)=0.9 rise=1 from=850n to=950n
meas tran t_out_rise when v(out)=1.49971 rise=1 from=850n to=950n
meas tran t_col_fall when v(col)=0.9 fall=1 from=950n to=1050n
meas tran t_out_fall2 when v(out)=0.29m fall=1 from=950n to=1050n
meas tran t_dnb_rise when v(dnb)=0.9 rise=1 from=1050n to=1200n
meas tran t_out_rise2 when v(out)=1.49971 rise=1 from=1050n to=1200n
let settle_dnb_fall_ns = (t_out_fall - t_dnb_fall) * 1e9
let settle_row_col_rise_ns = (t_out_rise - t_col_rise) * 1e9
let settle_row_col_fall_ns = (t_out_fall2 - t_col_fall) * 1e9
let settle_dnb_rise_ns = (t_out_rise2 - t_dnb_rise) * 1e9

* LEAKAGE IN BOTH OUTPUT STATES
* Current into the cell from vdd and from the row supply, late in each steady state.
meas tran ivdd_high avg i(vcell) from=300n to=480n
meas tran irow_high avg i(vsense) from=300n to=480n
meas tran ivdd_low avg i(vcell) from=700n to=880n
meas tran irow_low avg i(vsense) from=700n to=880n
let leak_high_na = abs(ivdd_high + irow_high) * 1e9
let leak_low_na = abs(ivdd_low + irow_low) * 1e9

echo "settle_dnb_fall_ns = $&settle_dnb_fall_ns"
echo "settle_dnb_rise_ns = $&settle_dnb_rise_ns"
echo "settle_row_col_rise_ns = $&settle_row_col_rise_ns"
echo "settle_row_col_fall_ns = $&settle_row_col_fall_ns"
echo "leak_high_na = $&leak_high_na"
echo "leak_low_na = $&leak_low_na"
.endc
.end
