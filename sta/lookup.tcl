# ----------------------------------------------------------------------------
# lookup.tcl : one arc delay by OpenSTA's own table lookup
# ----------------------------------------------------------------------------
set cases [file join [file dirname [file normalize [info script]]] .. tests cases]

# sta hands its script no arguments, so the point comes in the environment
set slew  $::env(PIDRA_SLEW)
set load  $::env(PIDRA_LOAD)

read_liberty [file join $cases interpolation.lib]
read_verilog [file join $cases interpolation.v]
link_design interpolation

# plain table lookup at the set_load total
set_delay_calculator lumped_cap
set_input_transition $slew [get_ports A]
set_load $load [get_ports Y]

report_dcalc -from u1/A -to u1/Y -digits 6
