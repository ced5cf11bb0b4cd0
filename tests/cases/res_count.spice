* extraction with one body only, written for the resistor body check tests
.subckt rescase A B SUB
X0 A B SUB sky130_fd_pr__res_xhigh_po w=1.41 l=10
.ends
