* {{ title }}
* period-jitter bench: the ring with a white noise current source at every phase node, each
* sized from the unit stage's .noise output-current density (docs/spec-review.md, jitter)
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
{%- if na %}
* the noise currents: a Gaussian of rms {{ na }} A every {{ nt }} per ring node, linearly interpolated (the
* waveform of trnoise({{ na }} {{ nt }} 0 0)), drawn with seed {{ seed }} by benches/jitter.noise_file and played
* from that file, so this deck gives one waveform (ngspice's own trnoise cannot be seeded)
anoise %id [{% for r in ring_nodes %} 0 {{ r }}{% endfor %} ] noise_src
.model noise_src filesource (file="{{ noise_file }}" amploffset=[{% for r in ring_nodes %}0 {% endfor %}] amplscale=[{% for r in ring_nodes %}1 {% endfor %}]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
{%- endif %}
ikick 0 {{ ring_nodes[0] }} pulse(0 50u 20p 5p 5p 10p 1)
.save {% for i in range(stages) %}v(ph{{ i }}) {% endfor %}{% if not na %}{% for r in ring_nodes %}v({{ r }}) {% endfor %}{% endif %}
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
tran {{ nt }} {{ tstop }} 0 {{ tmax }}
wrdata jitter.txt {% for i in range(stages) %}v(ph{{ i }}) {% endfor %}
{%- if not na %}
* the noiseless control's ring nodes: where each impulse of the impulse-sensitivity runs falls in its node's period (benches/jitter.py)
wrdata ring.txt {% for r in ring_nodes %}v({{ r }}) {% endfor %}
{%- endif %}
* second measurement path: ph0's mean period over the whole periods after the start-up time, by .meas
meas tran m_a0 when v(ph0)={{ cond.vdd / 2 }} rise=1 td={{ settle }}
meas tran m_a1 when v(ph0)={{ cond.vdd / 2 }} rise=2 td={{ settle }}
meas tran m_tl when v(ph0)={{ cond.vdd / 2 }} rise=last
let m_k = floor((m_tl - m_a0) / (m_a1 - m_a0) + 0.5)
let m_t = (m_tl - m_a0) / m_k
print m_k m_t > meas.txt
quit
.endc
.end
