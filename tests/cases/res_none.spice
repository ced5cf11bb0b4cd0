* schematic with no resistor body, written for the resistor body check tests
.subckt rescase A B SUB
XM1 A B SUB SUB sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
.ends
