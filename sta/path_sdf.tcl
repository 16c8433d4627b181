# OpenSTA path delay from an SDF

# Every setting comes from the environment, as ixlo.bench.paths sets it
source [file join [file dirname [info script]] setting.tcl]

set liberty [ixlo_setting IXLO_STA_LIBERTY]
set verilog [ixlo_setting IXLO_STA_VERILOG]
set spef [ixlo_setting IXLO_STA_SPEF]
set sdf [ixlo_setting IXLO_STA_SDF]
set top [ixlo_setting IXLO_STA_TOP]
set input_port [ixlo_setting IXLO_STA_INPUT]
set output_port [ixlo_setting IXLO_STA_OUTPUT]
set input_transition [ixlo_setting IXLO_STA_INPUT_TRANSITION_NS]
set output_load [ixlo_setting IXLO_STA_LOAD_PF]
set reports [ixlo_setting IXLO_STA_REPORT]

# Design
read_liberty $liberty
read_verilog $verilog
if {![link_design $top]} {
    error "path_sdf: link_design $top failed"
}
read_spef $spef
read_sdf $sdf
puts "ixlo sdf read"

# Keep command values and reports in ns and pF whatever the library's units
set_cmd_units -time ns -capacitance pF

# Boundary
set_input_transition $input_transition [get_ports $input_port]
set_load $output_load [get_ports $output_port]

# List the arcs with and without SDF values
report_annotated_delay -report_annotated -report_unannotated

# Print one arrival for each input edge and keep the full reports in a file
file delete -force $reports
foreach edge {rise fall} {
    report_checks -unconstrained -path_delay max -${edge}_from [get_ports $input_port] \
        -to [get_ports $output_port] -format full -fields {slew cap input_pins} -digits 6 >> $reports
    set ends [find_timing_paths -unconstrained -path_delay max -${edge}_from [get_ports $input_port] \
        -to [get_ports $output_port]]
    if {[llength $ends] != 1} {
        error "path_sdf: [llength $ends] paths for the input $edge, expected 1"
    }
    set end [lindex $ends 0]
    puts "ixlo sdf $edge from $input_port [sta::format_time [$end data_arrival_time] 6] [$end end_transition]"
}

puts "ixlo sdf done"
