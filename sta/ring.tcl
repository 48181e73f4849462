# ----------------------------------------------------------------------------
# ring.tcl : period of a ring opened at its first stage's input
# ----------------------------------------------------------------------------
# sta hands its script no arguments, so the files come in the environment:
#   RING_LIBERTY      libraries read plainly, space-separated
#   RING_LIBERTY_MAX  libraries read with -max (with RING_LIBERTY_MIN)
#   RING_LIBERTY_MIN  libraries read with -min
#   RING_VERILOG, RING_TOP, RING_LAST (the last stage's output pin)
#   RING_SLEW_PS      first input slew; RING_TOLERANCE_PS and RING_COUNT end
#                     the iteration
#   RING_SDF_WRITE    SDF file to write once the slews have settled, or ""
#   RING_SDF_READ     SDF file to time from instead of the libraries, or ""
#   RING_OUT          results, a line per path kind
# The ring has an odd number of stages, so a rising input gives a falling
# output, and the period is the sum of the two path delays.
foreach path $::env(RING_LIBERTY) {
    read_liberty $path
}
foreach path $::env(RING_LIBERTY_MAX) {
    read_liberty -max $path
}
foreach path $::env(RING_LIBERTY_MIN) {
    read_liberty -min $path
}
read_verilog $::env(RING_VERILOG)
link_design $::env(RING_TOP)
# slews and arrivals in ps, so that an arrival keeps six decimals of a ps
set_cmd_units -time ps

# arrival at out of the one path from one edge at in
proc arrival {kind from_edge to_edge} {
    set ends [find_timing_paths -unconstrained -path_delay $kind -${from_edge}_from [get_ports in] -${to_edge}_to [get_ports out]]
    if {[llength $ends] != 1} {
        return "none"
    }
    set points [get_property [lindex $ends 0] points]
    return [get_property [lindex $points end] arrival]
}

set results [open $::env(RING_OUT) w]
set last [get_pins $::env(RING_LAST)]

if {$::env(RING_SDF_READ) ne ""} {
    # every arc must come from the file: the unit calculator gives any arc
    # that the file leaves out a delay of one time unit
    set_delay_calculator unit
    read_sdf $::env(RING_SDF_READ)
    puts $results "sdf rise_start [arrival max rise fall] fall_start [arrival max fall rise]"
    close $results
    puts "ring.tcl done"
    exit
}

set kinds {max}
if {$::env(RING_LIBERTY_MIN) ne ""} {
    lappend kinds min
}
foreach kind $kinds {
    set rise $::env(RING_SLEW_PS)
    set fall $::env(RING_SLEW_PS)
    set settled 0
    for {set step 1} {$step <= $::env(RING_COUNT)} {incr step} {
        set_input_transition -rise -$kind $rise [get_ports in]
        set_input_transition -fall -$kind $fall [get_ports in]
        set out_rise [get_property $last slew_${kind}_rise]
        set out_fall [get_property $last slew_${kind}_fall]
        set moved [expr {max(abs($out_rise - $rise), abs($out_fall - $fall))}]
        set rise $out_rise
        set fall $out_fall
        if {$moved < $::env(RING_TOLERANCE_PS)} {
            set settled 1
            break
        }
    }
    # the path delays with the last slews, which moved by less than the tolerance
    set_input_transition -rise -$kind $rise [get_ports in]
    set_input_transition -fall -$kind $fall [get_ports in]
    puts $results "$kind settled $settled steps $step slew_rise $rise slew_fall $fall rise_start [arrival $kind rise fall] fall_start [arrival $kind fall rise]"
}
if {$::env(RING_SDF_WRITE) ne ""} {
    write_sdf -digits 6 $::env(RING_SDF_WRITE)
}
close $results
puts "ring.tcl done"
