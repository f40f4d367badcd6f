# Extraction for simulation of {{ cell }}: every parasitic capacitance (cthresh 0) and, with
# extresist, the wire resistance. The top cell is written as .subckt {{ cell }} with the ports
# in the order of their indices (the schematic's order).
drc off
load {{ cell }}
select top cell
file mkdir ext_pex
extract path ext_pex
extract all
ext2spice subcircuit top on
ext2spice format ngspice
ext2spice cthresh 0
ext2spice -p ext_pex -o {{ c_out }}
ext2sim labels on
ext2sim -p ext_pex
extresist tolerance 10
extresist all
ext2spice extresist on
ext2spice -p ext_pex -o {{ rc_out }}
quit -noprompt
