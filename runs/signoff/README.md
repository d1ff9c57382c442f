# Recorded sign-off run

table.md and values.csv are copied unedited from build/signoff/hostrim/spec/ of the run
`signoff run signoff/hostrim.toml` made on 2026-12-25 from the commit that adds them. That run
ended SIGNOFF OPEN: every binding row that has a bench was met on the schematic, and the rows
of the model, the controller's bench and its flow stand in signoff/pending.
