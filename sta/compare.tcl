# OpenSTA route timing

source [file join [file dirname [info script]] design.tcl]

set calculator [ixlo_setting IXLO_STA_CALCULATOR]
set transition [ixlo_setting IXLO_STA_INPUT_TRANSITION]

# One net a line: net, driver input pin, driver output pin
set nets [ixlo_lines IXLO_STA_NETS]
set top [ixlo_read_design]

# Keep times in ns and capacitances in pF whatever the library's units
set_cmd_units -time ns -capacitance pF

set_input_transition $transition [all_inputs]
set_delay_calculator $calculator
puts "ixlo sta calculator $calculator"

# Time the design before any query, to avoid a segmentation fault of OpenSTA
# 3.1 on get_property after read_spef. The report itself is discarded.
sta::redirect_string_begin
report_checks
sta::redirect_string_end

# Arrival and slew of each edge at a pin
proc ixlo_timing {pin} {
    set values {}
    foreach quantity {arrival_max_rise arrival_max_fall slew_max_rise slew_max_fall} {
        lappend values [get_property $pin $quantity]
    }
    return $values
}

# Read every value from the timing graph first
foreach line $nets {
    lassign $line net input output
    set driver [get_pins -quiet ${net}_drv/$output]
    set far [get_ports -quiet ${net}_far]
    if {$driver eq "" || $far eq ""} {
        error "compare: no driver pin ${net}_drv/$output or far port ${net}_far in $top"
    }
    puts "ixlo value $net driver [ixlo_timing $driver]"
    puts "ixlo value $net far [ixlo_timing [sta::get_port_pin $far]]"
}

# Report each driver arc's calculation beside the values
foreach line $nets {
    lassign $line net input output
    sta::redirect_string_begin
    report_dcalc -from [get_pins ${net}_drv/$input] -to [get_pins ${net}_drv/$output] -digits 6
    set report [sta::redirect_string_end]
    puts "ixlo dcalc begin $net"
    puts -nonewline $report
    puts "ixlo dcalc end $net"
}

puts "ixlo sta compare done"
