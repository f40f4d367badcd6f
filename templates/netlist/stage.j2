{#- One stage of an FRO/MFRO: every path k drives `out` from inputs[k]; trim segments on p.trim.path.
    Shared by the block netlist (ring.spice.j2) and the unit-stage bench, so both draw the same stage.
    `separate`: every finger its own nf=1 instance (name_<f>) instead of one nf=n instance. The kit draws
    mismatch per instance and scales it with the instance's total width, while the layout (so the
    extracted netlist) has a device per finger: the Monte Carlo bench uses the separate form so that
    the schematic draws mismatch finger by finger as the extracted netlist does; nominal simulations
    and LVS use the merged form, which is electrically the same (tests/test_generators.py) at half the
    device count. -#}
{% macro mos(name, d, g, s, b, model, w, l, n, separate) -%}
{%- if separate %}
{%- for f in range(n) %}
{{ name }}_{{ f }} {{ d }} {{ g }} {{ s }} {{ b }} {{ model }} w={{ fmt(w) }} l={{ fmt(l) }} nf=1
{%- endfor %}
{%- else %}
{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} {{ model }} w={{ fmt(n * w) }} l={{ fmt(l) }} nf={{ n }}
{%- endif %}
{%- endmacro %}

{% macro stage(p, i, out, inputs, trimb_prefix="trimb", trim_prefix="trim", separate=False) -%}
{%- set N, P = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8" %}
{%- for k, n in p.path_fingers.items() %}
{{- mos("xmn" ~ i ~ "_a" ~ k, out, inputs[k], "vss", "vss", N, p.wn, p.l, n, separate) }}
{{- mos("xmp" ~ i ~ "_a" ~ k, out, inputs[k], "vdd", "vdd", P, p.wp, p.l, n, separate) }}
{%- endfor %}
{%- if p.trim %}
{%- set src = inputs[p.trim.path] %}
{%- set ls = p.trim.switch_length(p.l) %}
{%- for b in range(p.trim.bits) %}
{%- set f = p.trim.segment_fingers[b] %}
{%- set tn, tp = "tn" ~ i ~ "_b" ~ b, "tp" ~ i ~ "_b" ~ b %}
{{- mos("x" ~ tn ~ "_in", out, src, tn, "vss", N, p.wn, p.l, f, separate) }}
{{- mos("x" ~ tn ~ "_sw", tn, trim_prefix ~ b, "vss", "vss", N, p.wn, ls, f, separate) }}
{{- mos("x" ~ tp ~ "_in", out, src, tp, "vdd", P, p.wp, p.l, f, separate) }}
{{- mos("x" ~ tp ~ "_sw", tp, trimb_prefix ~ b, "vdd", "vdd", P, p.wp, ls, f, separate) }}
{%- endfor %}
{%- endif %}
{%- endmacro %}

{% macro trim_inverters(p, separate=False) -%}
{%- for b in range(p.trim.bits) %}
{{- mos("xbn" ~ b, "trimb" ~ b, "trim" ~ b, "vss", "vss", "sky130_fd_pr__nfet_01v8", p.wn, p.l, 1, separate) }}
{{- mos("xbp" ~ b, "trimb" ~ b, "trim" ~ b, "vdd", "vdd", "sky130_fd_pr__pfet_01v8", p.wp, p.l, 1, separate) }}
{%- endfor %}
{%- endmacro %}

{% macro output_buffers(p, separate=False) -%}
{%- set wn, wp = p.output_buffer.widths(p) %}
{%- for i in range(p.stages) %}
{%- for inv, a, y, f in p.output_buffer.inverters(p, i) %}
{{- mos("xon" ~ i ~ "_" ~ inv, y, a, "vss", "vss", "sky130_fd_pr__nfet_01v8", wn, p.output_buffer.length(p), f, separate) }}
{{- mos("xop" ~ i ~ "_" ~ inv, y, a, "vdd", "vdd", "sky130_fd_pr__pfet_01v8", wp, p.output_buffer.length(p), f, separate) }}
{%- endfor %}
{%- endfor %}
{%- endmacro %}
