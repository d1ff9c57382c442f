# Recorded sign-off runs

Each folder holds table.md and values.csv, copied unedited from the spec/ folder of one run.
hostrim was made on 2026-12-27 by CI's script on a clean clone of commit d61d9e7, the
reference rebuilt in the fourth release's second part with the supply monitor that compares
pg with rs, and test-mode trip points found by halving a window of operating points; the
crossings, mismatch, linearity and curve-data records ran beside it, oversubscribing the eight
cores for its first 35 minutes and at the lowest priority after that, and the whole of .ci/run took 4766 s
(3501 s with nothing beside it on commit 8934ece, the same circuits and benches, where the
model bench's 10-minute guard ran out at ss_cold). hostrim_monitor_fix holds the dip and startup benches run in the
fourth release's first part, after a capacitor was taken off the first supply monitor, in a
clone of commit 6c0d8d9 with that one device line removed; that monitor has since been
replaced. schematic_core was made on 2026-12-25, before the fourth release, from the tree of
commit d16411a, with the third release's circuits and benches.

| Folder | Command | Core | Verdict |
|---|---|---|---|
| hostrim | `bash .ci/run` on a clean clone of commit d61d9e7, its run of signoff/hostrim.toml | extracted | SIGNOFF PASS, 59.5 min for the rows and 10.1 min for the faults |
| hostrim_monitor_fix | `signoff sim signoff/hostrim.toml dip` and `startup`, at tt, ss_cold and ff_hot, on the netlists of commit 65060f1 | extracted | rows dip_hold, dip_recovery, startup, powerup_hold and powerup_above met at the three corners |
| hostrim_core | `signoff run signoff/hostrim_core.toml`, in the same CI run as hostrim | extracted | SIGNOFF PASS, 5.2 min for the rows |
| hostrim_crossings | `signoff run signoff/hostrim_crossings.toml`, in the same CI run as hostrim | extracted | SIGNOFF PASS, 3.8 min for the rows |
| schematic_core | `signoff run signoff/hostrim.toml --only spec` on a copy without the core's layout key | schematic | SIGNOFF PARTIAL, 10.4 min |

In hostrim every row of the locked table and of the project's own was met, and the faults
check passed (no_startup, dac_weight, hold_gate, tmc_keep, 604 s). The stretch delay row is missed
there and gates nothing. In schematic_core only the rows were run, before the
model, the logic bench and the flow had benches, so those six rows failed there and stood
in signoff/pending at the time. The netlist column of values.csv says "schematic" for the
runs of signoff/hostrim.toml because the reference, hysteresis source and buffer are
simulated from their netlists there; the core is extracted in all but schematic_core. The
runs of the earlier releases overlapped with each other or with the records outside CI, so
their times are longer than on an idle machine.
