* tests/test_rc_scope.py: the ring of rc-scope-every-net.spice extracted with resistance on the phase nodes only
* (the ring nodes r0..r2 and the ports ph0..ph2), as before issue 36: vdd, vss, trim0 and tn0 carry no resistor.
* 10 nets, 9 devices, 9 capacitors, 7 resistors.
.subckt ring3 vdd vss ph0 ph1 ph2 trim0
X0 r1.t0 r0.t0 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.112 pd=1.08 as=0.112 ps=1.08 w=0.8 l=0.15
X1 r1.t1 r0.t1 vss vss sky130_fd_pr__nfet_01v8 ad=0.098 pd=0.98 as=0.098 ps=0.98 w=0.7 l=0.15
X2 r2.t0 r1.t2 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.112 pd=1.08 as=0.112 ps=1.08 w=0.8 l=0.15
X3 r2.t1 r1.t3 vss vss sky130_fd_pr__nfet_01v8 ad=0.098 pd=0.98 as=0.098 ps=0.98 w=0.7 l=0.15
X4 r0.t2 r2.t2 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.112 pd=1.08 as=0.112 ps=1.08 w=0.8 l=0.15
X5 r0.t3 r2.t3 tn0 vss sky130_fd_pr__nfet_01v8 ad=0.098 pd=0.98 as=0.098 ps=0.98 w=0.7 l=0.15
X6 tn0 trim0 vss vss sky130_fd_pr__nfet_01v8 ad=0.098 pd=0.98 as=0.098 ps=0.98 w=0.7 l=0.5
X7 ph0.t0 r0.t4 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.084 pd=0.88 as=0.321 ps=1.67 w=0.6 l=0.15
X8 ph1 r1 ph2 vss sky130_fd_pr__nfet_01v8 ad=0.084 pd=0.88 as=0.321 ps=1.67 w=0.6 l=0.15
Cp0 r0 vss 30.7f
Cp1 r1 vss 30.5f
Cp2 r2 vss 30.8f
Cp3 ph0 r1 0.0035f
Cp4 ph1 vss 1.2f
Cp5 ph2 vss 1.2f
Cp6 trim0 tn0 0.059f
Cp7 vdd vss 12.1f
Cp8 tn0 vss 0.4f
R0 r0 r0.t0 185.0
R1 r0.t0 r0.t4 60.0
R2 r1 r1.t0 185.0
R3 r2 r2.t0 185.0
R4 ph0 ph0.t0 40.2
R5 ph1 ph1.n2 38.6
R6 ph2.n0 ph2 38.6
.ends
