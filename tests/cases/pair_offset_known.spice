* Pair cells with a known gate offset
* Each pair has two equal devices; a fixed source in one gate lead sets the offset
.subckt pair_p_w10_l4_u4_cross_d2_ntap D1 D2 G1 G2 S B
XM1 D1 GI1 S B sky130_fd_pr__pfet_g5v0d10v5 L=4 W=80
XM2 D2 G2 S B sky130_fd_pr__pfet_g5v0d10v5 L=4 W=80
VOFF G1 GI1 2m
.ends

.subckt pair_n_w10_l4_u2_abba_d2_ptap D1 D2 G1 G2 S B
XM1 D1 G1 S B sky130_fd_pr__nfet_g5v0d10v5 L=4 W=40
XM2 D2 GI2 S B sky130_fd_pr__nfet_g5v0d10v5 L=4 W=40
VOFF G2 GI2 3m
.ends
