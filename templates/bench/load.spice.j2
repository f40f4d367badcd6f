* the load every phase sees: the input of a sampler clock buffer built from kit devices
* (inverter {{ load.wn }}/{{ load.l }} um n, {{ load.wp }}/{{ load.l }} um p) driving {{ load.cout_ff }} fF of interpolator input
.subckt sampler_load in vdd vss
xln out in vss vss sky130_fd_pr__nfet_01v8 w={{ load.wn }} l={{ load.l }} nf=1
xlp out in vdd vdd sky130_fd_pr__pfet_01v8 w={{ load.wp }} l={{ load.l }} nf=1
cl out vss {{ load.cout_ff }}f
.ends sampler_load
