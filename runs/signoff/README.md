# Recorded sign-off runs

Each folder holds table.md and values.csv, copied unedited from build/signoff/NAME/spec/ of
one run made on 2026-12-25. The run in hostrim was made from a tree whose circuits, benches
and configurations are those of commit cfeb888. The other three were made from the tree of
commit d16411a, whose circuits are the same and whose delay and channel benches differ only
in the two later bench repairs (the delay transient's starting point, the rounding of the
channel's edge count), neither of which moved a figure at the locked corners.

| Folder | Command | Core | Verdict |
|---|---|---|---|
| hostrim | `signoff run signoff/hostrim.toml --release` | extracted | SIGNOFF PASS, 23.3 min |
| hostrim_core | `signoff run signoff/hostrim_core.toml` | extracted | SIGNOFF PASS, 3.6 min |
| hostrim_crossings | `signoff run signoff/hostrim_crossings.toml` | extracted | SIGNOFF PASS, 1.6 min |
| schematic_core | `signoff run signoff/hostrim.toml --only spec` on a copy without the core's layout key | schematic | SIGNOFF PARTIAL, 10.4 min |

In hostrim every row of the locked table was met, the release bars included, and the faults
check passed (no_startup, dac_weight, hold_gate, tmc_keep). The stretch delay row is
missed there and gates nothing. In schematic_core only the rows were run, before the
model, the logic bench and the flow had benches, so those six rows failed there and stood
in signoff/pending at the time. The netlist column of values.csv says "schematic" for the
runs of signoff/hostrim.toml because the reference, hysteresis source and buffer are
simulated from their netlists there; the core is extracted in all but schematic_core. The
runs overlapped with each other or with the records outside CI, so the times are longer
than on an idle machine.
