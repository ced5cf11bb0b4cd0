# Timed runs

Each run below was timed with `time` on a fresh clone of the named commit beside the shared folder, pinned to two cores with `taskset -c 0,1` on an 8-core machine. They are benchmarks, not timed tests, so nothing gates on them. CI must end within 60 minutes on 2 cores.

| Run | Commit | Wall time | Note |
|---|---|---|---|
| `.ci/run` with an empty `HOME` and `CI=true` | ee3e578 | 2673.6 s | on a fresh clone, pinned to two cores with `taskset -c 0,1`. 1278 unit tests passed with the six listed misses, 286 facts tests passed, primitives SIGNOFF PASS, channel SIGNOFF OPEN with every failure on the pending list. The channel's spec check took 1086 s and the primitives' faults 728 s, against 494 s and 464 s at 20370fc. No code, netlist or bench changed since 6062094, which took 778.5 s on all eight cores, while this commit took 1953.5 s there |
| `.ci/run` with an empty `HOME` and `CI=true` | 20370fc | 1482.7 s | on a fresh clone, pinned to two cores with `taskset -c 0,1`. The same counts as at b052110, with the own row vwell_drop added to the channel's spec check (494 s), which met it at all nine points. Every other channel figure came out as at b052110. The primitives' faults took 464 s of it |
| `.ci/run` with an empty `HOME` and `CI=true` | b052110 | 1352.0 s | on a fresh clone, pinned to two cores with `taskset -c 0,1`. 1276 unit tests passed with the six listed misses of ef52f4e, 286 facts tests passed, 41 cells passed the layout checker, primitives SIGNOFF PASS, channel SIGNOFF OPEN with every failure on the pending list. The channel's spec check took 488 s for the charge and supply rows at nine points (gain, four PEAK codes, AVDD current, leakage, MASK and recovery) |
| charge bench, one run at tt 27 C on the schematic | b052110 | 14.3 s (PEAK 01), 16.1 s (PEAK 11), 27.5 s (MASK at 1 and 20 times the charge, a masked and an unmasked transient), 19.7 s (MASK released at 50 us) | in the work tree, pinned to one core (`taskset -c 5`) while the run above used two others. The extracted netlist with "c" parasitics keeps these nodes and adds capacitors, so about 1.5 to 2 times as long is expected: the spec check would take 12 to 16 minutes on two cores, and the whole `.ci/run` about 27 to 31. This is an estimate, not a run |
| supply bench, one run at tt 27 C on the schematic | b052110 | 3.7 s | the same way |
| `.ci/run` with an empty `HOME` and `CI=true` | ef52f4e | 526.1 s | on a fresh clone, pinned to two cores with `taskset -c 0,1`. 1106 unit tests passed with six listed misses (the four of b757b1c and the feedback PMOS noise against 4kT/Rf and 2q(If + Ir)), 286 facts tests passed, 41 cells passed the layout checker, primitives SIGNOFF PASS, channel SIGNOFF OPEN with its rebuilt item passing on `design/channel_params.spice`. The hand sizing tests took 26.2 s of it |
| `make sizing` | ef52f4e | 3.1 s | on a fresh clone, pinned to one core with `taskset -c 7`. The parameter file came out byte for byte as committed |
| `sizing/filter.tcl` (filter sections at two levels and two currents, nine corner points) | 7cfa3d1 | 1.2 s | in the work tree; a second run gave `sizing/data/filter.txt` byte for byte |
| `signoff run signoff/channel.toml --only rebuilt` on a copy of the project whose `design/channel_params.spice` had `pz_copies` changed from 22 to 24 | 02813a3 | 0.6 s | FAIL rebuilt, `design/channel_params.spice: differs from build/sizing/channel_params.spice`. The same run on the project itself passed |
| `.ci/run` with an empty `HOME` and `CI=true` | b757b1c | 595.9 s | 844 unit tests passed with four listed misses (two threshold readings at L 0.5 um, the kit's pfet excess noise factor, the 1/f corner of the 400/1 um pfet), 286 facts tests passed, 41 cells passed the layout checker, primitives SIGNOFF PASS over 41 cells with the three faults caught, channel SIGNOFF OPEN. The sizing tests, with their ngspice reruns of one point of each characterisation script, are part of the unit tests |
| `make -j2 characterise` (five characterisation scripts, 18 device decks of two passes, 16 mismatch decks of 200 pairs, passives, references and feedback at nine corner points) | 0760c73 | 169.8 s | on a fresh clone, pinned to two cores with `taskset -c 0,1`. Every table under `sizing/data/` came out byte for byte as committed. The two mismatch decks of four-finger devices took about 30 s each |
| `.ci/run` with an empty `HOME` and `CI=true` | 5e3c2a6 | 568.7 s | 545 unit tests and 286 facts tests passed with no listed miss, 41 cells passed the layout checker, primitives SIGNOFF PASS over 41 cells with the three faults caught (their runs took 278 s of it, drc 125 s), channel SIGNOFF OPEN. One single-core facts run went on beside it on another core |
| facts of `pair_n_w25p37_l16p475_u50_abba_d1_ptap`, the largest swept cell (0.102 mm2, 202 gates, 40 780 tap tiles), with Magic start-up | 5e3c2a6 | 48.4 s | pinned to one core (`taskset -c 4`) in the work tree, not a fresh clone. In a copy of the script that timed each step, Magic's first `getnode` on the substrate piece of its p-tap ring took 43.4 s of 50 s. The facts file is 3.5 MB, and the checker takes 13.2 s on it |
| facts of `pair_p_w24p71_l7p315_u34_abba_d3_ntap` (0.033 mm2, 142 gates, 13 580 tap tiles) | 5e3c2a6 | 12.1 s | the same way |
| `.ci/run` with an empty `HOME` and `CI=true` | 2b89b3e | 84.7 s | 452 unit tests and 149 facts tests passed, 38 cells passed the layout checker, primitives SIGNOFF PASS over 38 cells with both checker faults caught, channel SIGNOFF OPEN. A review helper ran on the other cores at the time |
| `make facts` (facts of 38 cells in one Magic run) | 2b89b3e | 6.9 s | |
| `make check-layout` once the facts are written | 2b89b3e | 1.7 s | 38 cells pass |
| `make test-facts` | 2b89b3e | 7.1 s | 149 passed |
| `.ci/run` with an empty `HOME` and `CI=true` | 7a3d0c6 | 54.5 s | 309 unit tests passed, 72 resistor bodies within 1 %, primitives SIGNOFF PASS over 38 cells, channel SIGNOFF OPEN |
| `tclsh tests/run.tcl` (unit tests, with their extractions and ngspice runs) | 7a3d0c6 | 29.5 s | 309 passed |
| `signoff run signoff/primitives.toml` | 7a3d0c6 | 24.6 s | SIGNOFF PASS over 38 cells |
| `make check-resistors` (eight arrays extracted and checked) | 7a3d0c6 | 2.2 s | |
| `make` (38 cells of every primitive, their GDS and netlists) | 7a3d0c6 | 1.2 s | |
| `.ci/run` with an empty `HOME` and `CI=true` | 63e8ca2 | 30.1 s | 65 unit tests passed, primitives SIGNOFF PASS over 16 cells, channel SIGNOFF OPEN |
| `make test` (build, unit tests, both sign-off runs, pending list) | 63e8ca2 | 26.5 s | the same results |
| draw one pair cell (`pair_p_w10_l4_u4_cross_d2_ntap`, with Magic start-up and its GDS) | 63e8ca2 | 0.39 s | `CELLS=pair_p_w10_l4_u4_cross_d2_ntap` on `scripts/build.tcl` |
| `make` (16 pair cells, their GDS and netlists) | 63e8ca2 | 0.75 s | |
| `make test` on the 12-cell sweep | 57e24ae | 26.7 s | the clone had no shared folder beside it, so the lock check was not applicable there |

## Cells without devices

`signoff run` can't sign off a cell that holds no device, because its lvs check fails with "the schematic holds no device". At commit ae9a15d a probe configuration, not committed, listed `dnwell_box_0_0_6_4`, `ring_ptap_0_0_10_10_w0p41` and `ring_ntap_0_0_10_10_w0p5`. Its drc (the kit's KLayout deck and Magic's full rules) and pex items passed on all three cells, and its lvs items failed with that message. The sweep therefore holds rings and deep n-wells only around devices, and `tests/well_box.tcl` checks the box form in Magic on every test run.
