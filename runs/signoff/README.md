# Recorded sign-off runs

Each folder holds table.md and values.csv, copied unedited from build/signoff/NAME/spec/ of
one run made on 2026-12-25 from a tree whose circuits, benches and configurations are those
of commit d16411a and of the commit that adds this record.

| Folder | Command | Core | Verdict |
|---|---|---|---|
| hostrim | `signoff run signoff/hostrim.toml` | extracted | SIGNOFF OPEN, 17.7 min |
| hostrim_core | `signoff run signoff/hostrim_core.toml` | extracted | SIGNOFF PASS, 3.6 min |
| hostrim_crossings | `signoff run signoff/hostrim_crossings.toml` | extracted | SIGNOFF PASS, 1.6 min |
| schematic_core | `signoff run signoff/hostrim.toml --only spec` on a copy without the core's layout key | schematic | SIGNOFF PARTIAL, 10.4 min |

In hostrim every row that has a bench was met, and what failed were the six rows of the
model, the controller's bench and its flow, which stand in signoff/pending. Its faults check
passed (no_startup, dac_weight, hold_gate). In schematic_core only the rows were run, with
the same result. The netlist column of values.csv says "schematic" for the runs of
signoff/hostrim.toml because the reference, hysteresis source and buffer are simulated
from their netlists there; the core is extracted in all but schematic_core. The runs of
hostrim and hostrim_core overlapped, and hostrim_crossings and schematic_core ran beside the
records in runs/crossings/ and runs/mismatch/, so the times are longer than on an idle
machine.
