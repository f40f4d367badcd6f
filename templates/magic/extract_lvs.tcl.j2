# Extraction for LVS of {{ cell }}: devices and connectivity only (ext2spice lvs).
drc off
load {{ cell }}
select top cell
file mkdir ext_lvs
extract path ext_lvs
extract all
ext2spice lvs
ext2spice -p ext_lvs -o {{ out }}
quit -noprompt
