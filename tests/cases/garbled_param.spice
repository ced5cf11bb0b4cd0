* Subcircuit with a width that has a stray letter
.subckt garbled_param D G S B
X1 D G S B sky130_fd_pr__nfet_g5v0d10v5 W=1q L=0.5
.ends
