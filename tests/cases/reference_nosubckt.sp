* Beta multiplier sizes without a subcircuit

.param pair_w=3 pair_l=6 pair_k=4
