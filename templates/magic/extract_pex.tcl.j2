# Extraction for simulation of {{ cell }}. The top cell is written as .subckt {{ cell }} with the
# ports in the order of their indices (the schematic's order).
#  C:  every parasitic capacitance (cthresh 0), no resistance.
#  RC: extresist on every net (signal nets, vdd and vss, trim lines, stack nodes): source and drain
#      contacts alike. dervish.signoff.extract.rc_cleanup then replaces ext2spice's second, distributed
#      copy of each net's node capacitance by the net's capacitance to the substrate (see rc_cleanup).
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
extresist tolerance {{ tolerance }}
extresist all
ext2spice extresist on
ext2spice -p ext_pex -o {{ rc_raw }}
quit -noprompt
