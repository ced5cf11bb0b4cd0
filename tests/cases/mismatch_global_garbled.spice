* Global parameters with a garbled threshold constant
.param
+ sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 = 8.200e-03 ;  5V Nmos VT
+ sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5 = 1.2x0e-02 ;  5V Pmos VT
