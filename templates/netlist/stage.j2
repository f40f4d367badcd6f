{#- One stage of an FRO/MFRO: every path k drives `out` from inputs[k]; trim segments on p.trim.path.
    Shared by the block netlist (ring.spice.j2) and the unit-stage bench, so both draw the same stage. -#}
{% macro stage(p, i, out, inputs, trimb_prefix="trimb", trim_prefix="trim") -%}
{#- every unit finger is its own instance (nf=1): the kit draws mismatch per instance, and the layout
    (so the extracted netlist) has one device per finger -#}
{%- for k, n in p.path_fingers.items() %}
{%- for f in range(n) %}
xmn{{ i }}_a{{ k }}_{{ f }} {{ out }} {{ inputs[k] }} vss vss sky130_fd_pr__nfet_01v8 w={{ fmt(p.wn) }} l={{ fmt(p.l) }} nf=1
xmp{{ i }}_a{{ k }}_{{ f }} {{ out }} {{ inputs[k] }} vdd vdd sky130_fd_pr__pfet_01v8 w={{ fmt(p.wp) }} l={{ fmt(p.l) }} nf=1
{%- endfor %}
{%- endfor %}
{%- if p.trim %}
{%- set src = inputs[p.trim.path] %}
{%- for b in range(p.trim.bits) %}
{%- for f in range(p.trim.segment_fingers[b]) %}
xtn{{ i }}_b{{ b }}_in_{{ f }} {{ out }} {{ src }} tn{{ i }}_b{{ b }} vss sky130_fd_pr__nfet_01v8 w={{ fmt(p.wn) }} l={{ fmt(p.l) }} nf=1
xtn{{ i }}_b{{ b }}_sw_{{ f }} tn{{ i }}_b{{ b }} {{ trim_prefix }}{{ b }} vss vss sky130_fd_pr__nfet_01v8 w={{ fmt(p.wn) }} l={{ fmt(p.trim.switch_length(p.l)) }} nf=1
xtp{{ i }}_b{{ b }}_in_{{ f }} {{ out }} {{ src }} tp{{ i }}_b{{ b }} vdd sky130_fd_pr__pfet_01v8 w={{ fmt(p.wp) }} l={{ fmt(p.l) }} nf=1
xtp{{ i }}_b{{ b }}_sw_{{ f }} tp{{ i }}_b{{ b }} {{ trimb_prefix }}{{ b }} vdd vdd sky130_fd_pr__pfet_01v8 w={{ fmt(p.wp) }} l={{ fmt(p.trim.switch_length(p.l)) }} nf=1
{%- endfor %}
{%- endfor %}
{%- endif %}
{%- endmacro %}

{% macro trim_inverters(p) -%}
{%- for b in range(p.trim.bits) %}
xbn{{ b }}_0 trimb{{ b }} trim{{ b }} vss vss sky130_fd_pr__nfet_01v8 w={{ fmt(p.wn) }} l={{ fmt(p.l) }} nf=1
xbp{{ b }}_0 trimb{{ b }} trim{{ b }} vdd vdd sky130_fd_pr__pfet_01v8 w={{ fmt(p.wp) }} l={{ fmt(p.l) }} nf=1
{%- endfor %}
{%- endmacro %}

{% macro buffer_inverter(name, y, a, fingers, wn, wp, l) -%}
{#- one inverter of the output buffer, a finger per instance -#}
{%- for f in range(fingers) %}
xon{{ name }}_{{ f }} {{ y }} {{ a }} vss vss sky130_fd_pr__nfet_01v8 w={{ fmt(wn) }} l={{ fmt(l) }} nf=1
xop{{ name }}_{{ f }} {{ y }} {{ a }} vdd vdd sky130_fd_pr__pfet_01v8 w={{ fmt(wp) }} l={{ fmt(l) }} nf=1
{%- endfor %}
{%- endmacro %}

{% macro output_buffers(p) -%}
{%- set wn, wp = p.output_buffer.widths(p) %}
{%- for i in range(p.stages) %}
{%- for inv, a, y, f in p.output_buffer.inverters(p, i) %}
{{- buffer_inverter(i ~ "_" ~ inv, y, a, f, wn, wp, p.output_buffer.length(p)) }}
{%- endfor %}
{%- endfor %}
{%- endmacro %}
