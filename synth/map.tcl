# Yosys mapping onto an Ixlo Liberty

yosys -import

# Inputs come from the environment, as ixlo.synth sets them
proc ixlo_setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "map.tcl: $name is not set"
    }
    return $::env($name)
}

set liberty [ixlo_setting IXLO_LIBERTY]
set design [ixlo_setting IXLO_DESIGN]
set top [ixlo_setting IXLO_TOP]
set cells_map [ixlo_setting IXLO_CELLS_MAP]
set mux_map [ixlo_setting IXLO_MUX_MAP]
set stat_file [ixlo_setting IXLO_STAT]
set netlist [ixlo_setting IXLO_NETLIST]

# Read the cells as black boxes and the design
read_liberty -lib $liberty
read_verilog $design
hierarchy -check -top $top

# Map multiplexers onto mux2i_2, the rest onto NAND and NOT gates, then every gate onto the library
synth -flatten -top $top -noabc
techmap -map $mux_map
abc -g NAND
opt_clean -purge
techmap -map $cells_map
opt -purge

# Check the mapped netlist
hierarchy -check -top $top
check -assert
tee -q -o $stat_file stat -json -liberty $liberty
write_verilog -noattr -noexpr $netlist

puts "ixlo yosys map ok"
