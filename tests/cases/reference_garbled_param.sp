* Beta multiplier reference with a garbled size

.param pair_w=3 pair_l=6um pair_k=4

.subckt reference_beta avdd avss pgate ngate
.ends
