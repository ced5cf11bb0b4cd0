* extraction with the kit fixed-width models and no w, written for the resistor body check tests
.subckt rescase A B SUB
X0 A N1 SUB sky130_fd_pr__res_xhigh_po_0p35 l=2
X1 N1 B SUB sky130_fd_pr__res_xhigh_po_1p41 l=10
.ends
