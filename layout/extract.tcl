# Capacitance-only extraction of a drawn cell, parallel devices merged, for simulation.
# Run from build/pex with CELL set; writes CELL.spice there.

set cell $::env(CELL)
crashbackups stop
drc off

# FLAT COPY
gds read ../layout/$cell.gds
load $cell
select top cell
flatten ${cell}_flat
load ${cell}_flat
select top cell

# EXTRACTION
# Unit arrays extract as one device per finger; merging the parallel ones keeps the
# simulated device count near the schematic's.
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge conservative
ext2spice -o ${cell}_magic.spice
quit -noprompt
