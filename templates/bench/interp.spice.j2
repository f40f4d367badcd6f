{%- from "bench/meas_interp.j2" import meas_codes -%}
* {{ title }}
* phase-interp bench: {{ cond.label }}; {{ "octal-sampler's schematic at its trim code " ~ trim_code if ring else "octal-sampler's nominal port waveforms replayed (one settled period, a table of the time modulo the period)" }}
* all {{ codes|length }} codes in one circuit: the code steps every {{ dwell_ns }} ns from {{ start_ns }} ns
* ideal sources belong here, in the bench, never in the block
.lib {{ model_lib }} {{ cond.lib_section }}
{%- if ring %}
.include {{ ring_netlist }}
{%- endif %}
.include {{ netlist }}
.option temp={{ cond.temp }} {{ speed.options }}
{% include "bench/load.spice.j2" %}
* supplies: the interpolator's own pin vpi (its supply-current row), the ring's vdd, the sampler buffers' vload
vpi vpi 0 {{ cond.vdd }}
vss vss 0 0
vload vload 0 {{ cond.vdd }}
{%- if ring %}
vdd vdd 0 {{ cond.vdd }}
{%- for b in range(trim_bits) %}
vtrim{{ b }} trim{{ b }} 0 {{ cond.vdd if (trim_code // 2 ** b) % 2 else 0 }}
{%- endfor %}
xosc {{ ring_ports|join(' ') }} {{ ring_subckt }}
{%- if kick %}
* operating-point start with a one-node kick, as octal-sampler's own start-up bench
ikick 0 xosc.r0 pulse(0 50u 20p 5p 5p 10p 1)
{%- endif %}
{%- else %}
{%- for i in range(8) %}
bph{{ i }} ph{{ i }} 0 v = pwl(time - {{ pwl_period }} * floor(time / {{ pwl_period }}), {{ pwl[i] }})
{%- endfor %}
{%- endif %}
* every port keeps its sampler clock buffer load (the samplers are there beside the interpolator)
{%- for i in range(8) %}
xload{{ i }} ph{{ i }} vload vss sampler_load
{%- endfor %}
* the code, bit by bit, as static levels stepping through the codes
{%- for b in range(6) %}
vc{{ b }} c{{ b }} 0 pwl({{ code_pwl[b] }})
{%- endfor %}
xpi vpi vss {% for i in range(8) %}ph{{ i }} {% endfor %}{% for b in range(6) %}c{{ b }} {% endfor %}out {{ subckt }}
* out drives the same sampler clock buffer load as octal-sampler's ports
xloadout out vload vss sampler_load
.save {% for i in range(8) %}v(ph{{ i }}) {% endfor %}v(out) i(vpi)
.control
{%- for o in osdi %}
pre_osdi {{ o }}
{%- endfor %}
set wr_singlescale
set wr_vecnames
option numdgt=10
{%- for s in seeds %}
{%- if mc %}
echo "mc sample {{ s }} ({{ loop.index }} of {{ seeds|length }})"
setseed {{ s }}
mc_source
{%- endif %}
{{ speed.tran(tstep, tstop) }}
wrdata {{ "wave_%s.txt" % s if mc else "wave.txt" }} v(ph0) v(out) i(vpi)
{%- if ring %}
* the ports themselves (the Monte Carlo bench replays one settled period of them)
wrdata ports.txt {% for i in range(8) %}v(ph{{ i }}) {% endfor %}
{%- endif %}
{{ meas_codes(codes, cond.vdd, windows, "meas_%s.txt" % s if mc else "meas.txt") }}
{%- if mc %}
destroy all
{%- endif %}
{%- endfor %}
quit
.endc
.end
