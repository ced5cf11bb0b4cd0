* Global parameters of a kit without the 5 V devices
.param
+ sw_mm_vth0_nokit__nfet = 8.200e-03 ;  made-up device
+ sw_mm_vth0_nokit__pfet = 1.200e-02 ;  made-up device
