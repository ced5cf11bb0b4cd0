* Threshold-referenced reference

* Sizes in um
.param threshold_w=2 threshold_l=4
.param feedback_w=4 feedback_l=2
.param mirror_w=4 mirror_l=4
.param res_w=0.69 res_l=80
.param pull_w=0.42 pull_l=20
.param sense_w=4 sense_l=1
.param start_w=0.42 start_l=2

.subckt reference_threshold avdd avss pgate ngate

* Threshold device and resistor
* Size the threshold device near its zero-temperature-coefficient bias, so VGS stays flat over temperature
xm1 ndrain ngate avss avss sky130_fd_pr__nfet_g5v0d10v5 w={threshold_w} l={threshold_l}
xr ngate avss avss sky130_fd_pr__res_xhigh_po w={res_w} l={res_l}
xm2 pgate ndrain ngate avss sky130_fd_pr__nfet_g5v0d10v5 w={feedback_w} l={feedback_l}

* Mirror
xm3 ndrain pgate avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w={mirror_w} l={mirror_l}
xm4 pgate pgate avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w={mirror_w} l={mirror_l}

* Start-up
* Inject into ngate and not into AVSS, because a start-up device that sinks pgate alone holds a second state with itself on at -20 C
xpulla pull1 avss avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w={pull_w} l={pull_l}
xpullb pull2 avss pull1 avdd sky130_fd_pr__pfet_g5v0d10v5 w={pull_w} l={pull_l}
xpullc pull3 avss pull2 avdd sky130_fd_pr__pfet_g5v0d10v5 w={pull_w} l={pull_l}
xpulld sense avss pull3 avdd sky130_fd_pr__pfet_g5v0d10v5 w={pull_w} l={pull_l}
xsense sense ngate avss avss sky130_fd_pr__nfet_g5v0d10v5 w={sense_w} l={sense_l}
xstart pgate sense ngate avss sky130_fd_pr__nfet_g5v0d10v5 w={start_w} l={start_l}
.ends
