yosys -import

set root [file normalize [file join [file dirname [info script]] ..]]
set out_dir [expr {[info exists ::env(LOGIC_DIR)] ? $::env(LOGIC_DIR) : [file join $root build logic]}]
set liberty [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
file mkdir $out_dir

# READ
read_liberty -lib $liberty
read_slang --top tally_fsm [file join $root rtl tally_fsm.sv]

# MAP
synth -top tally_fsm -flatten
dfflibmap -liberty $liberty -dont_use *lpflow*
abc -liberty $liberty -dont_use *lpflow* -dont_use *probe*
setundef -zero
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets -ports -format _
opt_clean -purge

# REPORT
tee -o [file join $out_dir synth_stat.txt] stat -liberty $liberty
check -assert

# WRITE
write_verilog -noattr -noexpr [file join $out_dir tally_fsm.v]
write_json [file join $out_dir tally_fsm.json]
