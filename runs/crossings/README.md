# Crossings of the specification's ranges

Each block's shortest bench was run once at the crossings of the specification's ranges,
outside CI, on the extracted hostrim_core, with the other blocks as schematics. The crossings are in
tb/records/crossings.toml. The first three keep the passives of their process's locked
corner, so only the temperature or the supply crosses. The other four put the passives
against the transistors at 27 C.

| Crossing | Process | Passives | Temperature | Supply |
|---|---|---|---|---|
| ss_hot_1v62 | ss | res and cap high | 125 C | 1.62 V |
| ff_hot_1v62 | ff | res and cap low | 125 C | 1.62 V |
| ff_cold_1v98 | ff | res and cap low | -40 C | 1.98 V |
| ss_rclow_1v62 | ss | res and cap low | 27 C | 1.62 V |
| ss_rclow_1v98 | ss | res and cap low | 27 C | 1.98 V |
| ff_rchigh_1v62 | ff | res and cap high | 27 C | 1.62 V |
| ff_rchigh_1v98 | ff | res and cap high | 27 C | 1.98 V |

The supply is always the crossing's. At the three temperature crossings every bench runs
at the crossing's own temperature. That includes trimdac, although the trim rows hold at
27 C only, because at 27 C those crossings coincide with points that the locked corners
already run. At the passive crossings each bench takes the temperatures of its own row
(trimdac 27 C, hyst and delay -40 and 125 C, monitor -40, 27 and 125 C), and startup,
channel and dip run at 27 C. The blocks are hostrim_bias (startup, monitor),
hostrim_core (trimdac), hostrim_hyst (hyst), and hostrim_buf with the whole channel
(delay, channel, dip).

The record was made by `make crossings` on commit 076bdaa, with uncommitted changes to doc/design_review.rst, doc/failures.md,
and this file was written from it by tb/records/collect.py.
The simulations took 4442 s of wall time on five workers.
values.csv is copied from signoff's spec/values.csv of each run, and figures.csv holds
every figure that the benches printed once.

## Results

| Crossing | Conditions | Bench | Row | Figure | Limit | Status |
|---|---|---|---|---|---|---|
| ss_hot_1v62 | code=0 temp=125.0 vdd=1.62 | startup | powerup_above | 0.0 | ≤ 0 | met |
| ss_hot_1v62 | code=31 temp=125.0 vdd=1.62 | startup | powerup_above | 0.0 | ≤ 0 | met |
| ss_hot_1v62 | code=0 temp=125.0 vdd=1.62 | startup | powerup_hold | 0.0 | ≤ 0 us | met |
| ss_hot_1v62 | code=16 temp=125.0 vdd=1.62 | startup | powerup_hold | 0.0 | ≤ 0 us | met |
| ss_hot_1v62 | code=31 temp=125.0 vdd=1.62 | startup | powerup_hold | 0.0 | ≤ 0 us | met |
| ss_hot_1v62 | temp=125.0 vdd=1.62 | startup | startup | 0.60384 | ≤ 50 us | met |
| ss_hot_1v62 | temp=125.0 vdd=1.62 | trimdac | trim_range | 20.79 | ≥ 15 mV | met, for information, since the row holds at 27 C |
| ss_hot_1v62 | temp=125.0 vdd=1.62 | trimdac | trim_step | 1.41 | ≤ 1.2 mV | missed, for information, since the row holds at 27 C |
| ss_hot_1v62 | temp=125.0 vdd=1.62 | hyst | hysteresis | 14.3 | ≥ 10 and ≤ 20 mV | met |
| ss_hot_1v62 | temp=125.0 vdd=1.62 | delay | delay | 161.46 | ≤ 300 ns | met |
| ss_hot_1v62 | temp=125.0 vdd=1.62 | delay | delay_fast | 161.46 | ≤ 150 ns | missed (stretch) |
| ss_hot_1v62 | temp=125.0 vdd=1.62 | channel | function | 0.0 | ≤ 0 | met |
| ss_hot_1v62 | temp=125.0 vdd=1.62 | monitor | monitor_threshold | 1.27375 | ≤ 1.55 V | met |
| ss_hot_1v62 | code=16 temp=125.0 vdd=1.62 | dip | dip_hold | 0.0 | ≤ 0 us | met |
| ss_hot_1v62 | code=31 temp=125.0 vdd=1.62 | dip | dip_hold | 0.0 | ≤ 0 us | met |
| ss_hot_1v62 | code=16 temp=125.0 vdd=1.62 | dip | dip_recovery | 0.0 | ≤ 0 | met |
| ss_hot_1v62 | code=31 temp=125.0 vdd=1.62 | dip | dip_recovery | 0.0 | ≤ 0 | met |
| ff_hot_1v62 | code=0 temp=125.0 vdd=1.62 | startup | powerup_above | 0.0 | ≤ 0 | met |
| ff_hot_1v62 | code=31 temp=125.0 vdd=1.62 | startup | powerup_above | 0.0 | ≤ 0 | met |
| ff_hot_1v62 | code=0 temp=125.0 vdd=1.62 | startup | powerup_hold | 0.0 | ≤ 0 us | met |
| ff_hot_1v62 | code=16 temp=125.0 vdd=1.62 | startup | powerup_hold | 0.0 | ≤ 0 us | met |
| ff_hot_1v62 | code=31 temp=125.0 vdd=1.62 | startup | powerup_hold | 0.0 | ≤ 0 us | met |
| ff_hot_1v62 | temp=125.0 vdd=1.62 | startup | startup | 0.45384 | ≤ 50 us | met |
| ff_hot_1v62 | temp=125.0 vdd=1.62 | trimdac | trim_range | 20.25 | ≥ 15 mV | met, for information, since the row holds at 27 C |
| ff_hot_1v62 | temp=125.0 vdd=1.62 | trimdac | trim_step | 1.37 | ≤ 1.2 mV | missed, for information, since the row holds at 27 C |
| ff_hot_1v62 | temp=125.0 vdd=1.62 | hyst | hysteresis | 15.84 | ≥ 10 and ≤ 20 mV | met |
| ff_hot_1v62 | temp=125.0 vdd=1.62 | delay | delay | 126.727 | ≤ 300 ns | met |
| ff_hot_1v62 | temp=125.0 vdd=1.62 | delay | delay_fast | 126.727 | ≤ 150 ns | met (stretch) |
| ff_hot_1v62 | temp=125.0 vdd=1.62 | channel | function | 0.0 | ≤ 0 | met |
| ff_hot_1v62 | temp=125.0 vdd=1.62 | monitor | monitor_threshold | 1.204562 | ≤ 1.55 V | met |
| ff_hot_1v62 | code=16 temp=125.0 vdd=1.62 | dip | dip_hold | 0.0 | ≤ 0 us | met |
| ff_hot_1v62 | code=31 temp=125.0 vdd=1.62 | dip | dip_hold | 0.0 | ≤ 0 us | met |
| ff_hot_1v62 | code=16 temp=125.0 vdd=1.62 | dip | dip_recovery | 0.0 | ≤ 0 | met |
| ff_hot_1v62 | code=31 temp=125.0 vdd=1.62 | dip | dip_recovery | 0.0 | ≤ 0 | met |
| ff_cold_1v98 | code=0 temp=-40.0 vdd=1.98 | startup | powerup_above | 0.0 | ≤ 0 | met |
| ff_cold_1v98 | code=31 temp=-40.0 vdd=1.98 | startup | powerup_above | 0.0 | ≤ 0 | met |
| ff_cold_1v98 | code=0 temp=-40.0 vdd=1.98 | startup | powerup_hold | 0.0 | ≤ 0 us | met |
| ff_cold_1v98 | code=16 temp=-40.0 vdd=1.98 | startup | powerup_hold | 0.0 | ≤ 0 us | met |
| ff_cold_1v98 | code=31 temp=-40.0 vdd=1.98 | startup | powerup_hold | 0.0 | ≤ 0 us | met |
| ff_cold_1v98 | temp=-40.0 vdd=1.98 | startup | startup | 0.3906 | ≤ 50 us | met |
| ff_cold_1v98 | temp=-40.0 vdd=1.98 | trimdac | trim_range | 13.21 | ≥ 15 mV | missed, for information, since the row holds at 27 C |
| ff_cold_1v98 | temp=-40.0 vdd=1.98 | trimdac | trim_step | 0.89 | ≤ 1.2 mV | met, for information, since the row holds at 27 C |
| ff_cold_1v98 | temp=-40.0 vdd=1.98 | hyst | hysteresis | 15.7 | ≥ 10 and ≤ 20 mV | met |
| ff_cold_1v98 | temp=-40.0 vdd=1.98 | delay | delay | 169.117 | ≤ 300 ns | met |
| ff_cold_1v98 | temp=-40.0 vdd=1.98 | delay | delay_fast | 169.117 | ≤ 150 ns | missed (stretch) |
| ff_cold_1v98 | temp=-40.0 vdd=1.98 | channel | function | 0.0 | ≤ 0 | met |
| ff_cold_1v98 | temp=-40.0 vdd=1.98 | monitor | monitor_threshold | 1.431249 | ≤ 1.55 V | met |
| ff_cold_1v98 | code=16 temp=-40.0 vdd=1.98 | dip | dip_hold | 0.0 | ≤ 0 us | met |
| ff_cold_1v98 | code=31 temp=-40.0 vdd=1.98 | dip | dip_hold | 0.0 | ≤ 0 us | met |
| ff_cold_1v98 | code=16 temp=-40.0 vdd=1.98 | dip | dip_recovery | 0.0 | ≤ 0 | met |
| ff_cold_1v98 | code=31 temp=-40.0 vdd=1.98 | dip | dip_recovery | 0.0 | ≤ 0 | met |
| ss_rclow_1v62 | code=0 vdd=1.62 | startup | powerup_above | 0.0 | ≤ 0 | met |
| ss_rclow_1v62 | code=31 vdd=1.62 | startup | powerup_above | 0.0 | ≤ 0 | met |
| ss_rclow_1v62 | code=0 vdd=1.62 | startup | powerup_hold | 0.0 | ≤ 0 us | met |
| ss_rclow_1v62 | code=16 vdd=1.62 | startup | powerup_hold | 0.0 | ≤ 0 us | met |
| ss_rclow_1v62 | code=31 vdd=1.62 | startup | powerup_hold | 0.0 | ≤ 0 us | met |
| ss_rclow_1v62 | vdd=1.62 | startup | startup | 0.578 | ≤ 50 us | met |
| ss_rclow_1v62 | temp=27 vdd=1.62 | trimdac | trim_range | 16.17 | ≥ 15 mV | met |
| ss_rclow_1v62 | temp=27 vdd=1.62 | trimdac | trim_step | 1.09 | ≤ 1.2 mV | met |
| ss_rclow_1v62 | temp=-40 vdd=1.62 | hyst | hysteresis | 14.58 | ≥ 10 and ≤ 20 mV | met |
| ss_rclow_1v62 | temp=125 vdd=1.62 | hyst | hysteresis | 16.5 | ≥ 10 and ≤ 20 mV | met |
| ss_rclow_1v62 | temp=-40 vdd=1.62 | delay | delay | 133.356 | ≤ 300 ns | met |
| ss_rclow_1v62 | temp=125 vdd=1.62 | delay | delay | 124.791 | ≤ 300 ns | met |
| ss_rclow_1v62 | temp=-40 vdd=1.62 | delay | delay_fast | 133.356 | ≤ 150 ns | met (stretch) |
| ss_rclow_1v62 | temp=125 vdd=1.62 | delay | delay_fast | 124.791 | ≤ 150 ns | met (stretch) |
| ss_rclow_1v62 | vdd=1.62 | channel | function | 0.0 | ≤ 0 | met |
| ss_rclow_1v62 | temp=-40 vdd=1.62 | monitor | monitor_threshold | 1.526249 | ≤ 1.55 V | met |
| ss_rclow_1v62 | temp=125 vdd=1.62 | monitor | monitor_threshold | 1.318807 | ≤ 1.55 V | met |
| ss_rclow_1v62 | temp=27 vdd=1.62 | monitor | monitor_threshold | 1.438749 | ≤ 1.55 V | met |
| ss_rclow_1v62 | code=16 vdd=1.62 | dip | dip_hold | 0.0 | ≤ 0 us | met |
| ss_rclow_1v62 | code=31 vdd=1.62 | dip | dip_hold | 0.0 | ≤ 0 us | met |
| ss_rclow_1v62 | code=16 vdd=1.62 | dip | dip_recovery | 0.0 | ≤ 0 | met |
| ss_rclow_1v62 | code=31 vdd=1.62 | dip | dip_recovery | 0.0 | ≤ 0 | met |
| ss_rclow_1v98 | code=0 vdd=1.98 | startup | powerup_above | 0.0 | ≤ 0 | met |
| ss_rclow_1v98 | code=31 vdd=1.98 | startup | powerup_above | 0.0 | ≤ 0 | met |
| ss_rclow_1v98 | code=0 vdd=1.98 | startup | powerup_hold | 0.0 | ≤ 0 us | met |
| ss_rclow_1v98 | code=16 vdd=1.98 | startup | powerup_hold | 0.0 | ≤ 0 us | met |
| ss_rclow_1v98 | code=31 vdd=1.98 | startup | powerup_hold | 0.0 | ≤ 0 us | met |
| ss_rclow_1v98 | vdd=1.98 | startup | startup | 0.4156 | ≤ 50 us | met |
| ss_rclow_1v98 | temp=27 vdd=1.98 | trimdac | trim_range | 16.43 | ≥ 15 mV | met |
| ss_rclow_1v98 | temp=27 vdd=1.98 | trimdac | trim_step | 1.11 | ≤ 1.2 mV | met |
| ss_rclow_1v98 | temp=-40 vdd=1.98 | hyst | hysteresis | 15.24 | ≥ 10 and ≤ 20 mV | met |
| ss_rclow_1v98 | temp=125 vdd=1.98 | hyst | hysteresis | 16.68 | ≥ 10 and ≤ 20 mV | met |
| ss_rclow_1v98 | temp=-40 vdd=1.98 | delay | delay | 148.919 | ≤ 300 ns | met |
| ss_rclow_1v98 | temp=125 vdd=1.98 | delay | delay | 138.216 | ≤ 300 ns | met |
| ss_rclow_1v98 | temp=-40 vdd=1.98 | delay | delay_fast | 148.919 | ≤ 150 ns | met (stretch) |
| ss_rclow_1v98 | temp=125 vdd=1.98 | delay | delay_fast | 138.216 | ≤ 150 ns | met (stretch) |
| ss_rclow_1v98 | vdd=1.98 | channel | function | 0.0 | ≤ 0 | met |
| ss_rclow_1v98 | temp=-40 vdd=1.98 | monitor | monitor_threshold | 1.526249 | ≤ 1.55 V | met |
| ss_rclow_1v98 | temp=125 vdd=1.98 | monitor | monitor_threshold | 1.318807 | ≤ 1.55 V | met |
| ss_rclow_1v98 | temp=27 vdd=1.98 | monitor | monitor_threshold | 1.438749 | ≤ 1.55 V | met |
| ss_rclow_1v98 | code=16 vdd=1.98 | dip | dip_hold | 0.0 | ≤ 0 us | met |
| ss_rclow_1v98 | code=31 vdd=1.98 | dip | dip_hold | 0.0 | ≤ 0 us | met |
| ss_rclow_1v98 | code=16 vdd=1.98 | dip | dip_recovery | 0.0 | ≤ 0 | met |
| ss_rclow_1v98 | code=31 vdd=1.98 | dip | dip_recovery | 0.0 | ≤ 0 | met |
| ff_rchigh_1v62 | code=0 vdd=1.62 | startup | powerup_above | 0.0 | ≤ 0 | met |
| ff_rchigh_1v62 | code=31 vdd=1.62 | startup | powerup_above | 0.0 | ≤ 0 | met |
| ff_rchigh_1v62 | code=0 vdd=1.62 | startup | powerup_hold | 0.0 | ≤ 0 us | met |
| ff_rchigh_1v62 | code=16 vdd=1.62 | startup | powerup_hold | 0.0 | ≤ 0 us | met |
| ff_rchigh_1v62 | code=31 vdd=1.62 | startup | powerup_hold | 0.0 | ≤ 0 us | met |
| ff_rchigh_1v62 | vdd=1.62 | startup | startup | 0.60128 | ≤ 50 us | met |
| ff_rchigh_1v62 | temp=27 vdd=1.62 | trimdac | trim_range | 15.91 | ≥ 15 mV | met |
| ff_rchigh_1v62 | temp=27 vdd=1.62 | trimdac | trim_step | 1.07 | ≤ 1.2 mV | met |
| ff_rchigh_1v62 | temp=-40 vdd=1.62 | hyst | hysteresis | 15.4 | ≥ 10 and ≤ 20 mV | met |
| ff_rchigh_1v62 | temp=125 vdd=1.62 | hyst | hysteresis | 14.18 | ≥ 10 and ≤ 20 mV | met |
| ff_rchigh_1v62 | temp=-40 vdd=1.62 | delay | delay | 206.915 | ≤ 300 ns | met |
| ff_rchigh_1v62 | temp=125 vdd=1.62 | delay | delay | 170.672 | ≤ 300 ns | met |
| ff_rchigh_1v62 | temp=-40 vdd=1.62 | delay | delay_fast | 206.915 | ≤ 150 ns | missed (stretch) |
| ff_rchigh_1v62 | temp=125 vdd=1.62 | delay | delay_fast | 170.672 | ≤ 150 ns | missed (stretch) |
| ff_rchigh_1v62 | vdd=1.62 | channel | function | 0.0 | ≤ 0 | met |
| ff_rchigh_1v62 | temp=-40 vdd=1.62 | monitor | monitor_threshold | 1.398752 | ≤ 1.55 V | met |
| ff_rchigh_1v62 | temp=125 vdd=1.62 | monitor | monitor_threshold | 1.162088 | ≤ 1.55 V | met |
| ff_rchigh_1v62 | temp=27 vdd=1.62 | monitor | monitor_threshold | 1.298754 | ≤ 1.55 V | met |
| ff_rchigh_1v62 | code=16 vdd=1.62 | dip | dip_hold | 0.0 | ≤ 0 us | met |
| ff_rchigh_1v62 | code=31 vdd=1.62 | dip | dip_hold | 0.0 | ≤ 0 us | met |
| ff_rchigh_1v62 | code=16 vdd=1.62 | dip | dip_recovery | 0.0 | ≤ 0 | met |
| ff_rchigh_1v62 | code=31 vdd=1.62 | dip | dip_recovery | 0.0 | ≤ 0 | met |
| ff_rchigh_1v98 | code=0 vdd=1.98 | startup | powerup_above | 0.0 | ≤ 0 | met |
| ff_rchigh_1v98 | code=31 vdd=1.98 | startup | powerup_above | 0.0 | ≤ 0 | met |
| ff_rchigh_1v98 | code=0 vdd=1.98 | startup | powerup_hold | 0.0 | ≤ 0 us | met |
| ff_rchigh_1v98 | code=16 vdd=1.98 | startup | powerup_hold | 0.0 | ≤ 0 us | met |
| ff_rchigh_1v98 | code=31 vdd=1.98 | startup | powerup_hold | 0.0 | ≤ 0 us | met |
| ff_rchigh_1v98 | vdd=1.98 | startup | startup | 0.447 | ≤ 50 us | met |
| ff_rchigh_1v98 | temp=27 vdd=1.98 | trimdac | trim_range | 16.07 | ≥ 15 mV | met |
| ff_rchigh_1v98 | temp=27 vdd=1.98 | trimdac | trim_step | 1.09 | ≤ 1.2 mV | met |
| ff_rchigh_1v98 | temp=-40 vdd=1.98 | hyst | hysteresis | 15.6 | ≥ 10 and ≤ 20 mV | met |
| ff_rchigh_1v98 | temp=125 vdd=1.98 | hyst | hysteresis | 14.22 | ≥ 10 and ≤ 20 mV | met |
| ff_rchigh_1v98 | temp=-40 vdd=1.98 | delay | delay | 235.18 | ≤ 300 ns | met |
| ff_rchigh_1v98 | temp=125 vdd=1.98 | delay | delay | 250.218 | ≤ 300 ns | met |
| ff_rchigh_1v98 | temp=-40 vdd=1.98 | delay | delay_fast | 235.18 | ≤ 150 ns | missed (stretch) |
| ff_rchigh_1v98 | temp=125 vdd=1.98 | delay | delay_fast | 250.218 | ≤ 150 ns | missed (stretch) |
| ff_rchigh_1v98 | vdd=1.98 | channel | function | 0.0 | ≤ 0 | met |
| ff_rchigh_1v98 | temp=-40 vdd=1.98 | monitor | monitor_threshold | 1.398752 | ≤ 1.55 V | met |
| ff_rchigh_1v98 | temp=125 vdd=1.98 | monitor | monitor_threshold | 1.162088 | ≤ 1.55 V | met |
| ff_rchigh_1v98 | temp=27 vdd=1.98 | monitor | monitor_threshold | 1.298754 | ≤ 1.55 V | met |
| ff_rchigh_1v98 | code=16 vdd=1.98 | dip | dip_hold | 0.0 | ≤ 0 us | met |
| ff_rchigh_1v98 | code=31 vdd=1.98 | dip | dip_hold | 0.0 | ≤ 0 us | met |
| ff_rchigh_1v98 | code=16 vdd=1.98 | dip | dip_recovery | 0.0 | ≤ 0 | met |
| ff_rchigh_1v98 | code=31 vdd=1.98 | dip | dip_recovery | 0.0 | ≤ 0 | met |

## Misses

- trim_step at ss_hot_1v62 temp=125.0 vdd=1.62 is 1.41 against ≤ 1.2 mV, missed, for information, since the row holds at 27 C.
- delay_fast at ss_hot_1v62 temp=125.0 vdd=1.62 is 161.46 against ≤ 150 ns, missed (stretch).
- trim_step at ff_hot_1v62 temp=125.0 vdd=1.62 is 1.37 against ≤ 1.2 mV, missed, for information, since the row holds at 27 C.
- trim_range at ff_cold_1v98 temp=-40.0 vdd=1.98 is 13.21 against ≥ 15 mV, missed, for information, since the row holds at 27 C.
- delay_fast at ff_cold_1v98 temp=-40.0 vdd=1.98 is 169.117 against ≤ 150 ns, missed (stretch).
- delay_fast at ff_rchigh_1v62 temp=-40 vdd=1.62 is 206.915 against ≤ 150 ns, missed (stretch).
- delay_fast at ff_rchigh_1v62 temp=125 vdd=1.62 is 170.672 against ≤ 150 ns, missed (stretch).
- delay_fast at ff_rchigh_1v98 temp=-40 vdd=1.98 is 235.18 against ≤ 150 ns, missed (stretch).
- delay_fast at ff_rchigh_1v98 temp=125 vdd=1.98 is 250.218 against ≤ 150 ns, missed (stretch).
