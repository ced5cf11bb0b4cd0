# Timed runs

Each run below was timed with `time` on a fresh clone of the named commit beside the shared folder, pinned to two cores with `taskset -c 0,1` on an 8-core machine. They are benchmarks, not timed tests, so nothing gates on them. CI must end within 60 minutes on 2 cores.

| Run | Commit | Wall time | Note |
|---|---|---|---|
| `.ci/run` with an empty `HOME` and `CI=true` | 63e8ca2 | 30.1 s | 65 unit tests passed, primitives SIGNOFF PASS over 16 cells, channel SIGNOFF OPEN |
| `make test` (build, unit tests, both sign-off runs, pending list) | 63e8ca2 | 26.5 s | the same results |
| draw one pair cell (`pair_p_w10_l4_u4_cross_d2_ntap`, with Magic start-up and its GDS) | 63e8ca2 | 0.39 s | `CELLS=pair_p_w10_l4_u4_cross_d2_ntap` on `scripts/build.tcl` |
| `make` (16 pair cells, their GDS and netlists) | 63e8ca2 | 0.75 s | |
| `make test` on the 12-cell sweep | 57e24ae | 26.7 s | the clone had no shared folder beside it, so the lock check was not applicable there |

## Sign-off figures

`signoff run signoff/primitives.toml` inside the `.ci/run` of commit 63e8ca2 gave these mismatch figures, 30 fixed-seed samples at each corner. Commit 57e24ae gave the same figures.

| Row | tt | ss | ff | Limit |
|---|---|---|---|---|
| pair_offset_p (mV) | 1.0488 | 1.0503 | 1.0472 | 1.233 |
| pair_offset_n (mV) | 1.0425 | 1.0485 | 1.0386 | 1.191 |
