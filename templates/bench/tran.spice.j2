{%- from "bench/meas.j2" import meas_ring -%}
* {{ title }}
* start-up bench: {{ cond.label }}, start = {{ start.label }}
* ideal sources belong here, in the bench, never in the block
.lib {{ model_lib }} {{ cond.lib_section }}
.include {{ netlist }}
.option temp={{ cond.temp }} {{ speed.options }} {{ options }}
{% include "bench/load.spice.j2" %}
vdd vdd 0 {{ cond.vdd }}
vss vss 0 0
{%- if load_rail != "vdd" %}
* the sampler buffers are the next block: their own rail, so i(vdd) is this block's current alone
vload {{ load_rail }} 0 {{ cond.vdd }}
{%- endif %}
{%- for b in range(trim_bits) %}
vtrim{{ b }} trim{{ b }} 0 {{ cond.vdd if (code // 2 ** b) % 2 else 0 }}
{%- endfor %}
xdut {{ ports|join(' ') }} {{ subckt }}
{%- for i in range(stages) %}
xload{{ i }} ph{{ i }} {{ load_rail }} vss sampler_load
{%- endfor %}
{%- if start.kick %}
* a small charge kick into ph0 excites every spatial mode equally (an impulse at one node)
ikick 0 {{ ring_nodes[0] }} pulse(0 {{ start.kick }} {{ start.kick_t }} 5p 5p 10p 1)
{%- endif %}
{%- if start.ic %}
.ic {% for i in range(stages) %}v({{ ring_nodes[i] }})={{ "%.4f"|format(start.ic[i]) }} {% endfor %}
{%- endif %}
.save {% for i in range(stages) %}v(ph{{ i }}) {% endfor %}i(vdd){{ " i(vload)" if load_rail != "vdd" else "" }}{{ ring_saves }}
.control
set wr_singlescale
set wr_vecnames
option numdgt=8
{{ speed.tran(tstep, tstop) }}{{ " uic" if start.uic else "" }}
wrdata out.txt {% for i in range(stages) %}v(ph{{ i }}) {% endfor %}i(vdd){{ " i(vload)" if load_rail != "vdd" else "" }}{{ ring_saves }}
{{ meas_ring(phase_ports, cond.vdd, tstop_s, "meas.txt", ["vdd"] + (["vload"] if load_rail != "vdd" else [])) }}
quit
.endc
.end
