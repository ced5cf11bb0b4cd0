* Subcircuit with a device line that has no length
.subckt garbled D G S B
X1 D G S B sky130_fd_pr__nfet_g5v0d10v5 W=1
.ends
