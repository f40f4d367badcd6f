# Magic DRC of {{ cell }} with the kit's full rule deck (drc(full)). Rendered by dervish.signoff.drc.
# `drc list count total` is the count (`drc count total` prints nothing in batch mode).
drc off
load {{ cell }}
select top cell
# what there is to judge: the cell's bounding box and the layers painted in it (a cell without transistor
# paint holds nothing to judge: the Python side fails it, never counts it as zero errors)
puts "DERVISH_DRC_BBOX <[box values]>"
select area
puts "DERVISH_DRC_PAINT <[lindex [what -list] 0]>"
select clear
select top cell
drc style drc(full)
drc on
drc check
drc catchup
# an empty answer is reported as such (the Python side treats it as a failed run, never as zero)
puts "DERVISH_DRC_TOTAL <[drc list count total]>"
foreach {why boxes} [drc listall why] {
    puts "DERVISH_DRC_RULE [llength $boxes] :: $why"
    foreach b [lrange $boxes 0 4] { puts "DERVISH_DRC_AT $b" }
}
quit -noprompt
