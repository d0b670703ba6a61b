# OpenSTA power of the synthesized tally_fsm from the activity bench's VCD,
# with the same wire-load estimate that scripts/gate_spice.py puts in the
# transistor netlist: the Liberty's default wire-load lengths at the flow's
# metal1 capacitance.

set liberty [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
set rc [file join $::env(FLOW_HOME) platforms sky130hd setRC.tcl]
set logic $::env(LOGIC_DIR)

read_liberty $liberty
read_verilog [file join $logic tally_fsm.v]
link_design tally_fsm
create_clock -name clk -period 62.5 [get_ports clk]

# WIRE LOAD
proc read_file_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

set library_text [read_file_text $liberty]
if {![regexp {default_wire_load\s*:\s*"([^"]+)"} $library_text -> model]} {
    error "no default_wire_load in $liberty"
}
if {![regexp [format {wire_load\("%s"\)\s*\{([^\}]*)\}} $model] $library_text -> table]} {
    error "no wire_load $model in $liberty"
}
set lengths [dict create]
foreach {all fanout length} [regexp -all -inline {fanout_length\(\s*(\d+)\s*,\s*([0-9.eE+-]+)\s*\)} $table] {
    dict set lengths $fanout $length
}
if {![regexp {slope\s*:\s*([0-9.eE+-]+)} $table -> slope] || [dict size $lengths] == 0} {
    error "wire_load $model has no fanout_length or slope"
}
if {![regexp {set_layer_rc\s+-layer\s+met1\s+-capacitance\s+([0-9.eE+-]+)} [read_file_text $rc] -> per_um]} {
    error "no metal1 capacitance in $rc"
}

proc wire_length {fanout lengths slope} {
    if {$fanout < 1} { return 0.0 }
    if {[dict exists $lengths $fanout]} { return [dict get $lengths $fanout] }
    set last [tcl::mathfunc::max {*}[dict keys $lengths]]
    if {$fanout > $last} { return [expr {[dict get $lengths $last] + $slope * ($fanout - $last)}] }
    error "fanout $fanout falls between the table's points"
}

set wire_total 0.0
foreach net [get_nets *] {
    set sinks 0
    foreach pin [get_pins -quiet -of_objects $net] {
        if {[get_property $pin direction] == "input"} { incr sinks }
    }
    foreach port [get_ports -quiet -of_objects $net] {
        if {[get_property $port direction] == "output"} { incr sinks }
    }
    if {$sinks > 0} {
        set farads [expr {[wire_length $sinks $lengths $slope] * $per_um}]
        set_load $farads $net
        set wire_total [expr {$wire_total + $farads}]
    }
}
puts [format "wire_load_pf = %.4f" $wire_total]

# POWER
read_vcd -scope tally_fsm_activity_tb/dut [file join $logic activity.vcd]
report_power
report_power -instances [get_cells *] > [file join $logic power_instances.rpt]
