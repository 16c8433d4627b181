# OpenSTA path delay

# Every setting comes from the environment, as ixlo.bench.paths sets it
source [file join [file dirname [info script]] setting.tcl]

set liberty [ixlo_setting IXLO_STA_LIBERTY]
set verilog [ixlo_setting IXLO_STA_VERILOG]
set spef [ixlo_setting IXLO_STA_SPEF]
set top [ixlo_setting IXLO_STA_TOP]
set input_port [ixlo_setting IXLO_STA_INPUT]
set output_port [ixlo_setting IXLO_STA_OUTPUT]
set input_transition [ixlo_setting IXLO_STA_INPUT_TRANSITION_NS]
set output_load [ixlo_setting IXLO_STA_LOAD_PF]

# Design
read_liberty $liberty
read_verilog $verilog
if {![link_design $top]} {
    error "path_delay: link_design $top failed"
}
read_spef $spef

# Keep command values and reports in ns and pF whatever the library's units
set_cmd_units -time ns -capacitance pF

# Boundary
set_input_transition $input_transition [get_ports $input_port]
set_load $output_load [get_ports $output_port]

# Report one path for each input edge
foreach edge {rise fall} {
    puts "ixlo path $edge from $input_port"
    report_checks -unconstrained -path_delay max -${edge}_from [get_ports $input_port] \
        -to [get_ports $output_port] -format full -fields {slew cap} -digits 6
}

puts "ixlo path done"
