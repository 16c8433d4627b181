# OpenSTA script settings

# Read one setting from the environment; the error names the script that asked
proc ixlo_setting {name} {
    if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
        error "[file rootname [file tail [info script]]]: $name is not set"
    }
    return [string trim $::env($name)]
}
