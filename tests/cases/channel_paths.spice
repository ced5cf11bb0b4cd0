* Paths of a small channel
.subckt channel_stage a b avdd avss
xsource a g avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
xsink a g avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1
+ l=4 m=2
xload a avss avss sky130_fd_pr__res_xhigh_po w=0.69 l=10
xcap a avss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends

.subckt channel in out avdd avss
xstage in out avdd avss
+ channel_stage
.ends
