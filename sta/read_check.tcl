# OpenSTA read check

# The file lists come from the environment, one path a line, as ixlo.sta sets them
proc ixlo_paths {name} {
    set paths {}
    if {[info exists ::env($name)]} {
        foreach path [split $::env($name) "\n"] {
            if {[string trim $path] ne ""} {
                lappend paths $path
            }
        }
    }
    return $paths
}

set liberty_files [ixlo_paths IXLO_STA_LIBERTY]
set verilog_files [ixlo_paths IXLO_STA_VERILOG]
set spef_files [ixlo_paths IXLO_STA_SPEF]
set top [expr {[info exists ::env(IXLO_STA_TOP)] ? $::env(IXLO_STA_TOP) : ""}]

# Refuse an empty or incomplete request
if {[llength $liberty_files] == 0} {
    error "read_check: IXLO_STA_LIBERTY names no Liberty file"
}
if {[llength $spef_files] > 0 && [llength $verilog_files] == 0} {
    error "read_check: SPEF files need a Verilog netlist to annotate"
}
if {[llength $verilog_files] > 0 && $top eq ""} {
    error "read_check: a Verilog netlist needs IXLO_STA_TOP"
}

# Libraries
set count 0
foreach path $liberty_files {
    read_liberty $path
    incr count
    puts "ixlo sta liberty $count of [llength $liberty_files] read"
}

# Netlist
if {[llength $verilog_files] > 0} {
    foreach path $verilog_files {
        read_verilog $path
    }
    if {![link_design $top]} {
        error "read_check: link_design $top failed"
    }
    puts "ixlo sta linked $top"
}

# Parasitics
set count 0
foreach path $spef_files {
    read_spef $path
    incr count
    puts "ixlo sta spef $count of [llength $spef_files] read"
}

puts "ixlo sta read ok"
