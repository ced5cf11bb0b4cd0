* extraction with the larger errors on the wide body, written for the resistor body check tests
.subckt rescase A B SUB
XR1 A N1 SUB sky130_fd_pr__res_xhigh_po w=0.3507 l=2.006
XR2 N1 B SUB sky130_fd_pr__res_xhigh_po w=1.40154 l=9.93
.ends
