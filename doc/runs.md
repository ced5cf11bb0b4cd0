# Timed runs

Each run below was timed with `time` on a fresh clone of the named commit beside the shared folder, pinned to two cores with `taskset -c 0,1` on an 8-core machine. They are benchmarks, not timed tests, so nothing gates on them. CI must end within 60 minutes on 2 cores.

| Run | Commit | Wall time | Note |
|---|---|---|---|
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

## Sign-off figures

`signoff run signoff/primitives.toml` inside the `.ci/run` of commit 63e8ca2 gave these mismatch figures, 30 fixed-seed samples at each corner. Commits 57e24ae and 7a3d0c6 gave the same worst figures.

| Row | tt | ss | ff | Limit |
|---|---|---|---|---|
| pair_offset_p (mV) | 1.0488 | 1.0503 | 1.0472 | 1.233 |
| pair_offset_n (mV) | 1.0425 | 1.0485 | 1.0386 | 1.191 |

## Passive hand figures

The unit tests in the `.ci/run` of commit 7a3d0c6 simulated these extracted netlists in ngspice at tt and compared them with the hand figures.

| Cell | Figure | Hand figure | Simulated | Tolerance of the test |
|---|---|---|---|---|
| caparray_w10_l10_r3_c3_Cf4_Cinj1_d1 | Cf to BOT, 4 units of 10 by 10 um | 824.2 fF (2.0 fF/um2 on (W+0.15)(L+0.15)) | 876.7 fF | 15 % |
| resarray_w1p41_l10_u4_g1_series_d1 | A1 to B1, 4 units of 1.41 by 10 um in series | 56 738 ohm (2 kohm per square) | 59 277 ohm | 10 % |

## Cells without devices

`signoff run` can't sign off a cell that holds no device, because its lvs check fails with "the schematic holds no device". At commit ae9a15d a probe configuration, not committed, listed `dnwell_box_0_0_6_4`, `ring_ptap_0_0_10_10_w0p41` and `ring_ntap_0_0_10_10_w0p5`. Its drc (the kit's KLayout deck and Magic's full rules) and pex items passed on all three cells, and its lvs items failed with that message. The sweep therefore holds rings and deep n-wells only around devices, and `tests/well_box.tcl` checks the box form in Magic on every test run.
