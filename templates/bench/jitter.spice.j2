* {{ title }}
* period-jitter bench: the ring with a white trnoise current source at every phase node, each
* sized from the unit stage's .noise output-current density (docs/spec-review.md, jitter)
.lib {{ model_lib }} {{ cond.lib_section }}
.include {{ netlist }}
.option temp={{ cond.temp }}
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
{%- if na %}
inoise{{ i }} 0 {{ ring_nodes[i] }} dc 0 trnoise({{ na }} {{ nt }} 0 0)
{%- endif %}
{%- endfor %}
ikick 0 {{ ring_nodes[0] }} pulse(0 50u 20p 5p 5p 10p 1)
.save {% for i in range(stages) %}v(ph{{ i }}) {% endfor %}
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
setseed {{ seed }}
tran {{ nt }} {{ tstop }} 0 {{ nt }}
wrdata jitter.txt {% for i in range(stages) %}v(ph{{ i }}) {% endfor %}
quit
.endc
.end
