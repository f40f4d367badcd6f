{#- One stage of an FRO/MFRO: every path k drives `out` from inputs[k]; trim segments on p.trim.path.
    Shared by the block netlist (ring.spice.j2) and the unit-stage bench, so both draw the same stage. -#}
{% macro stage(p, i, out, inputs, trimb_prefix="trimb", trim_prefix="trim") -%}
{%- for k, n in p.path_fingers.items() %}
xmn{{ i }}_a{{ k }} {{ out }} {{ inputs[k] }} vss vss sky130_fd_pr__nfet_01v8 w={{ fmt(n * p.wn) }} l={{ fmt(p.l) }} nf={{ n }}
xmp{{ i }}_a{{ k }} {{ out }} {{ inputs[k] }} vdd vdd sky130_fd_pr__pfet_01v8 w={{ fmt(n * p.wp) }} l={{ fmt(p.l) }} nf={{ n }}
{%- endfor %}
{%- if p.trim %}
{%- set src = inputs[p.trim.path] %}
{%- for b in range(p.trim.bits) %}
{%- set f = p.trim.segment_fingers[b] %}
xtn{{ i }}_b{{ b }}_in {{ out }} {{ src }} tn{{ i }}_b{{ b }} vss sky130_fd_pr__nfet_01v8 w={{ fmt(f * p.wn) }} l={{ fmt(p.l) }} nf={{ f }}
xtn{{ i }}_b{{ b }}_sw tn{{ i }}_b{{ b }} {{ trim_prefix }}{{ b }} vss vss sky130_fd_pr__nfet_01v8 w={{ fmt(f * p.wn) }} l={{ fmt(p.trim.switch_length(p.l)) }} nf={{ f }}
xtp{{ i }}_b{{ b }}_in {{ out }} {{ src }} tp{{ i }}_b{{ b }} vdd sky130_fd_pr__pfet_01v8 w={{ fmt(f * p.wp) }} l={{ fmt(p.l) }} nf={{ f }}
xtp{{ i }}_b{{ b }}_sw tp{{ i }}_b{{ b }} {{ trimb_prefix }}{{ b }} vdd vdd sky130_fd_pr__pfet_01v8 w={{ fmt(f * p.wp) }} l={{ fmt(p.trim.switch_length(p.l)) }} nf={{ f }}
{%- endfor %}
{%- endif %}
{%- endmacro %}

{% macro trim_inverters(p) -%}
{%- for b in range(p.trim.bits) %}
xbn{{ b }} trimb{{ b }} trim{{ b }} vss vss sky130_fd_pr__nfet_01v8 w={{ fmt(p.wn) }} l={{ fmt(p.l) }} nf=1
xbp{{ b }} trimb{{ b }} trim{{ b }} vdd vdd sky130_fd_pr__pfet_01v8 w={{ fmt(p.wp) }} l={{ fmt(p.l) }} nf=1
{%- endfor %}
{%- endmacro %}

{% macro output_buffers(p) -%}
{%- set wn, wp = p.output_buffer.widths(p) %}
{%- for i in range(p.stages) %}
{%- for inv, a, y, f in p.output_buffer.inverters(p, i) %}
xon{{ i }}_{{ inv }} {{ y }} {{ a }} vss vss sky130_fd_pr__nfet_01v8 w={{ fmt(f * wn) }} l={{ fmt(p.output_buffer.length(p)) }} nf={{ f }}
xop{{ i }}_{{ inv }} {{ y }} {{ a }} vdd vdd sky130_fd_pr__pfet_01v8 w={{ fmt(f * wp) }} l={{ fmt(p.output_buffer.length(p)) }} nf={{ f }}
{%- endfor %}
{%- endfor %}
{%- endmacro %}
