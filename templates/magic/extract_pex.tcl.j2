# Extraction for simulation of {{ cell }}. The top cell is written as .subckt {{ cell }} with the
# ports in the order of their indices (the schematic's order).
#  C:  every parasitic capacitance (cthresh 0), no resistance.
#  RC: extresist on the phase nodes only ({{ rc_nets|join(' ') }}): the nets whose wire and contact
#      resistance is in the signal path; supplies, trim lines and stack nodes stay lumped.
#      dervish.signoff.extract then removes ext2spice's duplicate node capacitance and merges nodes
#      joined by less than the merge threshold (see rc_cleanup).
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
{% for n in rc_nets %}extresist include {{ n }}
{% endfor %}extresist all
ext2spice extresist on
ext2spice -p ext_pex -o {{ rc_raw }}
quit -noprompt
