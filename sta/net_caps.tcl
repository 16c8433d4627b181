# OpenSTA net capacitances

source [file join [file dirname [info script]] design.tcl]

set nets [ixlo_lines IXLO_STA_NETS]
set top [ixlo_read_design]

# Keep capacitances in pF whatever the library's units
set_cmd_units -capacitance pF

# Time the design before any query, to avoid a segmentation fault of OpenSTA
# 3.1 on some queries after read_spef. The report itself is discarded.
sta::redirect_string_begin
report_checks
sta::redirect_string_end

# Report each net's pin, wire and total capacitance
foreach net $nets {
    if {[get_nets -quiet $net] eq ""} {
        error "net_caps: no net $net in $top"
    }
    sta::redirect_string_begin
    report_net -digits 9 $net
    set report [sta::redirect_string_end]

    # Refuse a report of another net, such as the one a port name aliases
    if {![regexp {^Net (\S+)\n} $report -> reported] || $reported ne $net} {
        error "net_caps: report_net $net does not report net $net:\n$report"
    }
    foreach quantity {Pin Wire Total} {
        if {![regexp -line "^ $quantity capacitance: (\\S+)\\s*\$" $report -> value($quantity)]
            || ![string is double -strict $value($quantity)]} {
            error "net_caps: report_net $net gives no single $quantity capacitance:\n$report"
        }
    }
    puts "ixlo net $net pin_pf $value(Pin) wire_pf $value(Wire) total_pf $value(Total)"
}

puts "ixlo sta net caps done"
