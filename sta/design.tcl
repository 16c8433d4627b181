# OpenSTA route design

# Every setting comes from the environment, as the Python caller sets it
source [file join [file dirname [info script]] setting.tcl]

# The lines of a setting, without blank ones
proc ixlo_lines {name} {
    set lines {}
    foreach line [split [ixlo_setting $name] "\n"] {
        if {[string trim $line] ne ""} {
            lappend lines [string trim $line]
        }
    }
    return $lines
}

# Read the Liberty, the netlist and the SPEF of the settings, and print each step
proc ixlo_read_design {} {
    set top [ixlo_setting IXLO_STA_TOP]
    read_liberty [ixlo_setting IXLO_STA_LIBERTY]
    puts "ixlo sta liberty read"
    read_verilog [ixlo_setting IXLO_STA_VERILOG]
    if {![link_design $top]} {
        error "ixlo sta: link_design $top failed"
    }
    puts "ixlo sta linked $top"
    read_spef [ixlo_setting IXLO_STA_SPEF]
    puts "ixlo sta spef read"
    return $top
}
