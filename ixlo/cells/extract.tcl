# Driver extraction with Magic
# Reads CELL, OUT and STYLE from the environment and writes OUT/CELL.spice.

set cell $::env(IXLO_CELL)
set out $::env(IXLO_OUT)
set style $::env(IXLO_STYLE)

gds readonly true
gds read $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
load $cell
select top cell
cd $out

# RC extraction in the ngspice style
extract style $style
extract do local
extract all

# Resistance network on every net with a device terminal
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all

ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice format ngspice
ext2spice -o $cell.spice
quit -noprompt
