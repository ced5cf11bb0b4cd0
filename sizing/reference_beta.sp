* Beta multiplier reference

* Sizes in um
.param pair_w=3 pair_l=6 pair_k=4
.param mirror_w=4 mirror_l=4
.param res_w=1.41 res_l=24
.param pull_w=0.42 pull_l=20
.param sense_w=2 sense_l=1
.param start_w=0.42 start_l=2

.subckt reference_beta avdd avss pgate ngate

* Pair and resistor
* Build the wide device from pair_k units, because the kit's mismatch model ignores m
xm1 ngate ngate avss avss sky130_fd_pr__nfet_g5v0d10v5 w={pair_w} l={pair_l}
xm2a pgate ngate rsource avss sky130_fd_pr__nfet_g5v0d10v5 w={pair_w} l={pair_l}
xm2b pgate ngate rsource avss sky130_fd_pr__nfet_g5v0d10v5 w={pair_w} l={pair_l}
xm2c pgate ngate rsource avss sky130_fd_pr__nfet_g5v0d10v5 w={pair_w} l={pair_l}
xm2d pgate ngate rsource avss sky130_fd_pr__nfet_g5v0d10v5 w={pair_w} l={pair_l}
xr rsource avss avss sky130_fd_pr__res_xhigh_po w={res_w} l={res_l}

* Mirror
xm3 ngate pgate avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w={mirror_w} l={mirror_l}
xm4 pgate pgate avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w={mirror_w} l={mirror_l}

* Start-up
* Pull sense high through four long PMOS in series, which keeps its standing current near 0.4 uA
xpulla pull1 avss avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w={pull_w} l={pull_l}
xpullb pull2 avss pull1 avdd sky130_fd_pr__pfet_g5v0d10v5 w={pull_w} l={pull_l}
xpullc pull3 avss pull2 avdd sky130_fd_pr__pfet_g5v0d10v5 w={pull_w} l={pull_l}
xpulld sense avss pull3 avdd sky130_fd_pr__pfet_g5v0d10v5 w={pull_w} l={pull_l}
xsense sense ngate avss avss sky130_fd_pr__nfet_g5v0d10v5 w={sense_w} l={sense_l}
xstart pgate sense ngate avss sky130_fd_pr__nfet_g5v0d10v5 w={start_w} l={start_l}
.ends
