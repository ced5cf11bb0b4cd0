* Subcircuit with a wiring capacitor that has no value
.subckt garbled_wiring A B
X1 A A B B sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5
C1 A B
.ends
