{%- from "netlist/stage.j2" import stage, trim_inverters -%}
* {{ p.name }} unit stage: {{ cond.label }}, trim code {{ code }}
* node `out` is driven by one stage (all its inputs on `in`) and loaded as a phase node is in the
* ring: the fan-out (one stage replica whose inputs are all `out`, its output held at VM) and the
* sampler load. DC: gain at the switching point. AC: gm and node capacitance for fT = gm / (2 pi C).
{%- if mode == "paths" %}
* PATHS: every path's forward and reverse transadmittance and the node admittance, F_AC .. F_HI.
{%- endif %}
.lib {{ model_lib }} {{ cond.lib_section }}
.option temp={{ cond.temp }}
{% include "bench/load.spice.j2" %}
vdd vdd 0 {{ cond.vdd }}
vss vss 0 0
{%- if p.trim %}
{%- for b in range(p.trim.bits) %}
vtrim{{ b }} trim{{ b }} 0 {{ cond.vdd if (code // 2 ** b) % 2 else 0 }}
{%- endfor %}
{{ trim_inverters(p) }}
{%- endif %}
* driving stage
{%- set inputs = {} %}{% for k in range(1, p.stages) %}{% set _ = inputs.update({k: ("in%d" % k) if mode == "paths" else "in"}) %}{% endfor %}
{{- stage(p, 0, "out", inputs) }}
{%- if mode == "paths" %}
* VM finder: a replica of the stage with its inputs on its own output settles at the switching point;
* evm copies that level (no AC: nothing drives the replica) as the bias of every held node below
{%- set vmin = {} %}{% for k in range(1, p.stages) %}{% set _ = vmin.update({k: "vmf"}) %}{% endfor %}
{{- stage(p, "vm", "vmf", vmin) }}
evm vmr 0 vmf 0 1
* fan-out, split by path: replica f<j> has only path j's gates on `out` (its other inputs at VM on
* vmr), so `out` carries one stage's gate load in all, and AC on fo<j> gives path j's reverse coupling
{%- for j in paths %}
{%- set fo = {} %}{% for k in range(1, p.stages) %}{% set _ = fo.update({k: "out" if k == j else "vmr"}) %}{% endfor %}
{{- stage(p, "f%d" % j, "fo%d" % j, fo) }}
vfo{{ j }} fo{{ j }} vmr dc 0 ac 0
{%- endfor %}
{%- else %}
* fan-out replica
{%- set fo = {} %}{% for k in range(1, p.stages) %}{% set _ = fo.update({k: "out"}) %}{% endfor %}
{{- stage(p, 1, "fo", fo) }}
vfo fo 0 {{ vm }}
{%- endif %}
{%- if p.output_buffer %}
{%- set bwn, bwp = p.output_buffer.widths(p) %}
{%- set bl = p.output_buffer.length(p) %}
{%- if p.output_buffer.stages == 1 %}
* the ring node drives one output-buffer inverter (of the antiphase port), which drives the sampler load
xon_1 bo out vss vss sky130_fd_pr__nfet_01v8 w={{ fmt(p.output_buffer.inv1 * bwn) }} l={{ fmt(bl) }} nf={{ p.output_buffer.inv1 }}
xop_1 bo out vdd vdd sky130_fd_pr__pfet_01v8 w={{ fmt(p.output_buffer.inv1 * bwp) }} l={{ fmt(bl) }} nf={{ p.output_buffer.inv1 }}
{%- else %}
* the ring node drives the output buffer (inv1 -> inv2), and inv2 the sampler load
xon_1 bm out vss vss sky130_fd_pr__nfet_01v8 w={{ fmt(p.output_buffer.inv1 * bwn) }} l={{ fmt(bl) }} nf={{ p.output_buffer.inv1 }}
xop_1 bm out vdd vdd sky130_fd_pr__pfet_01v8 w={{ fmt(p.output_buffer.inv1 * bwp) }} l={{ fmt(bl) }} nf={{ p.output_buffer.inv1 }}
xon_2 bo bm vss vss sky130_fd_pr__nfet_01v8 w={{ fmt(p.output_buffer.inv2 * bwn) }} l={{ fmt(bl) }} nf={{ p.output_buffer.inv2 }}
xop_2 bo bm vdd vdd sky130_fd_pr__pfet_01v8 w={{ fmt(p.output_buffer.inv2 * bwp) }} l={{ fmt(bl) }} nf={{ p.output_buffer.inv2 }}
{%- endif %}
xload bo vdd vss sampler_load
{%- else %}
xload out vdd vss sampler_load
{%- endif %}
{%- if mode == "paths" %}
* path strengths: every path k has its own input in<k> (all at VM); the output is held at VM, so
* i(vhold) per volt on one input is that path's transconductance in the stage's own loading
{%- for k in paths %}
vin{{ k }} in{{ k }} vmr dc 0 ac 0
{%- endfor %}
vhold out vmr dc 0 ac 1
{%- else %}
vin in 0 dc {{ vm }} ac 0
{%- endif %}
{%- if mode == "ac" %}
vhold out 0 dc {{ vm }} ac 1
{%- endif %}
{%- if mode == "noise_source" %}
* the ring's per-node noise current: a Gaussian of rms {{ na }} A every {{ nt }}, linearly interpolated, drawn
* with seed {{ seed }} by benches/jitter.noise_file (the jitter bench's source)
anoise %id [ 0 out ] noise_src
.model noise_src filesource (file="{{ noise_file }}" amploffset=[0] amplscale=[1] timeoffset=0 timescale=1
+ timerelative=false amplstep=false)
{%- endif %}
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
{%- if mode == "dc" %}
dc vin 0 {{ cond.vdd }} 1m
wrdata dc.txt v(out)
* second measurement path (benches/unitstage.py compares it with the Python transfer-curve code)
meas dc m_vm when v(out)=v(in)
let m_dvout = deriv(v(out))
meas dc m_slope find m_dvout at=$&m_vm
print m_vm m_slope > meas_dc.txt
{%- elif mode == "noise" %}
noise v(out) vin dec 20 1meg 100g
setplot noise1
wrdata noise.txt onoise_spectrum
{%- elif mode == "noise_source" %}
tran {{ nt }} {{ tstop }} 0 {{ nt }}
wrdata source.txt v(out)
{%- elif mode == "paths" %}
op
print v(vmf) > vm.txt
ac dec {{ ppd }} {{ f_ac }} {{ f_hi }}
let yre = real(i(vhold))
let yim = imag(i(vhold))
wrdata node.txt yre yim
alter @vhold[acmag] = 0
{%- for k in paths %}
alter @vin{{ k }}[acmag] = 1
ac dec {{ ppd }} {{ f_ac }} {{ f_hi }}
let yre = real(i(vhold))
let yim = imag(i(vhold))
wrdata path{{ k }}.txt yre yim
alter @vin{{ k }}[acmag] = 0
{%- endfor %}
{%- for k in paths %}
alter @vfo{{ k }}[acmag] = 1
ac dec {{ ppd }} {{ f_ac }} {{ f_hi }}
let yre = real(i(vhold))
let yim = imag(i(vhold))
wrdata rev{{ k }}.txt yre yim
alter @vfo{{ k }}[acmag] = 0
{%- endfor %}
{%- else %}
ac lin 1 {{ f_ac }} {{ f_ac }}
let yc = i(vhold)
print real(yc) imag(yc) > ac_c.txt
alter @vhold[acmag] = 0
alter @vin[acmag] = 1
ac lin 1 {{ f_ac }} {{ f_ac }}
let ygm = i(vhold)
print real(ygm) imag(ygm) > ac_gm.txt
{%- endif %}
quit
.endc
.end
