* Subcircuit with an ideal voltage source between two devices
.subckt garbled_element A B
X1 A A B B sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5
E1 A 0 B 0 2
.ends
