{#- The second measurement path of every ring bench (issue 16): ngspice's own .meas on the saved
    waveforms, independent of the Python edge code (benches/measure.py), compared with it run by run
    (measure.compare_meas). The window is the last whole periods of ph0: T0 from two rising edges after
    3/4 of the run, then the rising edge about five periods before the last one; every port's rising
    edge after that (lag behind ph0), its falling edge and its next rising edge (duty), and the average
    supply current over the whole periods. A run that does not oscillate leaves the file incomplete. -#}
{% macro meas_ring(ports, vdd, tstop_s, out, supplies) -%}
* second measurement path: ngspice .meas (benches/measure.py compares it with the Python edge code)
meas tran m_a0 when v({{ ports[0] }})={{ vdd / 2 }} rise=1 td={{ "%.6e"|format(0.75 * tstop_s) }}
meas tran m_a1 when v({{ ports[0] }})={{ vdd / 2 }} rise=2 td={{ "%.6e"|format(0.75 * tstop_s) }}
let m_t0 = m_a1 - m_a0
meas tran m_tl when v({{ ports[0] }})={{ vdd / 2 }} rise=last
let m_td = m_tl - 5.5 * m_t0
meas tran m_ta when v({{ ports[0] }})={{ vdd / 2 }} rise=1 td=$&m_td
let m_k = floor((m_tl - m_ta) / m_t0 + 0.5)
let m_t = (m_tl - m_ta) / m_k
let m_tr = m_ta + m_t / 64
{%- for p in ports %}
meas tran m_r{{ loop.index0 }} when v({{ p }})={{ vdd / 2 }} rise=1 td=$&m_tr
meas tran m_f{{ loop.index0 }} when v({{ p }})={{ vdd / 2 }} fall=1 td=$&m_r{{ loop.index0 }}
meas tran m_n{{ loop.index0 }} when v({{ p }})={{ vdd / 2 }} rise=1 td=$&m_f{{ loop.index0 }}
{%- endfor %}
{%- for s in supplies %}
meas tran m_i_{{ s }} avg i({{ s }}) from=$&m_ta to=$&m_tl
{%- endfor %}
print m_k m_t m_ta m_tl {% for p in ports %}m_r{{ loop.index0 }} m_f{{ loop.index0 }} m_n{{ loop.index0 }} {% endfor %}{% for s in supplies %}m_i_{{ s }} {% endfor %}> {{ out }}
{%- endmacro %}
