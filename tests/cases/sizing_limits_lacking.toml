# Channel specification without its psrr row
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 3.3
temp = 27
res = "high"
cap = "high"

[[corner]]
name = "ff"
process = "ff"
vdd = 3.3
temp = 27
res = "low"
cap = "low"

[[spec]]
name = "enc"
figure = "noise.enc_e"
max = 160
unit = "e- rms"
about = "equivalent noise charge with 2 pF at IN"
at = {temp = [-20, 27, 85]}

[[spec]]
name = "gain"
figure = "charge.gain_uv_per_e"
min = 10
unit = "uV/e-"
about = "conversion gain at OUT for a 1400 e- step"
at = {temp = [-20, 27, 85]}

[[spec]]
name = "peaking"
figure = "charge.peaking_us"
min = 0.7
max = 1.3
unit = "us"
about = "time from the charge step to the peak at OUT"
at = {temp = [-20, 27, 85]}

[[spec]]
name = "avdd_current"
figure = "supply.iavdd_ua"
max = 300
unit = "uA"
about = "quiescent current from AVDD"
at = {temp = [-20, 27, 85]}

[[spec]]
name = "baseline_sigma"
figure = "mc.baseline_v"
max = 0.010
unit = "V"
about = "mismatch sigma of the OUT baseline"
samples = 30
statistic = "sigma"
corners = ["tt", "ss", "ff"]
at = {temp = [-20, 27, 85]}

[[spec]]
name = "gain_sigma"
figure = "mc.gain_uv_per_e"
max = 0.02
unit = "fraction"
about = "mismatch sigma of the gain over its mean"
samples = 30
statistic = "sigma/mean"
corners = ["tt", "ss", "ff"]
at = {temp = [-20, 27, 85]}
stretch = true

[[spec]]
name = "inl"
figure = "linearity.inl_pct"
max = 1.0
unit = "%"
about = "integral nonlinearity up to 20 times the test charge"
at = {temp = [-20, 27, 85]}
stretch = true
