# =============================================================================
# extract.tcl  --  Magic capacitance extraction of a split spiral cell
# =============================================================================
# Reads OWNPEX_GDS and OWNPEX_CELL from the environment and writes
# OWNPEX_CELL.spice into the current folder.

set gds  $::env(OWNPEX_GDS)
set cell $::env(OWNPEX_CELL)

gds readonly true
gds read $gds
load $cell
select top cell

# capacitance only: the spiral model's series R holds the winding loss
extract path .
extract do capacitance
extract no resistance
extract all

ext2spice lvs
ext2spice cthresh 0
ext2spice -f ngspice -o $cell.spice
quit -noprompt
