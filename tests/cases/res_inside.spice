* extraction with both bodies just inside 1 %, written for the resistor body check tests
.subckt rescase A B SUB
XR1 A N1 SUB sky130_fd_pr__res_xhigh_po w=0.35345 l=1.9802
XR2 N1 B SUB sky130_fd_pr__res_xhigh_po w=1.3961 l=10.099
.ends
