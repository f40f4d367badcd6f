* tests/test_gates.py: the schematic of one inverter (LVS property-error gate)
.subckt inv vdd vss a y
X0 y a vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=0.15
X1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=0.15
.ends
