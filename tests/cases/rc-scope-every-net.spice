* tests/test_rc_scope.py: a hand-written RC netlist in the form ext2spice + extract.rc_cleanup write (issue 47).
* A three-stage ring (ring nodes r0..r2 behind output inverters ph0..ph2, one trim stack node tn0) with at least one
* resistor on every net, the supplies and the trim line included: 10 nets, 9 devices, 9 capacitors, 21 resistors.
.subckt ring3 vdd vss ph0 ph1 ph2 trim0
X0 r1.t0 r0.t0 vdd.t0 vdd.t1 sky130_fd_pr__pfet_01v8 ad=0.112 pd=1.08 as=0.112 ps=1.08 w=0.8 l=0.15
X1 r1.t1 r0.t1 vss.t0 vss.t1 sky130_fd_pr__nfet_01v8 ad=0.098 pd=0.98 as=0.098 ps=0.98 w=0.7 l=0.15
X2 r2.t0 r1.t2 vdd.t2 vdd.t3 sky130_fd_pr__pfet_01v8 ad=0.112 pd=1.08 as=0.112 ps=1.08 w=0.8 l=0.15
X3 r2.t1 r1.t3 vss.t2 vss.t3 sky130_fd_pr__nfet_01v8 ad=0.098 pd=0.98 as=0.098 ps=0.98 w=0.7 l=0.15
X4 r0.t2 r2.t2 vdd.t4 vdd.t5 sky130_fd_pr__pfet_01v8 ad=0.112 pd=1.08 as=0.112 ps=1.08 w=0.8 l=0.15
X5 r0.t3 r2.t3 tn0.t0 vss.t4 sky130_fd_pr__nfet_01v8 ad=0.098 pd=0.98 as=0.098 ps=0.98 w=0.7 l=0.15
X6 tn0.t1 trim0.t0 vss.t5 vss.t6 sky130_fd_pr__nfet_01v8 ad=0.098 pd=0.98 as=0.098 ps=0.98 w=0.7 l=0.5
X7 ph0.t0 r0.t4 vdd.t6 vdd.t7 sky130_fd_pr__pfet_01v8 ad=0.084 pd=0.88
+ as=0.321 ps=1.67 w=0.6 l=0.15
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
R0 vdd vdd.t0 12.5
R1 vdd.t0 vdd.t1 3.1
R2 vdd.n1 vdd.t2 4.0
R3 vdd vdd.n1 8.8
R4 vdd.n1 vdd.t3 2.2
R5 vdd.t4 vdd.t5 1.7
R6 vdd.n1 vdd.t4 6.0
R7 vdd.t6 vdd.t7 1.1
R8 vdd vdd.t6 9.9
R9 vss vss.t0 11.0
R10 vss.t0 vss.t1 2.5
R11 vss.t2 vss.3 3.5
R12 vss vss.3 7.0
R13 r0 r0.t0 185.0
R14 r1 r1.t0 185.0
R15 r2 r2.t0 185.0
R16 ph0 ph0.t0 40.2
R17 ph1 ph1.n2 38.6
R18 ph2.n0 ph2 38.6
R19 trim0 trim0.t0 540.1
R20 tn0.t0 tn0.t1 75.7
.ends
