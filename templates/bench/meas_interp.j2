{#- The second measurement path of the phase-interp bench: ngspice .meas on the saved waveforms,
    independent of the Python edge code (benches/interp.py compares them code by code). In each code's
    window (after its settling time): ph0's first rising edge and the next one (the period), out's first
    rising edge after ph0's, ph0's first falling edge after that and out's first falling edge after it,
    out's next rising edge (duty); the interpolator's own supply current averaged over the window. -#}
{% macro meas_codes(codes, vdd, windows, out) -%}
* second measurement path: ngspice .meas per code window (benches/interp.py compares it with the Python edge code)
{%- for c in codes %}
{%- set w0, w1 = windows[loop.index0] %}
meas tran m_a{{ c }} when v(ph0)={{ vdd / 2 }} rise=1 td={{ "%.6e"|format(w0) }}
meas tran m_b{{ c }} when v(ph0)={{ vdd / 2 }} rise=2 td={{ "%.6e"|format(w0) }}
meas tran m_r{{ c }} when v(out)={{ vdd / 2 }} rise=1 td=$&m_a{{ c }}
meas tran m_fa{{ c }} when v(ph0)={{ vdd / 2 }} fall=1 td=$&m_a{{ c }}
meas tran m_f{{ c }} when v(out)={{ vdd / 2 }} fall=1 td=$&m_fa{{ c }}
meas tran m_fr{{ c }} when v(out)={{ vdd / 2 }} fall=1 td=$&m_r{{ c }}
meas tran m_n{{ c }} when v(out)={{ vdd / 2 }} rise=1 td=$&m_fr{{ c }}
meas tran m_i{{ c }} avg i(vpi) from={{ "%.6e"|format(w0) }} to={{ "%.6e"|format(w1) }}
print m_a{{ c }} m_b{{ c }} m_r{{ c }} m_fa{{ c }} m_f{{ c }} m_fr{{ c }} m_n{{ c }} m_i{{ c }} {{ ">" if loop.first else ">>" }} {{ out }}
{%- endfor %}
{%- endmacro %}
