# Timed runs

Each run below was timed with `time` on a fresh clone of the named commit, pinned to two cores with `taskset -c 0,1` on an 8-core machine. They are benchmarks, not timed tests, so nothing gates on them. CI must end within 60 minutes on 2 cores.

| Run | Commit | Wall time | Note |
|---|---|---|---|
| `make test` (build, 62 unit tests, both sign-off runs, pending list) | 57e24ae | 26.7 s | primitives SIGNOFF PASS, channel SIGNOFF OPEN. The clone had no `../shared`, so the lock check was not applicable there |
| draw one pair cell (`pair_p_w10_l4_u4_cross_d2_ntap`, with Magic start-up and its GDS) | 57e24ae | 0.39 s | `CELLS=pair_p_w10_l4_u4_cross_d2_ntap` on `scripts/build.tcl` |
| `make` (12 pair cells, their GDS and netlists) | 57e24ae | 0.67 s | |

## Sign-off figures

`signoff run signoff/primitives.toml` at commit 57e24ae, in the project's checkout, gave these mismatch figures (30 fixed-seed samples at each corner):

| Row | tt | ss | ff | Limit |
|---|---|---|---|---|
| pair_offset_p (mV) | 1.0488 | 1.0503 | 1.0472 | 1.233 |
| pair_offset_n (mV) | 1.0425 | 1.0485 | 1.0386 | 1.191 |
