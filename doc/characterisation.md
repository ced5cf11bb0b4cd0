# Device characterisation

The hand sizing of the channel reads its device, passive, mismatch, reference and feedback figures from tables under `sizing/data/`. Each table is written by an ngspice script under `sizing/`, and its header names that script. The scripts use the kit's continuous models at the nine corner points of the specification: tt with nominal R and C, ss with high R and C, and ff with low R and C, each at -20, 27 and 85 C.

Run `make -j2 characterise` to write every table again. It runs the scripts as separate targets, each with one ngspice thread and one run folder per deck under `build/sizing/`. The first five took 170 s on two cores (`doc/runs.md`), and the filter and extraction scripts add a few seconds. CI doesn't run it. Instead, the unit tests run one point of each script and compare the result with the committed table: the tt 27 C decks of the pfet, the passives, both references, the feedback device and the filter sections, the pfet mismatch deck of 8 um2 with its seed, and the extraction of one MiM array.

| Script | Tables | What it sweeps |
|---|---|---|
| `sizing/devices.tcl` | `pfet_g5v0d10v5.txt`, `nfet_g5v0d10v5.txt` | L 0.5, 1, 2 and 4 um, one finger of W 1, 10 and 100 um, eight current densities from 3 nA to 10 uA per square, nine corner points |
| `sizing/passives.tcl` | `mim.txt`, `xhigh_po.txt`, `passive_corners.txt` | four MiM sizes, five resistor widths at three lengths, nine corner points |
| `sizing/mismatch.tcl` | `mismatch.txt`, `pelgrom.txt` | 200 fixed-seed pairs at each of six gate areas per device, tt 27 C |
| `sizing/reference.tcl` | `reference.txt` | two self-biased references with start-up, nine corner points |
| `sizing/feedback.tcl` | `feedback.txt` | the subthreshold feedback PMOS with a fixed gate and with a replica-biased gate, nine corner points |
| `sizing/filter.tcl` | `filter.txt` | the filter section at 3.3 and 1.5 V and two replica currents, nine corner points |
| `sizing/extraction.tcl` | `mim_groups.txt`, `mim_extracted.txt` | every MiM group of the swept arrays, written and extracted, tt 27 C |

Every figure below comes from the tables that `make -j2 characterise` wrote at commit 0760c73, the run listed in `doc/runs.md`, which gave every committed table again byte for byte. Where a figure comes from a unit test, the test is named.

## Transistors

Each table row holds one finger at |VDS| = 1.0 V with the source on the body. A servo on the gate forces the drain current, and a second deck with the gates fixed at the servo's voltages runs `.noise` with every drain on one held node, so each device's noise generators are read on their own. The white density is the sum of every generator but the 1/f one at 1 Hz, referred to the gate by gm. The 1/f part is fitted to k/f^slope from 1 Hz to 1 MHz, and its coefficient is the gate-referred density at 1 Hz. Cgg includes the gate overlaps, which the model's own cgg leaves out. Every row is saturated (|VDS| at least 0.1 V above vdsat).

| Device at tt 27 C | L (um) | W (um) | Id (uA) | gm/Id (1/V) | White (nV/rtHz) | 1/f at 1 Hz (V^2/Hz) | Slope | 1/f corner | Cgg (pF) |
|---|---|---|---|---|---|---|---|---|---|
| pfet | 1 | 100 | 10 | 17.97 | 6.67 | 3.66e-13 | 0.88 | 28 kHz | 0.172 |
| pfet | 1 | 100 | 100 | 9.40 | 3.30 | 5.97e-13 | 0.88 | 243 kHz | 0.201 |
| pfet | 4 | 100 | 2.5 | 16.78 | 13.7 | 8.75e-14 | 0.88 | 1.1 kHz | 0.593 |
| pfet | 4 | 100 | 25 | 8.36 | 6.95 | 1.32e-13 | 0.88 | 8.0 kHz | 0.719 |
| nfet | 1 | 100 | 10 | 18.75 | 9.50 | 4.94e-12 | 0.89 | 211 kHz | 0.247 |
| nfet | 1 | 100 | 100 | 13.29 | 4.28 | 4.98e-12 | 0.89 | 1.28 MHz | 0.252 |
| nfet | 4 | 100 | 2.5 | 18.29 | 19.5 | 9.66e-13 | 0.89 | 6.7 kHz | 0.876 |
| nfet | 4 | 100 | 25 | 12.18 | 9.03 | 8.39e-13 | 0.89 | 32 kHz | 0.896 |

The fitted 1/f slope is 0.88 for the pfet and 0.89 for the nfet in every row, so size the 1/f term of the ENC with these slopes and not with 1. The nfet's 1/f coefficient is 11 to 14 times the pfet's at the same size and current, which is why the input pair is a PMOS pair.

The plan's input device, a 400/1 um pfet at 100 uA, is run by the unit test "pfet 400/1 um at 100 uA". It gives gm 1.527 mS, 2.48 nV/rtHz, Cgg 0.729 pF and slope 0.88, as the plan states, but its 1/f corner is 60 kHz, not 27 kHz. That case is a listed miss.

The thermal noise of the kit is below the long-channel figure of "Noise and matching in CMOS (analog) circuits" (section on the input-referred noise of a MOS transistor), 4kT n gamma / gm with gamma = F(IC) Gamma. At the pfet check point (L 4 um, W 10 um, 0.75 uA, n = 1.938 and IC = 0.76 from the table's own gm/Id), the table's white density gives an excess factor Gamma of 0.528. At tt 27 C the column `gamma_n` (white drain current noise over 4kT gm) reads 0.31 to 0.62 for the pfet and 0.62 to 1.51 for the nfet. Shot noise in weak inversion would give n/2, about 0.97. If the silicon follows the long-channel figure, a pfet noise budget built on this kit's `.noise` is optimistic by about 1.4 in amplitude in moderate inversion and 1.8 in weak inversion. The check "pfet excess noise factor at L 4 um, 0.75 uA lies within 0.7 to 1.4" is a listed miss for this reason.

## Passives

The MiM capacitance is measured from an AC run at 1 MHz and fitted to an area and a perimeter term over 5 x 5, 10 x 10, 20 x 20 and 10 x 40 um. The resistance of res_xhigh_po is measured at 0.1 V and fitted per width to a sheet resistance and an end resistance over lengths of 5, 10 and 20 um.

| Passive at tt 27 C | Figure |
|---|---|
| MiM per area | 1.9995 fF/um2 |
| MiM per perimeter | 0.1526 fF/um |
| MiM 10 x 10 um | 206.0 fF |
| xhigh_po sheet at W 0.35, 0.69, 1.41, 2.85, 5.73 um | 2582, 2177, 2083, 2040, 2020 ohm/sq |
| xhigh_po end at the same widths | -107, -2, 24, 23, 16 ohm |

The end resistance reads negative on narrow widths because the model shortens the body by 59 nm. The model has no temperature coefficient on the body, so the figures change by less than 0.1 % over temperature.

The budgets need the ratios of the corners to tt 27 C. The table gives them for a 10 x 10 um MiM and a 1.41 x 20 um resistor, and the RC span covers every MiM size with every resistor measured.

| Corner | C | R | RC | RC span |
|---|---|---|---|---|
| ss, high R and C | 1.136 | 1.150 | 1.306 | 1.291 to 1.330 |
| ff, low R and C | 0.873 | 0.850 | 0.742 | 0.728 to 0.750 |

Temperature moves each ratio by less than 0.05 %. The gain budget takes the MiM ratios (Cf sets the gain), and the peaking-time budget takes the RC ratios. For a peaking time of 0.7 to 1.3 us at every corner, the nominal must lie between 0.943 and 0.995 us for the 10 x 10 um MiM with the 1.41 um resistor, or between 0.962 and 0.978 us for every pair measured.

## Filter sections

The VWELL and VREF filters are built from the feedback PMOS (W 1 um, L 10 um) with its body on its input, and each section's gate comes from one diode-connected copy whose source is on the same input. `sizing/filter.tcl` holds a section's output 1 mV below its input, puts 1 V of AC on the input, and reads the admittance into the output at 100 kHz. The first section runs at the feedback replica's current per device (32.2 pA) and the second at a tenth of it. At VDS exactly zero the charge model's derivatives flipped between runs, so the output is held 1 mV below the input.

| Section at tt 27 C | Current | 1/gds | AC resistance | Bypass capacitance |
|---|---|---|---|---|
| first | 32.2 pA | 0.864 Gohm | 0.833 Gohm | 6.20 fF |
| second | 3.22 pA | 8.52 Gohm | 8.31 Gohm | 4.87 fF |

Both levels give the same figures, because the body follows the section's input. The first section reads 0.86 of the feedback device's 1 Gohm, which sits 2.1 V below its well. Over the nine points the first section spans 0.78 to 0.97 Gohm, and its resistance rises with temperature, as the replica holds its current. The bypass capacitance limits a section with 1 pF to about 43 dB at 100 kHz, whatever its resistance.

The figures come from `sizing/filter.tcl` at commit 7cfa3d1, which took 1.2 s on one core and gave the table again byte for byte on a second run. The unit tests rerun the tt 27 C deck against the table.

## Extracted MiM unit

Magic's extraction adds the metal4 over metal3 capacitance under each unit and the wiring of its group, so every MiM group reads more on the extracted netlist than on the schematic (design review, R24). Size Cf, Cinj and the shaper capacitors on the extracted unit, which `sizing/data/mim_extracted.txt` gives at tt 27 C as per_area W L + per_perimeter 2 (W + L) per unit. Read it with `sizing::read_table` and take each constant with `sizing::value` and an empty condition list, because the table holds one row.

The script `sizing/extraction.tcl` extracts every MiM array of the sweep in one `signoff extract` run. It measures each group from its top plate to the common bottom plate with an AC run at 1 MHz, every other port on AC ground, on the written and on the extracted netlist, and writes one row per group to `sizing/data/mim_groups.txt`. The fit weighs each group by the inverse square of its per-unit value, and the script stops with the name of the group if any group misses the fit by more than 6 %.

| Fit at tt 27 C | Extracted | Schematic |
|---|---|---|
| Per area | 2.0913 fF/um2 | 1.9988 fF/um2 |
| Per perimeter | 0.2267 fF/um | 0.1549 fF/um |
| 10 x 10 um unit | 218.19 fF | 206.08 fF |

| Unit (um) | Groups (units) | Extracted over schematic | Miss from the fit |
|---|---|---|---|
| 2 x 2 | C (1) | 1.069 | -2.95 % |
| 2 x 5 | C (12) | 1.095 | +0.68 % |
| 4 x 2 | A, B, C, D (8, 8, 4, 5) | 1.069 to 1.152 | -1.96 to +5.36 % |
| 10 x 10 | Cf, Cinj (4, 1) | 1.064, 1.066 | +0.45, +0.66 % |
| 29.575 x 11.045 | Cb (20) | 1.047 | -0.65 % |
| 30 x 30 | A, B (2, 2) | 1.044 | -0.60, -0.63 % |

A positive miss means that the group reads above the fit. The ratio runs from 1.044 to 1.152 and falls as the unit grows, because the wiring of a unit grows more slowly than its plate. Units of 10 um and more lie within 0.7 % of the fit. On small units the wiring share depends on where the group sits in the array. The four groups of 4 x 2 um units spread by 7.7 % among themselves, with D (the group that holds the centre unit) highest, so no fit in W and L alone holds them closer than 3.7 %, and the limit is 6 % for that reason. Note that the fit reads a 10 x 10 um unit 0.45 % below the Cf group and 0.66 % below Cinj, so a gain budget on 10 x 10 um units can take the Cf row of `mim_groups.txt` directly.

`make characterise` runs the script with the others, and `make characterise-extraction` runs it alone once the sweep is built. At commit 9e3a8f1 it took 1.7 s in the work tree with the sweep already built, and a second run gave both tables again byte for byte. The unit tests rerun the Cf and Cinj array against its two committed rows.

## Mismatch

Each mismatch deck holds 200 diode-connected pairs with the kit's mismatch on and its own fixed seed, so each side of each pair has its own draw. Every device is one instance with m = 1 and one finger. The gate voltages of each pair are read at two drain currents (overdrive near 0.25 V and 0.5 V), and dVGS = dVT - (Vov/2) dbeta/beta gives the threshold and current-factor differences. The Pelgrom fit takes sigma = A / sqrt(W L) over six gate areas, each sigma with its uncertainty sigma / sqrt(2 (N - 1)).

| Device | Gate areas | Pairs | A_VT per device | A_VT per pair | Chi-square (6 areas) | Kit's constant per device |
|---|---|---|---|---|---|---|
| pfet | 0.5 to 400 um2 | 1200 | 12.08 +- 0.25 mV um | 17.09 +- 0.35 mV um | 6.3 | 12 mV um |
| nfet | 0.5 to 400 um2 | 1200 | 7.75 +- 0.16 mV um | 10.97 +- 0.22 mV um | 2.5 | 8.2 mV um |

The unit tests hold each fitted A_VT within four times its uncertainty of the kit's own constant, which they read from the kit's models. The nfet's constant reads 5.4 % low, 2.8 times its uncertainty. The seeds were fixed before the first run and are kept.

The kit's model has no current-factor mismatch, so the fitted A_beta (0.31 % um for the pfet and 0.06 % um for the nfet) is the threshold draw seen through the model's threshold-dependent mobility. It correlates with dVT at -0.99 or closer and does not follow the area law (chi-square 173 and 496). Use A_VT alone for the baseline sigma.

| Study at 40 um2 | sigma sqrt(area) / A_pair, pfet | nfet |
|---|---|---|
| four separate fingers of W 5, L 2 um per device | 0.99 | 1.08 |
| one device of W 5, L 2 um with m = 4 | 1.95 | 2.06 |

Separate fingers follow the area law. With m = 4 the four copies share one draw, so the pair shows the sigma of a single unit, twice the figure of its drawn area. Build every matched device from separate fingers.

At L 0.5 um the two-current extraction reads a planted threshold shift about 2.5 % low. The checks "pfet delvto 10 mV reads -10.0 mV within 1 % at W 1 L 0.5" and "nfet delvto 10 mV reads 10.0 mV within 1 % at W 1 L 0.5" are listed misses, and the fitted constants read about 0.4 % low for that reason.

## Reference spread

Two self-biased references, each with a start-up circuit of kit devices that turns off once the reference runs, are sized for about 5 uA at tt 27 C. The beta multiplier (`sizing/reference_beta.sp`) has an NMOS pair of 3/6 um with K = 4 as four separate units, a res_xhigh_po of 1.41 x 24 um in the wide device's source and a PMOS mirror of 4/4 um. The threshold-referenced source (`sizing/reference_threshold.sp`) puts the VGS of a 2/4 um NMOS across a res_xhigh_po of 0.69 x 80 um, with a 4/2 um feedback NMOS and a 4/4 um PMOS mirror.

| Point | beta, ratio to tt 27 C | threshold, ratio to tt 27 C |
|---|---|---|
| tt 27 C | 1 (4.948 uA) | 1 (4.960 uA) |
| tt -20 / 85 C | 0.755 / 1.360 | 1.004 / 0.994 |
| ss, high R and C, -20 / 27 / 85 C | 0.586 / 0.772 / 1.044 | 0.874 / 0.868 / 0.860 |
| ff, low R and C, -20 / 27 / 85 C | 1.022 / 1.361 / 1.861 | 1.186 / 1.186 / 1.185 |
| nominal AVDD current, 300 uA over the worst ratio less 10 % | 145.1 uA | 227.6 uA |

The beta multiplier spreads from 0.586 to 1.861, close to the plan's 0.6 and 1.5 to 1.9. The threshold-referenced source spreads from 0.860 to 1.186, so it allows a nominal current 57 % higher. Note that the model gives res_xhigh_po no temperature coefficient, so a real resistor will move both figures over temperature.

Both candidates start from an AVDD ramp of 10 us at ss with high R and C at -20 C, and reach 1.000 of their operating-point current 50 us after the ramp starts. A copy of the beta multiplier without its start-up stays at 68 fA after the same ramp. Once the reference runs, the start-up device carries less than 1e-27 A at every point, and the start-up's pull-up draws 0.30 to 0.51 uA, which is counted in the AVDD current.

## Feedback resistance

The feedback device is a pfet_g5v0d10v5 of W 1 um and L 10 um with one finger, its source and drain at 1.2 V and its body on VWELL at 3.3 V. Its resistance is 1/gds at VDS = 0. With a fixed gate, the gate is set at tt 27 C for 1 Gohm (-44.4 mV) and held. With a replica-biased gate, four copies of the device in parallel, diode-connected with their source at 1.2 V, carry 128.9 pA chosen at tt 27 C for 1 Gohm, and their gate drives the feedback device's gate.

| Point | Fixed gate, ratio to tt 27 C | Replica-biased, ratio to tt 27 C |
|---|---|---|
| tt -20 / 85 C | 22.9 / 0.082 | 0.909 / 1.115 |
| ss, high R and C, -20 / 27 / 85 C | 80.5 / 2.79 / 0.177 | 0.914 / 1.005 / 1.120 |
| ff, low R and C, -20 / 27 / 85 C | 6.58 / 0.370 / 0.040 | 0.904 / 0.995 / 1.111 |

With the fixed gate the resistance falls 25 times from tt 27 C to ff 85 C at this bias, and it spans a factor of 2000 over the nine points. The fall depends on the bias point (with the gate at +80 mV it was 63 times). The replica holds it within 0.90 to 1.12, which follows the absolute temperature because its current is constant here. In the channel the replica current comes from the reference and carries its spread too.

Note that at a 1.2 V input level the gate for 1 Gohm sits 44 mV below AVSS, for the fixed gate and the replica's current sink alike. At an input level of 1.5 V the gate would sit at +0.32 V, with the same ratios at ff 85 C, so the sizing must choose the input level with this in view.

## Checks

Each kind of figure is compared at one point with a hand figure or a second simulation, in the unit tests.

| Figure | Compared with | Result |
|---|---|---|
| gm/Id, pfet L 1 um W 10 um at 3 uA | a direct operating point of the single device | 14.44 against 14.44 /V (test within 2 %) |
| Cgg, the same point | the AC gate current at 1 MHz | 18.48 against 18.49 fF (within 3 %) |
| white and 1/f density, pfet L 4 um W 10 um at 0.75 uA | a direct `.noise` run of the single device | equal to four digits (within 2 %) |
| white density, the same point | 4kT n gamma / gm with Gamma = 1 | Gamma 0.528, a listed miss |
| A_VT per device | the kit's constant | 12.08 against 12, and 7.75 against 8.2 mV um (within four times the fit's uncertainty) |
| threshold and current-factor sign | a planted 5 mV source and a W of 1.02 times | +5.000 and -5.000 mV when swapped, +1.98 % and +1.96 % |
| MiM 10 x 10 um | ca (W + dw) (L + dw) from the kit's parameters | 206.045 fF (within 1e-4) |
| xhigh_po 0.35 x 5 um | Rs leff / weff plus two heads from the kit's parameters | 36666.4 against 36666.8 ohm |
| feedback 1/gds | a drain step of 1 mV, and Ut over the forward current | 0.34 % below the step (within 2 %), and 1.086 times Ut / I (within 15 %) |
| beta multiplier current | (1 - 1/sqrt K) 2 / (n R gm/Id) | 4.937 against 4.948 uA (within 5 %) |
| threshold reference current | (vth + 2 Id/gm) / R | 5.082 against 4.960 uA (within 5 %) |
