# Drawn route extraction with Magic
# Reads GDS, TOP, STYLE and LABELS from the environment and writes TOP.spice in the working folder.

set top $::env(IXLO_TOP)
set flat ${top}_flat
set labels $::env(IXLO_LABELS)

gds readonly true
gds read $::env(IXLO_GDS)
load $top
flatten $flat
load $flat
select top cell

# RC extraction
extract style $::env(IXLO_STYLE)
extract do local
extract all

# Resistance network, with a node at every label
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all

# Drop the equiv lines of the route net. ext2spice would otherwise take every label of the net as the net's own
# name and merge the labelled nodes, which drops each resistor between two labels.
set handle [open $flat.ext r]
set lines [split [string trimright [read $handle] "\n"] "\n"]
close $handle
set merged {}
foreach line $lines {
    if {[regexp {^equiv "([^"]*)" "([^"]*)"} $line -> first second]} {
        if {[regexp $labels $first] || [regexp $labels $second]} {
            lappend merged $first
        }
    }
}
set handle [open $flat.ext w]
foreach line $lines {
    if {[regexp {^equiv "([^"]*)"} $line -> first] && [lsearch -exact $merged $first] >= 0} {
        continue
    }
    puts $handle $line
}
close $handle

ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice format ngspice
ext2spice -o $top.spice
quit -noprompt
