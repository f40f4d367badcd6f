{%- from "bench/meas.j2" import meas_ring -%}
* {{ title }}
* Verilog-A view bench: the behavioural model {{ module }} (compiled by OpenVAF to
* {{ osdi_name }}) in the same sampler-load bench as the transistor-level start-up bench
* (templates/bench/tran.spice.j2): same supply, trim levels, loads and time step.
* The kit library is loaded only for the load buffers (SKY130 devices at {{ cond.lib_section }}).
.lib {{ model_lib }} {{ cond.lib_section }}
.option temp={{ cond.temp }} {{ speed.options }}
{% include "bench/load.spice.j2" %}
vdd vdd 0 {{ cond.vdd }}
* the loads draw from their own source (same voltage), so i(vdd) is the view's own supply current, which
* stands for what the transistor bench's i(vdd) measured{{ " (the block's own pin: there the loads have their own rail too)" if load.supply == "separate" else " (the block AND its loads)" }};
* i(vddl) is the loads' share, printed beside it
vddl vddl 0 {{ cond.vdd }}
vss vss 0 0
{%- for b in range(trim_bits) %}
vtrim{{ b }} trim{{ b }} 0 {{ cond.vdd if (code // 2 ** b) % 2 else 0 }}
{%- endfor %}
* the view: an OSDI device (letter N), its parameters on the .model line
ndut {{ ports|join(' ') }} {{ module }}_{{ cond.corner }}
.model {{ module }}_{{ cond.corner }} {{ module }} corner={{ corner_index }}{% for k, v in params.items() %} {{ k }}={{ v }}{% endfor %}
{%- for i in range(stages) %}
xload{{ i }} ph{{ i }} vddl vss sampler_load
{%- endfor %}
.save {% for i in range(stages) %}v(ph{{ i }}) {% endfor %}i(vdd) i(vddl)
.control
pre_osdi {{ osdi }}
set wr_singlescale
set wr_vecnames
option numdgt=8
{{ speed.tran(tstep, tstop) }}
wrdata out.txt {% for i in range(stages) %}v(ph{{ i }}) {% endfor %}i(vdd) i(vddl)
{{ meas_ring(phase_ports, cond.vdd, tstop_s, "meas.txt", ["vdd"]) }}
quit
.endc
.end
