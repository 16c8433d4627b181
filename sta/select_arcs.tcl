# OpenSTA arrival through mux2i_2 S to Y for each pair of edges

source [file join [file dirname [info script]] setting.tcl]

read_liberty [ixlo_setting IXLO_STA_LIBERTY]
read_verilog [ixlo_setting IXLO_STA_VERILOG]
link_design select
set_input_transition [ixlo_setting IXLO_STA_INPUT_TRANSITION_NS] [all_inputs]
set_load [ixlo_setting IXLO_STA_LOAD_PF] [get_ports y]

# Report the worst path for each edge of S and of Y
foreach from {rise fall} {
    foreach to {rise fall} {
        puts "ixlo case $from $to"
        report_checks -path_delay max -${from}_from [get_ports s] -${to}_to [get_ports y] -digits 6 -unconstrained
    }
}
puts "ixlo select arcs done"
