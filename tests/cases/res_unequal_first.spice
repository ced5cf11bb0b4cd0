* extraction with the larger errors on the narrow body, written for the resistor body check tests
.subckt rescase A B SUB
XR1 A N1 SUB sky130_fd_pr__res_xhigh_po w=0.3479 l=1.986
XR2 N1 B SUB sky130_fd_pr__res_xhigh_po w=1.41282 l=10.03
.ends
