{%- from "bench/meas.j2" import meas_ring -%}
* {{ title }}
* Monte Carlo with mismatch ({{ cond.lib_section }}): one ngspice session; each sample is
* `setseed N` + `mc_source` (re-draws the mismatch) + the transient, so sample N is the same
* whatever else runs in the session
.lib {{ model_lib }} {{ cond.lib_section }}
.include {{ netlist }}
.option temp={{ cond.temp }} {{ speed.options }}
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
* operating-point start with a one-node kick, as the start-up bench
ikick 0 {{ ring_nodes[0] }} pulse(0 50u 20p 5p 5p 10p 1)
.save {% for i in range(stages) %}v(ph{{ i }}) {% endfor %}i(vdd){{ " i(vload)" if load_rail != "vdd" else "" }}
.control
set wr_singlescale
set wr_vecnames
option numdgt=8
{%- for s in seeds %}
echo "mc sample {{ s }} ({{ loop.index }} of {{ seeds|length }})"
setseed {{ s }}
mc_source
{{ speed.tran(tstep, tstop) }}
wrdata mc_{{ s }}.txt {% for i in range(stages) %}v(ph{{ i }}) {% endfor %}i(vdd){{ " i(vload)" if load_rail != "vdd" else "" }}
{{ meas_ring(phase_ports, cond.vdd, tstop_s, "meas_%d.txt" % s, ["vdd"] + (["vload"] if load_rail != "vdd" else [])) }}
destroy all
{%- endfor %}
quit
.endc
.end
