# LEF view of {{ cell }}: written by dervish.views.lef from the generated layout {{ mag }}.
# Pin directions and uses are set here as Magic port properties, then `lef write` emits them.
drc off
snap internal
load {{ mag }}
select top cell
box 0 0 0 0
proc setport {name cls use} {
    select clear
    if {[catch {findlabel $name}]} { puts "VIEWS-ERROR no label $name"; return }
    port class $cls
    port use $use
    puts "VIEWS-PORT $name [port index] [port class] [port use]"
}
{% for p in pins %}setport {{ p.name }} {{ p.cls }} {{ p.use }}
{% endfor %}
# -hide: one obstruction over the whole cell per routing layer, pins cut out (a hard macro)
lef write {{ lef }} -hide
quit -noprompt
