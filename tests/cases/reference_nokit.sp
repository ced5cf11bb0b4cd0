* Beta multiplier reference on a device of no kit

.param pair_w=3 pair_l=6 pair_k=4

.subckt reference_beta avdd avss pgate ngate
xm1 ngate ngate avss avss nokit_nfet w={pair_w} l={pair_l}
.ends
