# Figures at two step ceilings

`bash runs/step_ceiling/run.sh` runs the iq and delay benches at tt through signoff, then
reruns the same decks with another step ceiling on the transient. Every bench integrates
with Gear ([spice] options of signoff/hostrim.toml). Recorded on the schematic, with the
power-up hold in the buffer, on the commit that adds this file.

| Bench | Figure | Ceiling | Value | Other ceiling | Value | Difference |
|---|---|---|---|---|---|---|
| iq | idd_ua (row supply_current) | none | 19.719 µA | 0.1 µs | 19.719 µA | 0 % |
| iq | idd_high_ua | none | 17.366 µA | 0.1 µs | 17.366 µA | 0 % |
| delay, -40 C | tpd_ns (row delay) | 1 ns | 145.14 ns | 0.5 ns | 144.55 ns | 0.41 % |
| delay, -40 C | tpd_ns (row delay) | 1 ns | 145.14 ns | 2 ns | 145.11 ns | 0.02 % |

Both figures agree within 1 % across the ceilings.
