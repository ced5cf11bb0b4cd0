* extraction with a body and no l, written for the resistor body check tests
.subckt rescase A B SUB
X0 A N1 SUB sky130_fd_pr__res_xhigh_po w=0.35
X1 N1 B SUB sky130_fd_pr__res_xhigh_po w=1.41 l=10
.ends
