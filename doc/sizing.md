# Channel sizing

The channel's devices, currents, capacitors and resistors come from one plain tclsh script, `sizing/size.tcl`. It reads the characterisation tables under `sizing/data/` (see `doc/characterisation.md`) and a short table of targets, `sizing/targets.txt`, chooses every element with its reason, checks the specification's limits at the nine corner points, and writes `design/channel_params.spice`, the `.param` file of the channel netlist.

```
make sizing
```

This prints one `size:` line per choice and the tables below, and writes `design/channel_params.spice`. `make test` writes the same file under `build/sizing/`, and the rebuilt check of `signoff run signoff/channel.toml` fails when the two differ, so commit the parameter file whenever the sizing changes. A target that cannot be met stops the script with one line that names it, for example:

```
sizing: target enc_max not met: 97.4 e- at ss 85
```

A missing, cut-off or garbled table stops it the same way, and no parameter file is written.

Every figure in this guide comes from `make sizing` at commit 3285051, which wrote the committed parameter file byte for byte. At commit ef52f4e the run took 3.1 s on one core (`doc/runs.md`).

## Targets

The limits of the specification in `sizing/targets.txt` (ENC 160 e-, gain 10 uV/e-, peaking 0.7 to 1.3 us, AVDD current 300 uA, PSRR 35 dB, baseline sigma 10 mV) are held equal to the locked `signoff/channel.limits.toml` by the unit test "limit enc_max equals the specification" and its six siblings. The design targets sit beside them.

| Target | Value | Use |
|---|---|---|
| `enc_design` | 100 e- | ENC at tt 27 C without leakage, which sets the number of pole-zero copies |
| `psrr_design` | 38 dB | sum of the AVDD shares at OUT at tt 27 C |
| `baseline_sigma_design` | 7 mV | sigma from the holder's and the buffer's pairs |
| `current_margin` | 10 % | nominal current below the limit over the reference's worst ratio |
| `gain_design` | 13 uV/e- | nominal gain, which sets the integrator's gain |
| `a0_min` | 3000 | open-loop gain of the CSA at every point |
| `input_level` | 1.5 V | DC level of IN and VREF, so that the feedback gate stays above AVSS (R47) |

## Noise model

The ENC of each term is the charge noise at the input weighted by the CR-RC shaper, jw tau / (1 + jw tau)^2, whose step response peaks at 1/e. A series white density S_v gives ENC^2 = e^2 Ct^2 S_v / (8 tau), a parallel white current density S_i gives e^2 S_i tau / 8, and a series 1/f density k / f^a gives e^2 Ct^2 k (2 pi tau)^(a - 1) pi (1 - a) / (4 cos(pi a / 2)), which is e^2 Ct^2 k / 2 for a slope of 1. The device densities follow "Low-noise design of multichannel mixed-mode ASICs" (sections 2.1.1 and 2.1.2), with the kit's white density and its fitted 1/f coefficient and slope (0.88 for the pfet) read from the device tables at the sized current density. Terms whose spectrum is not white or 1/f at the input (the integrator's resistor and amplifier, and the VREF filter) are integrated numerically over the same weighting from 10 mHz to 10 GHz.

The pair's series noise is twice one device's density, because both gates carry their own noise to the differential input. Ct is the detector (2 pF), 0.05 pF of wiring, Cf and half the pair's gate capacitance, because the common source follows half the input swing.

## Chosen values

| Block | Value | Reason |
|---|---|---|
| Reference | threshold-referenced, 227.6 uA nominal for the channel | its worst ratio (1.186 at ff 27 C) leaves more current than the beta multiplier's (1.861) |
| Input pair | W 1280 um as 64 units of two 10 um fingers, L 0.5 um, 85 uA a device | least series ENC at 2 pF and 1 us over L 0.5 to 4 um and 215 sizes, 51.9 e- (white 44.7, 1/f 26.2) |
| Tail | 170 uA | what the nominal leaves after the other branches, in steps of 2 uA |
| Loads | NMOS W 41 um, L 4 um, each on 4.7 kohm (0.4 V) | densest tabled current at the longest L, and degeneration that divides the load noise current by 8.2 |
| Cascodes | W 170 um, L 2 um, 0.5 uA/um | A0 of 5998 at tt 27 C and 4818 at ff 85 C |
| Follower | PMOS source follower of 5 uA (one mirror unit with a cascoded current source) from the CSA output to Cd and the pole-zero copies | keeps Cd's charging current off the CSA, whose closed-loop output resistance of about 15 kohm against 445 kohm of Ri at PEAK 01 drooped its step (R53) |
| MiM unit | 6.70 x 6.70 um, 99.95 fF extracted, 93.85 fF on the schematic | the square unit nearest 100 fF on the extracted fit (R24) |
| Cf, Cinj | one unit each | |
| Feedback | PMOS W 1 um, L 10 um, 1 Gohm with a replica of 4 copies at 128.9 pA | Rf Cf of 100 us, 0.904 to 1.120 of tt 27 C over the points (R12) |
| Pole-zero | 22 copies of the feedback PMOS beside Cd of 22 units (2.20 pF extracted) | fewest copies that meet `enc_design` with Cd over Cfb within 5 % of the wanted integrator gain |
| Integrator | Cfb one unit, gain Cd over Cfb of 22 | |
| Shaper resistors | res_xhigh_po W 0.35 um, one 0.5 us segment of 222.4 kohm (Ri, 30.2 um long) and 4.85 Mohm (Rfb, 657 um long) | PEAK code k puts k + 1 segments of each in series, so both time constants scale together |
| Baseline holder | 10 pF, OTA of 0.35 nA tail, sink on 2 Mohm | time constant of 400 us at PEAK 11, ff -20 C, the fastest loop, twice the 200 us minimum (R17) |
| Buffer | 12 uA | 5 uA of slewing at 1 V/us into 5 pF and 1.36 uA into 1 Mohm, over the least reference ratio 0.860, plus 50 % |
| VWELL filter | two sections of the feedback PMOS with 11 units each | 86.4 dB at 100 kHz at ff 85 C, the worst point, against 80 dB and 6 dB of margin (R29) |
| VREF filter | two sections of the feedback PMOS with 56 units each | 114.5 dB at ff 85 C, for its share of 0.05 mV/V at the CSA output through the noise gain of 28.6 |
| Holder and buffer pairs | 20 um2 a device | baseline sigma of 6.42 mV |

## Filters

VWELL and VREF each pass through two sections of the feedback PMOS (W 1 um, L 10 um) with a MiM group from each section's output to AVSS. Each section's body sits on its input, and its gate comes from one diode-connected copy whose source is on the same input, so the gate follows the ripple of that input. The second section's replica draws its current through the first section, whose subthreshold current saturates near a quarter of the feedback replica's 128.9 pA. The second replica therefore runs at a tenth of the first one's current, and the second section has about ten times its resistance (8.5 Gohm against 0.86 Gohm at tt 27 C).

The sections' figures come from `sizing/data/filter.txt`, which `sizing/filter.tcl` writes at the 3.3 V and 1.5 V levels. Besides its resistance, each section carries about 5 to 7 fF of capacitance from input to output, which limits a section of 1 pF to about 43 dB, so the sizing adds it to each section of the ladder. At commit e9d3944, four units a section sized on the resistance alone gave 94.2 dB at ff 85 C in the sizing and 75.4 dB in an AC run of the kit devices.

## ENC budget

ENC in e- rms at 2 pF, PEAK 01, with the currents of each point. The last column adds 1 nA of leakage out of IN at tt 27 C.

| Term | tt 27 C | ss -20 C | ff 85 C | tt 27 C, 1 nA |
|---|---|---|---|---|
| Input pair, white | 45.4 | 35.3 | 58.9 | 45.4 |
| Input pair, 1/f | 26.3 | 23.7 | 29.6 | 26.3 |
| Loads, white | 24.4 | 18.4 | 32.5 | 24.4 |
| Loads, 1/f | 14.5 | 12.1 | 17.2 | 14.5 |
| Feedback PMOS | 24.0 | 26.5 | 21.4 | 108.4 |
| Pole-zero copies | 5.1 | 5.6 | 4.6 | 23.1 |
| Strip leakage | | | | 105.7 |
| Baseline holder's sink | | | | 16.6 |
| CR resistor Ri | 52.3 | 51.5 | 53.1 | 52.3 |
| Integrator resistor Rfb | 15.8 | 15.5 | 16.0 | 15.8 |
| Shaper amplifier | 9.7 | 9.2 | 10.4 | 9.7 |
| VREF filter | 4.3 | 4.1 | 4.5 | 4.3 |
| Total | 85.2 | 77.6 | 96.8 | 174.3 |

The greatest ENC over the nine points is 97.4 e- at ss 85 C, under the limit of 160 e-. The CR resistor is the largest term after the pair: its noise is kT/Cd referred through Cf/Cd, so only a larger Cd, and with it more pole-zero copies, lowers it.

With 1 nA of leakage the feedback PMOS and the strip each add a shot term of 2qI, which gives 174.3 e- at tt 27 C (R20). This is a hand figure. `.noise` gives the feedback device only part of 2qI, so the datasheet's ENC against leakage will come from the spread study.

## Currents

Each branch follows the reference's ratio at its point (R2). The reference's own current is read from its table, the 1 Mohm load takes 1 uA at the 1 V baseline, and the VREF divider follows the resistor corner.

| Branch, uA | tt 27 C | ss -20 C | ff 85 C |
|---|---|---|---|
| Reference | 10.2 | 9.0 | 12.0 |
| Cascode and replica bias | 10.0 | 8.7 | 11.8 |
| CSA output follower | 5.0 | 4.4 | 5.9 |
| Shaper amplifier | 16.0 | 14.0 | 19.0 |
| Buffer | 12.0 | 10.5 | 14.2 |
| Load at OUT | 1.0 | 1.0 | 1.0 |
| VREF divider | 1.6 | 1.4 | 1.9 |
| Input pair tail | 170.0 | 148.6 | 201.4 |
| Total | 225.9 | 197.6 | 267.3 |

The greatest total is 267.7 uA at ff 27 C, under the limit of 300 uA. `make sizing` prints every branch at all nine points. The parameter file carries the branch currents at tt 27 C and the reference's own current (`reference_current`, 4.96 uA), from which the netlist sets its mirror unit counts.

## Gain

The gain at OUT is q/Cf, less the loop loss 1/(1 + Ct/(A0 Cf)), times the shaper's peak, which is the integrator gain Cd/Cfb over e, less the small loss of the pole-zero resistor beside Cd. The buffer is taken at unity. Cf follows the MiM corner, while the shaper's gain is a ratio of like capacitors.

| Figure, uV/e- | tt 27 C | ss -20 C | ff 85 C |
|---|---|---|---|
| Gain | 12.79 | 11.16 | 14.76 |
| Gain with Cf doubled | 6.41 | 5.59 | 7.41 |

The least gain is 11.16 uV/e- at ss -20 C. With Cf doubled the greatest is 7.41 uV/e-, so the double_cf fault must fail the gain row at every point. The loop loss is 0.46 % at tt 27 C (A0 5998, R4).

## Peaking

Each PEAK code's peaking time on the extracted netlist and on the schematic, where every MiM group reads 6.1 % lower (R24, R28).

| Code, us | tt 27 C extracted | tt 27 C schematic | ss -20 C extracted | ff 85 C extracted |
|---|---|---|---|---|
| 00 | 0.486 | 0.456 | 0.640 | 0.357 |
| 01 | 0.969 | 0.910 | 1.275 | 0.713 |
| 10 | 1.450 | 1.361 | 1.907 | 1.068 |
| 11 | 1.928 | 1.811 | 2.535 | 1.422 |

The RC product of the chosen MiM unit and resistor width spans 0.736 to 1.318 of tt 27 C over the points, which leaves a window of 0.952 to 0.986 us for PEAK 01 on the extracted netlist. The nominal sits at its geometric centre, 0.969 us. On the extracted netlist every code then lies within 0.710 to 1.280 of its nominal at every point. On the schematic the ff points read about 6 % faster and fall below 0.7 of nominal (0.670 us for PEAK 01 at ff 85 C), as R28 expects.

## PSRR

AVDD ripple at OUT at 100 kHz, summed in magnitude so that no share can cancel another (R18).

| Share at OUT, mV/V | tt 27 C | ss -20 C | ff 85 C |
|---|---|---|---|
| CSA output | 6.74 | 6.53 | 6.55 |
| Shaper amplifier, 0.15 mV/V at its input | 1.60 | 1.75 | 1.35 |
| AVDD to the CR node, 0.1 fF | 0.44 | 0.42 | 0.43 |
| Buffer | 1.00 | 1.00 | 1.00 |
| PSRR | 40.2 dB | 40.3 dB | 40.6 dB |

The CSA's share of 0.8 mV/V at its output holds 0.15 mV/V for the tail and loads, 0.05 mV/V for VREF and 0.1 mV/V for the well, which leaves 0.05 fF from AVDD to IN. The filters give less than their shares: 0.027 mV/V through the well and 0.015 mV/V through VREF at tt 27 C. The least PSRR is 40.1 dB at tt 85 C.

## Baseline sigma

The baseline holder sets OUT at unity gain, so the baseline sigma is that of the holder's input pair and the buffer's, each with its mirror load (R19). With 20 um2 a device and the fitted pair constants of 17.09 mV um (pfet) and 10.97 mV um (nfet), each stage gives 4.54 mV and the two give 6.42 mV, under the 7 mV design and the 10 mV limit.

## Checks against simulation

The unit tests check one point of each kind of figure against ngspice on the kit, at tt 27 C unless stated. The check decks may use ideal elements, because they check the sizing and not the channel. The figures below come from the unit tests (`tests/run.tcl`) at commit 3285051.

| Check | Simulation | Sizing | Tolerance |
|---|---|---|---|
| Input device (W 1280 um, L 0.5 um, 85 uA): gm | 1.571 mS | 1.586 mS | 10 % |
| Input device: white density | 1.922 nV/rtHz | 1.911 nV/rtHz | 10 % |
| Series ENC of the pair with Cf and 2 pF through an ideal 1 us CR-RC | 55.4 e- | 51.9 e- | 20 % |
| Gain of a charge step through the designed shaper with ideal amplifiers | 12.786 uV/e- | 12.789 uV/e- | 5 % |
| Peaking on the schematic, PEAK 00, 01, 10, 11 | 0.4555, 0.9095, 1.3615, 1.8105 us | 0.4559, 0.9096, 1.3611, 1.8105 us | 3 % |
| VWELL filter at 100 kHz, tt 27 C | 90.7 dB | 90.7 dB | 3 dB |
| VWELL filter at 100 kHz, ff 85 C | 86.5 dB | 86.4 dB | 3 dB |
| Open-loop gain of the CSA at 10 Hz, kit devices at the levels the stack allows | 4553 | 5998 | 30 % |
| Noise of the feedback PMOS at VDS = 0, 10 and 100 kHz | 1.17e-29 A^2/Hz | 1.66e-29 A^2/Hz (4kT/Rf) | 25 %, a listed miss |

The series ENC deck reads 0.758 pF of the pair's capacitance at IN, against 0.609 pF (half of Cgg) in the sizing, which accounts for most of its 6.7 %. A comparison with twice, half, root 2 times and over root 2 the sizing's figure is refused. The open-loop gain reads 24 % low, because the stack leaves about 2.2 V for four devices on each side and the tables hold each at 1 V (R56). The kit gives the feedback PMOS 0.71 of 4kT gds, so the sizing's feedback term is conservative, and that check stays a listed miss (R57). Because the pair runs near weak inversion, the device check would move by only 4 % (gm) and 7 % (white density) if the table were read at half the width, so it checks the table's interpolation, not the choice of width.

## What the hand figures leave out

- The buffer's noise, the holder OTA's noise and the undershoot that the holder adds after a pulse.
- The on-resistance of the switches that select the PEAK code, and the shaper amplifier's finite gain. Its output noise is cut at an assumed 20 MHz unity-gain frequency.
- The noise of the VWELL filter, which reaches both pair devices alike.
- Mismatch of the baseline reference, because the tables hold no resistor mismatch.
- The feedback table was measured at a 1.2 V level, and the channel runs its IN at 1.5 V. The replica sets the resistance from its current, so the netlist must confirm the figure at 1.5 V.
- The 0.35 nA OTA current of the holder needs a current source of its own, like the replica's 128.9 pA.
- The leakage of the n-well on VWELL, which must pass through both filter sections. The second section carries at most a few picoamperes, so a well that leaks more pulls VWELL down.
- The follower between the CSA output and the CR network, which the hand figures take as an ideal unity-gain stage. Its noise is not carried, because it is about 8 nV/rtHz at its output against roughly 67 nV/rtHz of CSA output noise.
- The sign of the pulse. The integrator inverts, so the CSA's rising step gives a falling pulse, and the channel needs a second inversion to make OUT positive-going.
