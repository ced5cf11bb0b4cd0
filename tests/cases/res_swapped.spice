* exact extraction listing the bodies in the other order, written for the resistor body check tests
.subckt rescase A B SUB
X0 B N1 SUB sky130_fd_pr__res_xhigh_po w=1.41 l=10
X1 N1 A SUB sky130_fd_pr__res_xhigh_po w=0.35 l=2
.ends
