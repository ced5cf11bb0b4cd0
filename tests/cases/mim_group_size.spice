* caparray_w10_l10_r3_c3_Cf4_Cinj1_d1 with a short Cinj unit, a fixed test input
.subckt caparray_w10_l10_r3_c3_Cf4_Cinj1_d1 Cf Cinj BOT
XDUM1 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XDUM2 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XDUM3 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XDUM4 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XDUM5 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XDUM6 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XDUM7 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC1_1 Cf BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XDUM8 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XDUM9 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XDUM10 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC1_2 Cf BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC2_1 Cinj BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=9.5
XC1_3 Cf BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XDUM11 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XDUM12 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XDUM13 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC1_4 Cf BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XDUM14 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XDUM15 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XDUM16 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XDUM17 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XDUM18 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XDUM19 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XDUM20 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10
.ends
