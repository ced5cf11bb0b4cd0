* extraction with the wide body 1.01 % wide, written for the resistor body check tests
.subckt rescase A B SUB
XR1 A N1 SUB sky130_fd_pr__res_xhigh_po w=0.35 l=2
XR2 N1 B SUB sky130_fd_pr__res_xhigh_po w=1.42425 l=10
.ends
