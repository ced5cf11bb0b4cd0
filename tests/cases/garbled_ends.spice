* Subcircuit with no .ends line
.subckt garbled_ends D G S B
X1 D G S B sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5
