# ----------------------------------------------------------------------------
# derate.tcl : derated delays of one cell instance at listed points
# ----------------------------------------------------------------------------
# sta hands its script no arguments, so the files come in the environment
read_liberty $::env(DERATE_LIBERTY)
read_verilog $::env(DERATE_VERILOG)
link_design $::env(DERATE_TOP)
# slews and arrivals in ps, so that an arrival keeps six decimals of a ps
set_cmd_units -time ps
set_delay_calculator lumped_cap
if {$::env(DERATE_FILE) ne ""} {
    source $::env(DERATE_FILE)
}

# arrival at the output of the path from one input edge to one output edge
proc arrival {kind from from_edge to to_edge} {
    set ends [find_timing_paths -unconstrained -path_delay $kind -${from_edge}_from [get_ports $from] -${to_edge}_to [get_ports $to]]
    if {[llength $ends] != 1} {
        return "none"
    }
    set points [get_property [lindex $ends 0] points]
    return [get_property [lindex $points end] arrival]
}

# one point a line: id, input pin and edge, output pin and edge, slew in ps,
# load in pF, then case pins and levels
set queries [open $::env(DERATE_QUERIES) r]
set results [open $::env(DERATE_OUT) w]
set held {}
while {[gets $queries line] >= 0} {
    lassign $line id from from_edge to to_edge slew load cases
    foreach pin $held {
        unset_case_analysis [get_ports $pin]
    }
    set held {}
    foreach {pin level} $cases {
        set_case_analysis $level [get_ports $pin]
        lappend held $pin
    }
    set_input_transition $slew [all_inputs]
    set_load $load [get_ports $to]
    puts $results "$id [arrival max $from $from_edge $to $to_edge] [arrival min $from $from_edge $to $to_edge]"
}
close $results
close $queries
puts "derate.tcl done"
