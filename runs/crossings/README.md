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

The record was made by `make crossings` on commit a069716, with no uncommitted change to tracked files,
and this file was written from it by tb/records/collect.py.
The simulations took 7018 s of wall time on five workers.
values.csv is copied from signoff's spec/values.csv of each run, and figures.csv holds
every figure that the benches printed once.

## Results

| Crossing | Conditions | Bench | Row | Figure | Limit | Status |
|---|---|---|---|---|---|---|
| ss_hot_1v62 | code=0 temp=125.0 vdd=1.62 | startup | powerup_above | 0.0 | ≤ 0 | met |
| ss_hot_1v62 | code=31 temp=125.0 vdd=1.62 | startup | powerup_above | 0.0 | ≤ 0 | met |
| ss_hot_1v62 | code=0 temp=125.0 vdd=1.62 | startup | powerup_hold | 0.0 | ≤ 0 us | met |
| ss_hot_1v62 | code=24 temp=125.0 vdd=1.62 | startup | powerup_hold | 0.0 | ≤ 0 us | met |
| ss_hot_1v62 | code=31 temp=125.0 vdd=1.62 | startup | powerup_hold | 0.0 | ≤ 0 us | met |
| ss_hot_1v62 | temp=125.0 vdd=1.62 | startup | powerup_hold_mid | 0.0 | ≤ 0 us | met |
| ss_hot_1v62 | temp=125.0 vdd=1.62 | startup | startup | 1.4948304 | ≤ 50 us | met |
| ss_hot_1v62 | temp=125.0 vdd=1.62 | trimdac | trim_range | 15.75 | ≥ 15 mV | met, for information, since the row holds at 27 C |
| ss_hot_1v62 | temp=125.0 vdd=1.62 | trimdac | trim_step | 1.065 | ≤ 1.2 mV | met, for information, since the row holds at 27 C |
| ss_hot_1v62 | temp=125.0 vdd=1.62 | hyst | hysteresis | 13.42 | ≥ 10 and ≤ 20 mV | met |
| ss_hot_1v62 | temp=125.0 vdd=1.62 | delay | delay | 150.706 | ≤ 300 ns | met |
| ss_hot_1v62 | temp=125.0 vdd=1.62 | delay | delay_fast | 150.706 | ≤ 150 ns | missed (stretch) |
| ss_hot_1v62 | temp=125.0 vdd=1.62 | channel | function | 0.0 | ≤ 0 | met |
| ss_hot_1v62 | temp=125.0 vdd=1.62 sample 1 | monitor | monitor_floor | 1.377115 | ≥ 1.12 V | met |
| ss_hot_1v62 | temp=125.0 vdd=1.62 sample 10 | monitor | monitor_floor | 1.3368 | ≥ 1.12 V | met |
| ss_hot_1v62 | temp=125.0 vdd=1.62 sample 11 | monitor | monitor_floor | 1.33945 | ≥ 1.12 V | met |
| ss_hot_1v62 | temp=125.0 vdd=1.62 sample 12 | monitor | monitor_floor | 1.34883 | ≥ 1.12 V | met |
| ss_hot_1v62 | temp=125.0 vdd=1.62 sample 13 | monitor | monitor_floor | 1.35477 | ≥ 1.12 V | met |
| ss_hot_1v62 | temp=125.0 vdd=1.62 sample 14 | monitor | monitor_floor | 1.37227 | ≥ 1.12 V | met |
| ss_hot_1v62 | temp=125.0 vdd=1.62 sample 15 | monitor | monitor_floor | 1.357575 | ≥ 1.12 V | met |
| ss_hot_1v62 | temp=125.0 vdd=1.62 sample 16 | monitor | monitor_floor | 1.34571 | ≥ 1.12 V | met |
| ss_hot_1v62 | temp=125.0 vdd=1.62 sample 17 | monitor | monitor_floor | 1.35649 | ≥ 1.12 V | met |
| ss_hot_1v62 | temp=125.0 vdd=1.62 sample 18 | monitor | monitor_floor | 1.36008 | ≥ 1.12 V | met |
| ss_hot_1v62 | temp=125.0 vdd=1.62 sample 19 | monitor | monitor_floor | 1.35211 | ≥ 1.12 V | met |
| ss_hot_1v62 | temp=125.0 vdd=1.62 sample 2 | monitor | monitor_floor | 1.349925 | ≥ 1.12 V | met |
| ss_hot_1v62 | temp=125.0 vdd=1.62 sample 20 | monitor | monitor_floor | 1.351015 | ≥ 1.12 V | met |
| ss_hot_1v62 | temp=125.0 vdd=1.62 sample 3 | monitor | monitor_floor | 1.347425 | ≥ 1.12 V | met |
| ss_hot_1v62 | temp=125.0 vdd=1.62 sample 4 | monitor | monitor_floor | 1.37008 | ≥ 1.12 V | met |
| ss_hot_1v62 | temp=125.0 vdd=1.62 sample 5 | monitor | monitor_floor | 1.357115 | ≥ 1.12 V | met |
| ss_hot_1v62 | temp=125.0 vdd=1.62 sample 6 | monitor | monitor_floor | 1.33945 | ≥ 1.12 V | met |
| ss_hot_1v62 | temp=125.0 vdd=1.62 sample 7 | monitor | monitor_floor | 1.367265 | ≥ 1.12 V | met |
| ss_hot_1v62 | temp=125.0 vdd=1.62 sample 8 | monitor | monitor_floor | 1.34665 | ≥ 1.12 V | met |
| ss_hot_1v62 | temp=125.0 vdd=1.62 sample 9 | monitor | monitor_floor | 1.34649 | ≥ 1.12 V | met |
| ss_hot_1v62 | temp=125.0 vdd=1.62 | monitor | monitor_threshold | 1.35477 | ≤ 1.55 V | met |
| ss_hot_1v62 | temp=125.0 vdd=1.62 sample 1 | monitor | monitor_threshold_samples | 1.377115 | ≤ 1.55 V | met |
| ss_hot_1v62 | temp=125.0 vdd=1.62 sample 10 | monitor | monitor_threshold_samples | 1.3368 | ≤ 1.55 V | met |
| ss_hot_1v62 | temp=125.0 vdd=1.62 sample 11 | monitor | monitor_threshold_samples | 1.33945 | ≤ 1.55 V | met |
| ss_hot_1v62 | temp=125.0 vdd=1.62 sample 12 | monitor | monitor_threshold_samples | 1.34883 | ≤ 1.55 V | met |
| ss_hot_1v62 | temp=125.0 vdd=1.62 sample 13 | monitor | monitor_threshold_samples | 1.35477 | ≤ 1.55 V | met |
| ss_hot_1v62 | temp=125.0 vdd=1.62 sample 14 | monitor | monitor_threshold_samples | 1.37227 | ≤ 1.55 V | met |
| ss_hot_1v62 | temp=125.0 vdd=1.62 sample 15 | monitor | monitor_threshold_samples | 1.357575 | ≤ 1.55 V | met |
| ss_hot_1v62 | temp=125.0 vdd=1.62 sample 16 | monitor | monitor_threshold_samples | 1.34571 | ≤ 1.55 V | met |
| ss_hot_1v62 | temp=125.0 vdd=1.62 sample 17 | monitor | monitor_threshold_samples | 1.35649 | ≤ 1.55 V | met |
| ss_hot_1v62 | temp=125.0 vdd=1.62 sample 18 | monitor | monitor_threshold_samples | 1.36008 | ≤ 1.55 V | met |
| ss_hot_1v62 | temp=125.0 vdd=1.62 sample 19 | monitor | monitor_threshold_samples | 1.35211 | ≤ 1.55 V | met |
| ss_hot_1v62 | temp=125.0 vdd=1.62 sample 2 | monitor | monitor_threshold_samples | 1.349925 | ≤ 1.55 V | met |
| ss_hot_1v62 | temp=125.0 vdd=1.62 sample 20 | monitor | monitor_threshold_samples | 1.351015 | ≤ 1.55 V | met |
| ss_hot_1v62 | temp=125.0 vdd=1.62 sample 3 | monitor | monitor_threshold_samples | 1.347425 | ≤ 1.55 V | met |
| ss_hot_1v62 | temp=125.0 vdd=1.62 sample 4 | monitor | monitor_threshold_samples | 1.37008 | ≤ 1.55 V | met |
| ss_hot_1v62 | temp=125.0 vdd=1.62 sample 5 | monitor | monitor_threshold_samples | 1.357115 | ≤ 1.55 V | met |
| ss_hot_1v62 | temp=125.0 vdd=1.62 sample 6 | monitor | monitor_threshold_samples | 1.33945 | ≤ 1.55 V | met |
| ss_hot_1v62 | temp=125.0 vdd=1.62 sample 7 | monitor | monitor_threshold_samples | 1.367265 | ≤ 1.55 V | met |
| ss_hot_1v62 | temp=125.0 vdd=1.62 sample 8 | monitor | monitor_threshold_samples | 1.34665 | ≤ 1.55 V | met |
| ss_hot_1v62 | temp=125.0 vdd=1.62 sample 9 | monitor | monitor_threshold_samples | 1.34649 | ≤ 1.55 V | met |
| ss_hot_1v62 | code=0 temp=125.0 vdd=1.62 | dip | dip_hold | 0.0 | ≤ 0 us | met |
| ss_hot_1v62 | code=16 temp=125.0 vdd=1.62 | dip | dip_hold | 0.0 | ≤ 0 us | met |
| ss_hot_1v62 | code=31 temp=125.0 vdd=1.62 | dip | dip_hold | 0.0 | ≤ 0 us | met |
| ss_hot_1v62 | code=0 temp=125.0 vdd=1.62 | dip | dip_recovery | 0.0 | ≤ 0 | met |
| ss_hot_1v62 | code=16 temp=125.0 vdd=1.62 | dip | dip_recovery | 0.0 | ≤ 0 | met |
| ss_hot_1v62 | code=31 temp=125.0 vdd=1.62 | dip | dip_recovery | 0.0 | ≤ 0 | met |
| ff_hot_1v62 | code=0 temp=125.0 vdd=1.62 | startup | powerup_above | 0.0 | ≤ 0 | met |
| ff_hot_1v62 | code=31 temp=125.0 vdd=1.62 | startup | powerup_above | 0.0 | ≤ 0 | met |
| ff_hot_1v62 | code=0 temp=125.0 vdd=1.62 | startup | powerup_hold | 0.0 | ≤ 0 us | met |
| ff_hot_1v62 | code=24 temp=125.0 vdd=1.62 | startup | powerup_hold | 0.0 | ≤ 0 us | met |
| ff_hot_1v62 | code=31 temp=125.0 vdd=1.62 | startup | powerup_hold | 0.0 | ≤ 0 us | met |
| ff_hot_1v62 | temp=125.0 vdd=1.62 | startup | powerup_hold_mid | 0.0 | ≤ 0 us | met |
| ff_hot_1v62 | temp=125.0 vdd=1.62 | startup | startup | 1.1906 | ≤ 50 us | met |
| ff_hot_1v62 | temp=125.0 vdd=1.62 | trimdac | trim_range | 15.62 | ≥ 15 mV | met, for information, since the row holds at 27 C |
| ff_hot_1v62 | temp=125.0 vdd=1.62 | trimdac | trim_step | 1.055 | ≤ 1.2 mV | met, for information, since the row holds at 27 C |
| ff_hot_1v62 | temp=125.0 vdd=1.62 | hyst | hysteresis | 14.84 | ≥ 10 and ≤ 20 mV | met |
| ff_hot_1v62 | temp=125.0 vdd=1.62 | delay | delay | 119.962 | ≤ 300 ns | met |
| ff_hot_1v62 | temp=125.0 vdd=1.62 | delay | delay_fast | 119.962 | ≤ 150 ns | met (stretch) |
| ff_hot_1v62 | temp=125.0 vdd=1.62 | channel | function | 0.0 | ≤ 0 | met |
| ff_hot_1v62 | temp=125.0 vdd=1.62 sample 1 | monitor | monitor_floor | 1.38898 | ≥ 1.12 V | met |
| ff_hot_1v62 | temp=125.0 vdd=1.62 sample 10 | monitor | monitor_floor | 1.34602 | ≥ 1.12 V | met |
| ff_hot_1v62 | temp=125.0 vdd=1.62 sample 11 | monitor | monitor_floor | 1.35086 | ≥ 1.12 V | met |
| ff_hot_1v62 | temp=125.0 vdd=1.62 sample 12 | monitor | monitor_floor | 1.36148 | ≥ 1.12 V | met |
| ff_hot_1v62 | temp=125.0 vdd=1.62 sample 13 | monitor | monitor_floor | 1.36664 | ≥ 1.12 V | met |
| ff_hot_1v62 | temp=125.0 vdd=1.62 sample 14 | monitor | monitor_floor | 1.382735 | ≥ 1.12 V | met |
| ff_hot_1v62 | temp=125.0 vdd=1.62 sample 15 | monitor | monitor_floor | 1.36805 | ≥ 1.12 V | met |
| ff_hot_1v62 | temp=125.0 vdd=1.62 sample 16 | monitor | monitor_floor | 1.35727 | ≥ 1.12 V | met |
| ff_hot_1v62 | temp=125.0 vdd=1.62 sample 17 | monitor | monitor_floor | 1.36742 | ≥ 1.12 V | met |
| ff_hot_1v62 | temp=125.0 vdd=1.62 sample 18 | monitor | monitor_floor | 1.37117 | ≥ 1.12 V | met |
| ff_hot_1v62 | temp=125.0 vdd=1.62 sample 19 | monitor | monitor_floor | 1.36398 | ≥ 1.12 V | met |
| ff_hot_1v62 | temp=125.0 vdd=1.62 sample 2 | monitor | monitor_floor | 1.35946 | ≥ 1.12 V | met |
| ff_hot_1v62 | temp=125.0 vdd=1.62 sample 20 | monitor | monitor_floor | 1.3607 | ≥ 1.12 V | met |
| ff_hot_1v62 | temp=125.0 vdd=1.62 sample 3 | monitor | monitor_floor | 1.35946 | ≥ 1.12 V | met |
| ff_hot_1v62 | temp=125.0 vdd=1.62 sample 4 | monitor | monitor_floor | 1.381325 | ≥ 1.12 V | met |
| ff_hot_1v62 | temp=125.0 vdd=1.62 sample 5 | monitor | monitor_floor | 1.36961 | ≥ 1.12 V | met |
| ff_hot_1v62 | temp=125.0 vdd=1.62 sample 6 | monitor | monitor_floor | 1.351015 | ≥ 1.12 V | met |
| ff_hot_1v62 | temp=125.0 vdd=1.62 sample 7 | monitor | monitor_floor | 1.37899 | ≥ 1.12 V | met |
| ff_hot_1v62 | temp=125.0 vdd=1.62 sample 8 | monitor | monitor_floor | 1.359145 | ≥ 1.12 V | met |
| ff_hot_1v62 | temp=125.0 vdd=1.62 sample 9 | monitor | monitor_floor | 1.35789 | ≥ 1.12 V | met |
| ff_hot_1v62 | temp=125.0 vdd=1.62 | monitor | monitor_threshold | 1.366175 | ≤ 1.55 V | met |
| ff_hot_1v62 | temp=125.0 vdd=1.62 sample 1 | monitor | monitor_threshold_samples | 1.38898 | ≤ 1.55 V | met |
| ff_hot_1v62 | temp=125.0 vdd=1.62 sample 10 | monitor | monitor_threshold_samples | 1.34602 | ≤ 1.55 V | met |
| ff_hot_1v62 | temp=125.0 vdd=1.62 sample 11 | monitor | monitor_threshold_samples | 1.35086 | ≤ 1.55 V | met |
| ff_hot_1v62 | temp=125.0 vdd=1.62 sample 12 | monitor | monitor_threshold_samples | 1.36148 | ≤ 1.55 V | met |
| ff_hot_1v62 | temp=125.0 vdd=1.62 sample 13 | monitor | monitor_threshold_samples | 1.36664 | ≤ 1.55 V | met |
| ff_hot_1v62 | temp=125.0 vdd=1.62 sample 14 | monitor | monitor_threshold_samples | 1.382735 | ≤ 1.55 V | met |
| ff_hot_1v62 | temp=125.0 vdd=1.62 sample 15 | monitor | monitor_threshold_samples | 1.36805 | ≤ 1.55 V | met |
| ff_hot_1v62 | temp=125.0 vdd=1.62 sample 16 | monitor | monitor_threshold_samples | 1.35727 | ≤ 1.55 V | met |
| ff_hot_1v62 | temp=125.0 vdd=1.62 sample 17 | monitor | monitor_threshold_samples | 1.36742 | ≤ 1.55 V | met |
| ff_hot_1v62 | temp=125.0 vdd=1.62 sample 18 | monitor | monitor_threshold_samples | 1.37117 | ≤ 1.55 V | met |
| ff_hot_1v62 | temp=125.0 vdd=1.62 sample 19 | monitor | monitor_threshold_samples | 1.36398 | ≤ 1.55 V | met |
| ff_hot_1v62 | temp=125.0 vdd=1.62 sample 2 | monitor | monitor_threshold_samples | 1.35946 | ≤ 1.55 V | met |
| ff_hot_1v62 | temp=125.0 vdd=1.62 sample 20 | monitor | monitor_threshold_samples | 1.3607 | ≤ 1.55 V | met |
| ff_hot_1v62 | temp=125.0 vdd=1.62 sample 3 | monitor | monitor_threshold_samples | 1.35946 | ≤ 1.55 V | met |
| ff_hot_1v62 | temp=125.0 vdd=1.62 sample 4 | monitor | monitor_threshold_samples | 1.381325 | ≤ 1.55 V | met |
| ff_hot_1v62 | temp=125.0 vdd=1.62 sample 5 | monitor | monitor_threshold_samples | 1.36961 | ≤ 1.55 V | met |
| ff_hot_1v62 | temp=125.0 vdd=1.62 sample 6 | monitor | monitor_threshold_samples | 1.351015 | ≤ 1.55 V | met |
| ff_hot_1v62 | temp=125.0 vdd=1.62 sample 7 | monitor | monitor_threshold_samples | 1.37899 | ≤ 1.55 V | met |
| ff_hot_1v62 | temp=125.0 vdd=1.62 sample 8 | monitor | monitor_threshold_samples | 1.359145 | ≤ 1.55 V | met |
| ff_hot_1v62 | temp=125.0 vdd=1.62 sample 9 | monitor | monitor_threshold_samples | 1.35789 | ≤ 1.55 V | met |
| ff_hot_1v62 | code=0 temp=125.0 vdd=1.62 | dip | dip_hold | 0.0 | ≤ 0 us | met |
| ff_hot_1v62 | code=16 temp=125.0 vdd=1.62 | dip | dip_hold | 0.0 | ≤ 0 us | met |
| ff_hot_1v62 | code=31 temp=125.0 vdd=1.62 | dip | dip_hold | 0.0 | ≤ 0 us | met |
| ff_hot_1v62 | code=0 temp=125.0 vdd=1.62 | dip | dip_recovery | 0.0 | ≤ 0 | met |
| ff_hot_1v62 | code=16 temp=125.0 vdd=1.62 | dip | dip_recovery | 0.0 | ≤ 0 | met |
| ff_hot_1v62 | code=31 temp=125.0 vdd=1.62 | dip | dip_recovery | 0.0 | ≤ 0 | met |
| ff_cold_1v98 | code=0 temp=-40.0 vdd=1.98 | startup | powerup_above | 0.0 | ≤ 0 | met |
| ff_cold_1v98 | code=31 temp=-40.0 vdd=1.98 | startup | powerup_above | 0.0 | ≤ 0 | met |
| ff_cold_1v98 | code=0 temp=-40.0 vdd=1.98 | startup | powerup_hold | 0.0 | ≤ 0 us | met |
| ff_cold_1v98 | code=24 temp=-40.0 vdd=1.98 | startup | powerup_hold | 0.0 | ≤ 0 us | met |
| ff_cold_1v98 | code=31 temp=-40.0 vdd=1.98 | startup | powerup_hold | 0.0 | ≤ 0 us | met |
| ff_cold_1v98 | temp=-40.0 vdd=1.98 | startup | powerup_hold_mid | 0.0 | ≤ 0 us | met |
| ff_cold_1v98 | temp=-40.0 vdd=1.98 | startup | startup | 1.028 | ≤ 50 us | met |
| ff_cold_1v98 | temp=-40.0 vdd=1.98 | trimdac | trim_range | 16.02 | ≥ 15 mV | met, for information, since the row holds at 27 C |
| ff_cold_1v98 | temp=-40.0 vdd=1.98 | trimdac | trim_step | 1.085 | ≤ 1.2 mV | met, for information, since the row holds at 27 C |
| ff_cold_1v98 | temp=-40.0 vdd=1.98 | hyst | hysteresis | 15.58 | ≥ 10 and ≤ 20 mV | met |
| ff_cold_1v98 | temp=-40.0 vdd=1.98 | delay | delay | 175.568 | ≤ 300 ns | met |
| ff_cold_1v98 | temp=-40.0 vdd=1.98 | delay | delay_fast | 175.568 | ≤ 150 ns | missed (stretch) |
| ff_cold_1v98 | temp=-40.0 vdd=1.98 | channel | function | 0.0 | ≤ 0 | met |
| ff_cold_1v98 | temp=-40.0 vdd=1.98 sample 1 | monitor | monitor_floor | 1.469765 | ≥ 1.12 V | met |
| ff_cold_1v98 | temp=-40.0 vdd=1.98 sample 10 | monitor | monitor_floor | 1.428365 | ≥ 1.12 V | met |
| ff_cold_1v98 | temp=-40.0 vdd=1.98 sample 11 | monitor | monitor_floor | 1.4318 | ≥ 1.12 V | met |
| ff_cold_1v98 | temp=-40.0 vdd=1.98 sample 12 | monitor | monitor_floor | 1.442115 | ≥ 1.12 V | met |
| ff_cold_1v98 | temp=-40.0 vdd=1.98 sample 13 | monitor | monitor_floor | 1.44758 | ≥ 1.12 V | met |
| ff_cold_1v98 | temp=-40.0 vdd=1.98 sample 14 | monitor | monitor_floor | 1.465235 | ≥ 1.12 V | met |
| ff_cold_1v98 | temp=-40.0 vdd=1.98 sample 15 | monitor | monitor_floor | 1.45008 | ≥ 1.12 V | met |
| ff_cold_1v98 | temp=-40.0 vdd=1.98 sample 16 | monitor | monitor_floor | 1.43836 | ≥ 1.12 V | met |
| ff_cold_1v98 | temp=-40.0 vdd=1.98 sample 17 | monitor | monitor_floor | 1.449295 | ≥ 1.12 V | met |
| ff_cold_1v98 | temp=-40.0 vdd=1.98 sample 18 | monitor | monitor_floor | 1.452885 | ≥ 1.12 V | met |
| ff_cold_1v98 | temp=-40.0 vdd=1.98 sample 19 | monitor | monitor_floor | 1.445235 | ≥ 1.12 V | met |
| ff_cold_1v98 | temp=-40.0 vdd=1.98 sample 2 | monitor | monitor_floor | 1.441175 | ≥ 1.12 V | met |
| ff_cold_1v98 | temp=-40.0 vdd=1.98 sample 20 | monitor | monitor_floor | 1.4432 | ≥ 1.12 V | met |
| ff_cold_1v98 | temp=-40.0 vdd=1.98 sample 3 | monitor | monitor_floor | 1.44008 | ≥ 1.12 V | met |
| ff_cold_1v98 | temp=-40.0 vdd=1.98 sample 4 | monitor | monitor_floor | 1.46352 | ≥ 1.12 V | met |
| ff_cold_1v98 | temp=-40.0 vdd=1.98 sample 5 | monitor | monitor_floor | 1.45008 | ≥ 1.12 V | met |
| ff_cold_1v98 | temp=-40.0 vdd=1.98 sample 6 | monitor | monitor_floor | 1.43164 | ≥ 1.12 V | met |
| ff_cold_1v98 | temp=-40.0 vdd=1.98 sample 7 | monitor | monitor_floor | 1.45977 | ≥ 1.12 V | met |
| ff_cold_1v98 | temp=-40.0 vdd=1.98 sample 8 | monitor | monitor_floor | 1.439145 | ≥ 1.12 V | met |
| ff_cold_1v98 | temp=-40.0 vdd=1.98 sample 9 | monitor | monitor_floor | 1.43867 | ≥ 1.12 V | met |
| ff_cold_1v98 | temp=-40.0 vdd=1.98 | monitor | monitor_threshold | 1.44742 | ≤ 1.55 V | met |
| ff_cold_1v98 | temp=-40.0 vdd=1.98 sample 1 | monitor | monitor_threshold_samples | 1.469765 | ≤ 1.55 V | met |
| ff_cold_1v98 | temp=-40.0 vdd=1.98 sample 10 | monitor | monitor_threshold_samples | 1.428365 | ≤ 1.55 V | met |
| ff_cold_1v98 | temp=-40.0 vdd=1.98 sample 11 | monitor | monitor_threshold_samples | 1.4318 | ≤ 1.55 V | met |
| ff_cold_1v98 | temp=-40.0 vdd=1.98 sample 12 | monitor | monitor_threshold_samples | 1.442115 | ≤ 1.55 V | met |
| ff_cold_1v98 | temp=-40.0 vdd=1.98 sample 13 | monitor | monitor_threshold_samples | 1.44758 | ≤ 1.55 V | met |
| ff_cold_1v98 | temp=-40.0 vdd=1.98 sample 14 | monitor | monitor_threshold_samples | 1.465235 | ≤ 1.55 V | met |
| ff_cold_1v98 | temp=-40.0 vdd=1.98 sample 15 | monitor | monitor_threshold_samples | 1.45008 | ≤ 1.55 V | met |
| ff_cold_1v98 | temp=-40.0 vdd=1.98 sample 16 | monitor | monitor_threshold_samples | 1.43836 | ≤ 1.55 V | met |
| ff_cold_1v98 | temp=-40.0 vdd=1.98 sample 17 | monitor | monitor_threshold_samples | 1.449295 | ≤ 1.55 V | met |
| ff_cold_1v98 | temp=-40.0 vdd=1.98 sample 18 | monitor | monitor_threshold_samples | 1.452885 | ≤ 1.55 V | met |
| ff_cold_1v98 | temp=-40.0 vdd=1.98 sample 19 | monitor | monitor_threshold_samples | 1.445235 | ≤ 1.55 V | met |
| ff_cold_1v98 | temp=-40.0 vdd=1.98 sample 2 | monitor | monitor_threshold_samples | 1.441175 | ≤ 1.55 V | met |
| ff_cold_1v98 | temp=-40.0 vdd=1.98 sample 20 | monitor | monitor_threshold_samples | 1.4432 | ≤ 1.55 V | met |
| ff_cold_1v98 | temp=-40.0 vdd=1.98 sample 3 | monitor | monitor_threshold_samples | 1.44008 | ≤ 1.55 V | met |
| ff_cold_1v98 | temp=-40.0 vdd=1.98 sample 4 | monitor | monitor_threshold_samples | 1.46352 | ≤ 1.55 V | met |
| ff_cold_1v98 | temp=-40.0 vdd=1.98 sample 5 | monitor | monitor_threshold_samples | 1.45008 | ≤ 1.55 V | met |
| ff_cold_1v98 | temp=-40.0 vdd=1.98 sample 6 | monitor | monitor_threshold_samples | 1.43164 | ≤ 1.55 V | met |
| ff_cold_1v98 | temp=-40.0 vdd=1.98 sample 7 | monitor | monitor_threshold_samples | 1.45977 | ≤ 1.55 V | met |
| ff_cold_1v98 | temp=-40.0 vdd=1.98 sample 8 | monitor | monitor_threshold_samples | 1.439145 | ≤ 1.55 V | met |
| ff_cold_1v98 | temp=-40.0 vdd=1.98 sample 9 | monitor | monitor_threshold_samples | 1.43867 | ≤ 1.55 V | met |
| ff_cold_1v98 | code=0 temp=-40.0 vdd=1.98 | dip | dip_hold | 0.0 | ≤ 0 us | met |
| ff_cold_1v98 | code=16 temp=-40.0 vdd=1.98 | dip | dip_hold | 0.0 | ≤ 0 us | met |
| ff_cold_1v98 | code=31 temp=-40.0 vdd=1.98 | dip | dip_hold | 0.0 | ≤ 0 us | met |
| ff_cold_1v98 | code=0 temp=-40.0 vdd=1.98 | dip | dip_recovery | 0.0 | ≤ 0 | met |
| ff_cold_1v98 | code=16 temp=-40.0 vdd=1.98 | dip | dip_recovery | 0.0 | ≤ 0 | met |
| ff_cold_1v98 | code=31 temp=-40.0 vdd=1.98 | dip | dip_recovery | 0.0 | ≤ 0 | met |
| ss_rclow_1v62 | code=0 vdd=1.62 | startup | powerup_above | 0.0 | ≤ 0 | met |
| ss_rclow_1v62 | code=31 vdd=1.62 | startup | powerup_above | 0.0 | ≤ 0 | met |
| ss_rclow_1v62 | code=0 vdd=1.62 | startup | powerup_hold | 0.0 | ≤ 0 us | met |
| ss_rclow_1v62 | code=24 vdd=1.62 | startup | powerup_hold | 0.0 | ≤ 0 us | met |
| ss_rclow_1v62 | code=31 vdd=1.62 | startup | powerup_hold | 0.0 | ≤ 0 us | met |
| ss_rclow_1v62 | vdd=1.62 | startup | powerup_hold_mid | 0.0 | ≤ 0 us | met |
| ss_rclow_1v62 | vdd=1.62 | startup | startup | 1.4120894421 | ≤ 50 us | met |
| ss_rclow_1v62 | temp=27 vdd=1.62 | trimdac | trim_range | 16.5 | ≥ 15 mV | met |
| ss_rclow_1v62 | temp=27 vdd=1.62 | trimdac | trim_step | 1.115 | ≤ 1.2 mV | met |
| ss_rclow_1v62 | temp=-40 vdd=1.62 | hyst | hysteresis | 14.34 | ≥ 10 and ≤ 20 mV | met |
| ss_rclow_1v62 | temp=125 vdd=1.62 | hyst | hysteresis | 15.52 | ≥ 10 and ≤ 20 mV | met |
| ss_rclow_1v62 | temp=-40 vdd=1.62 | delay | delay | 138.668 | ≤ 300 ns | met |
| ss_rclow_1v62 | temp=125 vdd=1.62 | delay | delay | 119.707 | ≤ 300 ns | met |
| ss_rclow_1v62 | temp=-40 vdd=1.62 | delay | delay_fast | 138.668 | ≤ 150 ns | met (stretch) |
| ss_rclow_1v62 | temp=125 vdd=1.62 | delay | delay_fast | 119.707 | ≤ 150 ns | met (stretch) |
| ss_rclow_1v62 | vdd=1.62 | channel | function | 0.0 | ≤ 0 | met |
| ss_rclow_1v62 | temp=125 vdd=1.62 sample 1 | monitor | monitor_floor | 1.45883 | ≥ 1.12 V | met |
| ss_rclow_1v62 | temp=125 vdd=1.62 sample 10 | monitor | monitor_floor | 1.413985 | ≥ 1.12 V | met |
| ss_rclow_1v62 | temp=125 vdd=1.62 sample 11 | monitor | monitor_floor | 1.41773 | ≥ 1.12 V | met |
| ss_rclow_1v62 | temp=125 vdd=1.62 sample 12 | monitor | monitor_floor | 1.42898 | ≥ 1.12 V | met |
| ss_rclow_1v62 | temp=125 vdd=1.62 sample 13 | monitor | monitor_floor | 1.434455 | ≥ 1.12 V | met |
| ss_rclow_1v62 | temp=125 vdd=1.62 sample 14 | monitor | monitor_floor | 1.452735 | ≥ 1.12 V | met |
| ss_rclow_1v62 | temp=125 vdd=1.62 sample 15 | monitor | monitor_floor | 1.4368 | ≥ 1.12 V | met |
| ss_rclow_1v62 | temp=125 vdd=1.62 sample 16 | monitor | monitor_floor | 1.42492 | ≥ 1.12 V | met |
| ss_rclow_1v62 | temp=125 vdd=1.62 sample 17 | monitor | monitor_floor | 1.435545 | ≥ 1.12 V | met |
| ss_rclow_1v62 | temp=125 vdd=1.62 sample 18 | monitor | monitor_floor | 1.439925 | ≥ 1.12 V | met |
| ss_rclow_1v62 | temp=125 vdd=1.62 sample 19 | monitor | monitor_floor | 1.431955 | ≥ 1.12 V | met |
| ss_rclow_1v62 | temp=125 vdd=1.62 sample 2 | monitor | monitor_floor | 1.42789 | ≥ 1.12 V | met |
| ss_rclow_1v62 | temp=125 vdd=1.62 sample 20 | monitor | monitor_floor | 1.42961 | ≥ 1.12 V | met |
| ss_rclow_1v62 | temp=125 vdd=1.62 sample 3 | monitor | monitor_floor | 1.426795 | ≥ 1.12 V | met |
| ss_rclow_1v62 | temp=125 vdd=1.62 sample 4 | monitor | monitor_floor | 1.45071 | ≥ 1.12 V | met |
| ss_rclow_1v62 | temp=125 vdd=1.62 sample 5 | monitor | monitor_floor | 1.43711 | ≥ 1.12 V | met |
| ss_rclow_1v62 | temp=125 vdd=1.62 sample 6 | monitor | monitor_floor | 1.417575 | ≥ 1.12 V | met |
| ss_rclow_1v62 | temp=125 vdd=1.62 sample 7 | monitor | monitor_floor | 1.447735 | ≥ 1.12 V | met |
| ss_rclow_1v62 | temp=125 vdd=1.62 sample 8 | monitor | monitor_floor | 1.42555 | ≥ 1.12 V | met |
| ss_rclow_1v62 | temp=125 vdd=1.62 sample 9 | monitor | monitor_floor | 1.42508 | ≥ 1.12 V | met |
| ss_rclow_1v62 | temp=-40 vdd=1.62 | monitor | monitor_threshold | 1.504615 | ≤ 1.55 V | met |
| ss_rclow_1v62 | temp=125 vdd=1.62 | monitor | monitor_threshold | 1.4343 | ≤ 1.55 V | met |
| ss_rclow_1v62 | temp=27 vdd=1.62 | monitor | monitor_threshold | 1.482425 | ≤ 1.55 V | met |
| ss_rclow_1v62 | temp=-40 vdd=1.62 sample 1 | monitor | monitor_threshold_samples | 1.527735 | ≤ 1.55 V | met |
| ss_rclow_1v62 | temp=-40 vdd=1.62 sample 10 | monitor | monitor_threshold_samples | 1.48539 | ≤ 1.55 V | met |
| ss_rclow_1v62 | temp=-40 vdd=1.62 sample 11 | monitor | monitor_threshold_samples | 1.488675 | ≤ 1.55 V | met |
| ss_rclow_1v62 | temp=-40 vdd=1.62 sample 12 | monitor | monitor_threshold_samples | 1.4993 | ≤ 1.55 V | met |
| ss_rclow_1v62 | temp=-40 vdd=1.62 sample 13 | monitor | monitor_threshold_samples | 1.504765 | ≤ 1.55 V | met |
| ss_rclow_1v62 | temp=-40 vdd=1.62 sample 14 | monitor | monitor_threshold_samples | 1.5229 | ≤ 1.55 V | met |
| ss_rclow_1v62 | temp=-40 vdd=1.62 sample 15 | monitor | monitor_threshold_samples | 1.507265 | ≤ 1.55 V | met |
| ss_rclow_1v62 | temp=-40 vdd=1.62 sample 16 | monitor | monitor_threshold_samples | 1.49539 | ≤ 1.55 V | met |
| ss_rclow_1v62 | temp=-40 vdd=1.62 sample 17 | monitor | monitor_threshold_samples | 1.50648 | ≤ 1.55 V | met |
| ss_rclow_1v62 | temp=-40 vdd=1.62 sample 18 | monitor | monitor_threshold_samples | 1.510235 | ≤ 1.55 V | met |
| ss_rclow_1v62 | temp=-40 vdd=1.62 sample 19 | monitor | monitor_threshold_samples | 1.502425 | ≤ 1.55 V | met |
| ss_rclow_1v62 | temp=-40 vdd=1.62 sample 2 | monitor | monitor_threshold_samples | 1.498515 | ≤ 1.55 V | met |
| ss_rclow_1v62 | temp=-40 vdd=1.62 sample 20 | monitor | monitor_threshold_samples | 1.5004 | ≤ 1.55 V | met |
| ss_rclow_1v62 | temp=-40 vdd=1.62 sample 3 | monitor | monitor_threshold_samples | 1.49727 | ≤ 1.55 V | met |
| ss_rclow_1v62 | temp=-40 vdd=1.62 sample 4 | monitor | monitor_threshold_samples | 1.521015 | ≤ 1.55 V | met |
| ss_rclow_1v62 | temp=-40 vdd=1.62 sample 5 | monitor | monitor_threshold_samples | 1.507265 | ≤ 1.55 V | met |
| ss_rclow_1v62 | temp=-40 vdd=1.62 sample 6 | monitor | monitor_threshold_samples | 1.48852 | ≤ 1.55 V | met |
| ss_rclow_1v62 | temp=-40 vdd=1.62 sample 7 | monitor | monitor_threshold_samples | 1.517425 | ≤ 1.55 V | met |
| ss_rclow_1v62 | temp=-40 vdd=1.62 sample 8 | monitor | monitor_threshold_samples | 1.49617 | ≤ 1.55 V | met |
| ss_rclow_1v62 | temp=-40 vdd=1.62 sample 9 | monitor | monitor_threshold_samples | 1.4957 | ≤ 1.55 V | met |
| ss_rclow_1v62 | code=0 vdd=1.62 | dip | dip_hold | 0.0 | ≤ 0 us | met |
| ss_rclow_1v62 | code=16 vdd=1.62 | dip | dip_hold | 0.0 | ≤ 0 us | met |
| ss_rclow_1v62 | code=31 vdd=1.62 | dip | dip_hold | 0.0 | ≤ 0 us | met |
| ss_rclow_1v62 | code=0 vdd=1.62 | dip | dip_recovery | 0.0 | ≤ 0 | met |
| ss_rclow_1v62 | code=16 vdd=1.62 | dip | dip_recovery | 0.0 | ≤ 0 | met |
| ss_rclow_1v62 | code=31 vdd=1.62 | dip | dip_recovery | 0.0 | ≤ 0 | met |
| ss_rclow_1v98 | code=0 vdd=1.98 | startup | powerup_above | 0.0 | ≤ 0 | met |
| ss_rclow_1v98 | code=31 vdd=1.98 | startup | powerup_above | 0.0 | ≤ 0 | met |
| ss_rclow_1v98 | code=0 vdd=1.98 | startup | powerup_hold | 0.0 | ≤ 0 us | met |
| ss_rclow_1v98 | code=24 vdd=1.98 | startup | powerup_hold | 0.0 | ≤ 0 us | met |
| ss_rclow_1v98 | code=31 vdd=1.98 | startup | powerup_hold | 0.0 | ≤ 0 us | met |
| ss_rclow_1v98 | vdd=1.98 | startup | powerup_hold_mid | 0.0 | ≤ 0 us | met |
| ss_rclow_1v98 | vdd=1.98 | startup | startup | 1.1159547937 | ≤ 50 us | met |
| ss_rclow_1v98 | temp=-40 vdd=1.98 | hyst | hysteresis | 14.74 | ≥ 10 and ≤ 20 mV | met |
| ss_rclow_1v98 | temp=125 vdd=1.98 | hyst | hysteresis | 15.64 | ≥ 10 and ≤ 20 mV | met |
| ss_rclow_1v98 | vdd=1.98 | channel | function | 0.0 | ≤ 0 | met |
| ss_rclow_1v98 | temp=125 vdd=1.98 sample 1 | monitor | monitor_floor | 1.45883 | ≥ 1.12 V | met |
| ss_rclow_1v98 | temp=125 vdd=1.98 sample 10 | monitor | monitor_floor | 1.413985 | ≥ 1.12 V | met |
| ss_rclow_1v98 | temp=125 vdd=1.98 sample 11 | monitor | monitor_floor | 1.41773 | ≥ 1.12 V | met |
| ss_rclow_1v98 | temp=125 vdd=1.98 sample 12 | monitor | monitor_floor | 1.42898 | ≥ 1.12 V | met |
| ss_rclow_1v98 | temp=125 vdd=1.98 sample 13 | monitor | monitor_floor | 1.434455 | ≥ 1.12 V | met |
| ss_rclow_1v98 | temp=125 vdd=1.98 sample 14 | monitor | monitor_floor | 1.452735 | ≥ 1.12 V | met |
| ss_rclow_1v98 | temp=125 vdd=1.98 sample 15 | monitor | monitor_floor | 1.4368 | ≥ 1.12 V | met |
| ss_rclow_1v98 | temp=125 vdd=1.98 sample 16 | monitor | monitor_floor | 1.42492 | ≥ 1.12 V | met |
| ss_rclow_1v98 | temp=125 vdd=1.98 sample 17 | monitor | monitor_floor | 1.435545 | ≥ 1.12 V | met |
| ss_rclow_1v98 | temp=125 vdd=1.98 sample 18 | monitor | monitor_floor | 1.439925 | ≥ 1.12 V | met |
| ss_rclow_1v98 | temp=125 vdd=1.98 sample 19 | monitor | monitor_floor | 1.431955 | ≥ 1.12 V | met |
| ss_rclow_1v98 | temp=125 vdd=1.98 sample 2 | monitor | monitor_floor | 1.42789 | ≥ 1.12 V | met |
| ss_rclow_1v98 | temp=125 vdd=1.98 sample 20 | monitor | monitor_floor | 1.42961 | ≥ 1.12 V | met |
| ss_rclow_1v98 | temp=125 vdd=1.98 sample 3 | monitor | monitor_floor | 1.426795 | ≥ 1.12 V | met |
| ss_rclow_1v98 | temp=125 vdd=1.98 sample 4 | monitor | monitor_floor | 1.45071 | ≥ 1.12 V | met |
| ss_rclow_1v98 | temp=125 vdd=1.98 sample 5 | monitor | monitor_floor | 1.43711 | ≥ 1.12 V | met |
| ss_rclow_1v98 | temp=125 vdd=1.98 sample 6 | monitor | monitor_floor | 1.417575 | ≥ 1.12 V | met |
| ss_rclow_1v98 | temp=125 vdd=1.98 sample 7 | monitor | monitor_floor | 1.447735 | ≥ 1.12 V | met |
| ss_rclow_1v98 | temp=125 vdd=1.98 sample 8 | monitor | monitor_floor | 1.42555 | ≥ 1.12 V | met |
| ss_rclow_1v98 | temp=125 vdd=1.98 sample 9 | monitor | monitor_floor | 1.42508 | ≥ 1.12 V | met |
| ss_rclow_1v98 | temp=-40 vdd=1.98 | monitor | monitor_threshold | 1.504615 | ≤ 1.55 V | met |
| ss_rclow_1v98 | temp=125 vdd=1.98 | monitor | monitor_threshold | 1.4343 | ≤ 1.55 V | met |
| ss_rclow_1v98 | temp=27 vdd=1.98 | monitor | monitor_threshold | 1.482425 | ≤ 1.55 V | met |
| ss_rclow_1v98 | temp=-40 vdd=1.98 sample 1 | monitor | monitor_threshold_samples | 1.527735 | ≤ 1.55 V | met |
| ss_rclow_1v98 | temp=-40 vdd=1.98 sample 10 | monitor | monitor_threshold_samples | 1.48539 | ≤ 1.55 V | met |
| ss_rclow_1v98 | temp=-40 vdd=1.98 sample 11 | monitor | monitor_threshold_samples | 1.488675 | ≤ 1.55 V | met |
| ss_rclow_1v98 | temp=-40 vdd=1.98 sample 12 | monitor | monitor_threshold_samples | 1.4993 | ≤ 1.55 V | met |
| ss_rclow_1v98 | temp=-40 vdd=1.98 sample 13 | monitor | monitor_threshold_samples | 1.504765 | ≤ 1.55 V | met |
| ss_rclow_1v98 | temp=-40 vdd=1.98 sample 14 | monitor | monitor_threshold_samples | 1.5229 | ≤ 1.55 V | met |
| ss_rclow_1v98 | temp=-40 vdd=1.98 sample 15 | monitor | monitor_threshold_samples | 1.507265 | ≤ 1.55 V | met |
| ss_rclow_1v98 | temp=-40 vdd=1.98 sample 16 | monitor | monitor_threshold_samples | 1.49539 | ≤ 1.55 V | met |
| ss_rclow_1v98 | temp=-40 vdd=1.98 sample 17 | monitor | monitor_threshold_samples | 1.50648 | ≤ 1.55 V | met |
| ss_rclow_1v98 | temp=-40 vdd=1.98 sample 18 | monitor | monitor_threshold_samples | 1.510235 | ≤ 1.55 V | met |
| ss_rclow_1v98 | temp=-40 vdd=1.98 sample 19 | monitor | monitor_threshold_samples | 1.502425 | ≤ 1.55 V | met |
| ss_rclow_1v98 | temp=-40 vdd=1.98 sample 2 | monitor | monitor_threshold_samples | 1.498515 | ≤ 1.55 V | met |
| ss_rclow_1v98 | temp=-40 vdd=1.98 sample 20 | monitor | monitor_threshold_samples | 1.5004 | ≤ 1.55 V | met |
| ss_rclow_1v98 | temp=-40 vdd=1.98 sample 3 | monitor | monitor_threshold_samples | 1.49727 | ≤ 1.55 V | met |
| ss_rclow_1v98 | temp=-40 vdd=1.98 sample 4 | monitor | monitor_threshold_samples | 1.521015 | ≤ 1.55 V | met |
| ss_rclow_1v98 | temp=-40 vdd=1.98 sample 5 | monitor | monitor_threshold_samples | 1.507265 | ≤ 1.55 V | met |
| ss_rclow_1v98 | temp=-40 vdd=1.98 sample 6 | monitor | monitor_threshold_samples | 1.48852 | ≤ 1.55 V | met |
| ss_rclow_1v98 | temp=-40 vdd=1.98 sample 7 | monitor | monitor_threshold_samples | 1.517425 | ≤ 1.55 V | met |
| ss_rclow_1v98 | temp=-40 vdd=1.98 sample 8 | monitor | monitor_threshold_samples | 1.49617 | ≤ 1.55 V | met |
| ss_rclow_1v98 | temp=-40 vdd=1.98 sample 9 | monitor | monitor_threshold_samples | 1.4957 | ≤ 1.55 V | met |
| ss_rclow_1v98 | code=0 vdd=1.98 | dip | dip_hold | 0.0 | ≤ 0 us | met |
| ss_rclow_1v98 | code=16 vdd=1.98 | dip | dip_hold | 0.0 | ≤ 0 us | met |
| ss_rclow_1v98 | code=31 vdd=1.98 | dip | dip_hold | 0.0 | ≤ 0 us | met |
| ss_rclow_1v98 | code=0 vdd=1.98 | dip | dip_recovery | 0.0 | ≤ 0 | met |
| ss_rclow_1v98 | code=16 vdd=1.98 | dip | dip_recovery | 0.0 | ≤ 0 | met |
| ss_rclow_1v98 | code=31 vdd=1.98 | dip | dip_recovery | 0.0 | ≤ 0 | met |
| ff_rchigh_1v62 | code=0 vdd=1.62 | startup | powerup_above | 0.0 | ≤ 0 | met |
| ff_rchigh_1v62 | code=31 vdd=1.62 | startup | powerup_above | 0.0 | ≤ 0 | met |
| ff_rchigh_1v62 | code=0 vdd=1.62 | startup | powerup_hold | 0.0 | ≤ 0 us | met |
| ff_rchigh_1v62 | code=24 vdd=1.62 | startup | powerup_hold | 0.0 | ≤ 0 us | met |
| ff_rchigh_1v62 | code=31 vdd=1.62 | startup | powerup_hold | 0.0 | ≤ 0 us | met |
| ff_rchigh_1v62 | vdd=1.62 | startup | powerup_hold_mid | 0.0 | ≤ 0 us | met |
| ff_rchigh_1v62 | vdd=1.62 | startup | startup | 1.4307344 | ≤ 50 us | met |
| ff_rchigh_1v62 | temp=27 vdd=1.62 | trimdac | trim_range | 15.22 | ≥ 15 mV | met |
| ff_rchigh_1v62 | temp=27 vdd=1.62 | trimdac | trim_step | 1.025 | ≤ 1.2 mV | met |
| ff_rchigh_1v62 | temp=-40 vdd=1.62 | hyst | hysteresis | 15.44 | ≥ 10 and ≤ 20 mV | met |
| ff_rchigh_1v62 | temp=125 vdd=1.62 | hyst | hysteresis | 13.4 | ≥ 10 and ≤ 20 mV | met |
| ff_rchigh_1v62 | temp=-40 vdd=1.62 | delay | delay | 220.256 | ≤ 300 ns | met |
| ff_rchigh_1v62 | temp=125 vdd=1.62 | delay | delay | 167.223 | ≤ 300 ns | met |
| ff_rchigh_1v62 | temp=-40 vdd=1.62 | delay | delay_fast | 220.256 | ≤ 150 ns | missed (stretch) |
| ff_rchigh_1v62 | temp=125 vdd=1.62 | delay | delay_fast | 167.223 | ≤ 150 ns | missed (stretch) |
| ff_rchigh_1v62 | vdd=1.62 | channel | function | 0.0 | ≤ 0 | met |
| ff_rchigh_1v62 | temp=125 vdd=1.62 sample 1 | monitor | monitor_floor | 1.318675 | ≥ 1.12 V | met |
| ff_rchigh_1v62 | temp=125 vdd=1.62 sample 10 | monitor | monitor_floor | 1.279295 | ≥ 1.12 V | met |
| ff_rchigh_1v62 | temp=125 vdd=1.62 sample 11 | monitor | monitor_floor | 1.28321 | ≥ 1.12 V | met |
| ff_rchigh_1v62 | temp=125 vdd=1.62 sample 12 | monitor | monitor_floor | 1.29227 | ≥ 1.12 V | met |
| ff_rchigh_1v62 | temp=125 vdd=1.62 sample 13 | monitor | monitor_floor | 1.297735 | ≥ 1.12 V | met |
| ff_rchigh_1v62 | temp=125 vdd=1.62 sample 14 | monitor | monitor_floor | 1.31336 | ≥ 1.12 V | met |
| ff_rchigh_1v62 | temp=125 vdd=1.62 sample 15 | monitor | monitor_floor | 1.29945 | ≥ 1.12 V | met |
| ff_rchigh_1v62 | temp=125 vdd=1.62 sample 16 | monitor | monitor_floor | 1.288985 | ≥ 1.12 V | met |
| ff_rchigh_1v62 | temp=125 vdd=1.62 sample 17 | monitor | monitor_floor | 1.299295 | ≥ 1.12 V | met |
| ff_rchigh_1v62 | temp=125 vdd=1.62 sample 18 | monitor | monitor_floor | 1.30211 | ≥ 1.12 V | met |
| ff_rchigh_1v62 | temp=125 vdd=1.62 sample 19 | monitor | monitor_floor | 1.29477 | ≥ 1.12 V | met |
| ff_rchigh_1v62 | temp=125 vdd=1.62 sample 2 | monitor | monitor_floor | 1.29211 | ≥ 1.12 V | met |
| ff_rchigh_1v62 | temp=125 vdd=1.62 sample 20 | monitor | monitor_floor | 1.29273 | ≥ 1.12 V | met |
| ff_rchigh_1v62 | temp=125 vdd=1.62 sample 3 | monitor | monitor_floor | 1.291015 | ≥ 1.12 V | met |
| ff_rchigh_1v62 | temp=125 vdd=1.62 sample 4 | monitor | monitor_floor | 1.3118 | ≥ 1.12 V | met |
| ff_rchigh_1v62 | temp=125 vdd=1.62 sample 5 | monitor | monitor_floor | 1.30086 | ≥ 1.12 V | met |
| ff_rchigh_1v62 | temp=125 vdd=1.62 sample 6 | monitor | monitor_floor | 1.28352 | ≥ 1.12 V | met |
| ff_rchigh_1v62 | temp=125 vdd=1.62 sample 7 | monitor | monitor_floor | 1.30977 | ≥ 1.12 V | met |
| ff_rchigh_1v62 | temp=125 vdd=1.62 sample 8 | monitor | monitor_floor | 1.29117 | ≥ 1.12 V | met |
| ff_rchigh_1v62 | temp=125 vdd=1.62 sample 9 | monitor | monitor_floor | 1.290075 | ≥ 1.12 V | met |
| ff_rchigh_1v62 | temp=-40 vdd=1.62 | monitor | monitor_threshold | 1.40352 | ≤ 1.55 V | met |
| ff_rchigh_1v62 | temp=125 vdd=1.62 | monitor | monitor_threshold | 1.29758 | ≤ 1.55 V | met |
| ff_rchigh_1v62 | temp=27 vdd=1.62 | monitor | monitor_threshold | 1.36398 | ≤ 1.55 V | met |
| ff_rchigh_1v62 | temp=-40 vdd=1.62 sample 1 | monitor | monitor_threshold_samples | 1.42461 | ≤ 1.55 V | met |
| ff_rchigh_1v62 | temp=-40 vdd=1.62 sample 10 | monitor | monitor_threshold_samples | 1.386175 | ≤ 1.55 V | met |
| ff_rchigh_1v62 | temp=-40 vdd=1.62 sample 11 | monitor | monitor_threshold_samples | 1.38852 | ≤ 1.55 V | met |
| ff_rchigh_1v62 | temp=-40 vdd=1.62 sample 12 | monitor | monitor_threshold_samples | 1.39774 | ≤ 1.55 V | met |
| ff_rchigh_1v62 | temp=-40 vdd=1.62 sample 13 | monitor | monitor_threshold_samples | 1.40352 | ≤ 1.55 V | met |
| ff_rchigh_1v62 | temp=-40 vdd=1.62 sample 14 | monitor | monitor_threshold_samples | 1.42102 | ≤ 1.55 V | met |
| ff_rchigh_1v62 | temp=-40 vdd=1.62 sample 15 | monitor | monitor_threshold_samples | 1.40664 | ≤ 1.55 V | met |
| ff_rchigh_1v62 | temp=-40 vdd=1.62 sample 16 | monitor | monitor_threshold_samples | 1.39477 | ≤ 1.55 V | met |
| ff_rchigh_1v62 | temp=-40 vdd=1.62 sample 17 | monitor | monitor_threshold_samples | 1.40602 | ≤ 1.55 V | met |
| ff_rchigh_1v62 | temp=-40 vdd=1.62 sample 18 | monitor | monitor_threshold_samples | 1.40883 | ≤ 1.55 V | met |
| ff_rchigh_1v62 | temp=-40 vdd=1.62 sample 19 | monitor | monitor_threshold_samples | 1.40102 | ≤ 1.55 V | met |
| ff_rchigh_1v62 | temp=-40 vdd=1.62 sample 2 | monitor | monitor_threshold_samples | 1.398675 | ≤ 1.55 V | met |
| ff_rchigh_1v62 | temp=-40 vdd=1.62 sample 20 | monitor | monitor_threshold_samples | 1.40008 | ≤ 1.55 V | met |
| ff_rchigh_1v62 | temp=-40 vdd=1.62 sample 3 | monitor | monitor_threshold_samples | 1.39617 | ≤ 1.55 V | met |
| ff_rchigh_1v62 | temp=-40 vdd=1.62 sample 4 | monitor | monitor_threshold_samples | 1.419145 | ≤ 1.55 V | met |
| ff_rchigh_1v62 | temp=-40 vdd=1.62 sample 5 | monitor | monitor_threshold_samples | 1.406175 | ≤ 1.55 V | met |
| ff_rchigh_1v62 | temp=-40 vdd=1.62 sample 6 | monitor | monitor_threshold_samples | 1.388675 | ≤ 1.55 V | met |
| ff_rchigh_1v62 | temp=-40 vdd=1.62 sample 7 | monitor | monitor_threshold_samples | 1.415545 | ≤ 1.55 V | met |
| ff_rchigh_1v62 | temp=-40 vdd=1.62 sample 8 | monitor | monitor_threshold_samples | 1.395545 | ≤ 1.55 V | met |
| ff_rchigh_1v62 | temp=-40 vdd=1.62 sample 9 | monitor | monitor_threshold_samples | 1.39539 | ≤ 1.55 V | met |
| ff_rchigh_1v62 | code=0 vdd=1.62 | dip | dip_hold | 0.0 | ≤ 0 us | met |
| ff_rchigh_1v62 | code=16 vdd=1.62 | dip | dip_hold | 0.0 | ≤ 0 us | met |
| ff_rchigh_1v62 | code=31 vdd=1.62 | dip | dip_hold | 0.0 | ≤ 0 us | met |
| ff_rchigh_1v62 | code=0 vdd=1.62 | dip | dip_recovery | 0.0 | ≤ 0 | met |
| ff_rchigh_1v62 | code=16 vdd=1.62 | dip | dip_recovery | 0.0 | ≤ 0 | met |
| ff_rchigh_1v62 | code=31 vdd=1.62 | dip | dip_recovery | 0.0 | ≤ 0 | met |
| ff_rchigh_1v98 | code=0 vdd=1.98 | startup | powerup_above | 0.0 | ≤ 0 | met |
| ff_rchigh_1v98 | code=31 vdd=1.98 | startup | powerup_above | 0.0 | ≤ 0 | met |
| ff_rchigh_1v98 | code=0 vdd=1.98 | startup | powerup_hold | 0.0 | ≤ 0 us | met |
| ff_rchigh_1v98 | code=24 vdd=1.98 | startup | powerup_hold | 0.0 | ≤ 0 us | met |
| ff_rchigh_1v98 | code=31 vdd=1.98 | startup | powerup_hold | 0.0 | ≤ 0 us | met |
| ff_rchigh_1v98 | vdd=1.98 | startup | powerup_hold_mid | 0.0 | ≤ 0 us | met |
| ff_rchigh_1v98 | vdd=1.98 | startup | startup | 1.182 | ≤ 50 us | met |
| ff_rchigh_1v98 | temp=-40 vdd=1.98 | hyst | hysteresis | 15.6 | ≥ 10 and ≤ 20 mV | met |
| ff_rchigh_1v98 | temp=125 vdd=1.98 | hyst | hysteresis | 13.42 | ≥ 10 and ≤ 20 mV | met |
| ff_rchigh_1v98 | vdd=1.98 | channel | function | 0.0 | ≤ 0 | met |
| ff_rchigh_1v98 | temp=125 vdd=1.98 sample 1 | monitor | monitor_floor | 1.318675 | ≥ 1.12 V | met |
| ff_rchigh_1v98 | temp=125 vdd=1.98 sample 10 | monitor | monitor_floor | 1.279295 | ≥ 1.12 V | met |
| ff_rchigh_1v98 | temp=125 vdd=1.98 sample 11 | monitor | monitor_floor | 1.28321 | ≥ 1.12 V | met |
| ff_rchigh_1v98 | temp=125 vdd=1.98 sample 12 | monitor | monitor_floor | 1.29227 | ≥ 1.12 V | met |
| ff_rchigh_1v98 | temp=125 vdd=1.98 sample 13 | monitor | monitor_floor | 1.297735 | ≥ 1.12 V | met |
| ff_rchigh_1v98 | temp=125 vdd=1.98 sample 14 | monitor | monitor_floor | 1.31336 | ≥ 1.12 V | met |
| ff_rchigh_1v98 | temp=125 vdd=1.98 sample 15 | monitor | monitor_floor | 1.29945 | ≥ 1.12 V | met |
| ff_rchigh_1v98 | temp=125 vdd=1.98 sample 16 | monitor | monitor_floor | 1.288985 | ≥ 1.12 V | met |
| ff_rchigh_1v98 | temp=125 vdd=1.98 sample 17 | monitor | monitor_floor | 1.299295 | ≥ 1.12 V | met |
| ff_rchigh_1v98 | temp=125 vdd=1.98 sample 18 | monitor | monitor_floor | 1.30211 | ≥ 1.12 V | met |
| ff_rchigh_1v98 | temp=125 vdd=1.98 sample 19 | monitor | monitor_floor | 1.29477 | ≥ 1.12 V | met |
| ff_rchigh_1v98 | temp=125 vdd=1.98 sample 2 | monitor | monitor_floor | 1.29211 | ≥ 1.12 V | met |
| ff_rchigh_1v98 | temp=125 vdd=1.98 sample 20 | monitor | monitor_floor | 1.29273 | ≥ 1.12 V | met |
| ff_rchigh_1v98 | temp=125 vdd=1.98 sample 3 | monitor | monitor_floor | 1.291015 | ≥ 1.12 V | met |
| ff_rchigh_1v98 | temp=125 vdd=1.98 sample 4 | monitor | monitor_floor | 1.3118 | ≥ 1.12 V | met |
| ff_rchigh_1v98 | temp=125 vdd=1.98 sample 5 | monitor | monitor_floor | 1.30086 | ≥ 1.12 V | met |
| ff_rchigh_1v98 | temp=125 vdd=1.98 sample 6 | monitor | monitor_floor | 1.28352 | ≥ 1.12 V | met |
| ff_rchigh_1v98 | temp=125 vdd=1.98 sample 7 | monitor | monitor_floor | 1.30977 | ≥ 1.12 V | met |
| ff_rchigh_1v98 | temp=125 vdd=1.98 sample 8 | monitor | monitor_floor | 1.29117 | ≥ 1.12 V | met |
| ff_rchigh_1v98 | temp=125 vdd=1.98 sample 9 | monitor | monitor_floor | 1.290075 | ≥ 1.12 V | met |
| ff_rchigh_1v98 | temp=-40 vdd=1.98 | monitor | monitor_threshold | 1.40352 | ≤ 1.55 V | met |
| ff_rchigh_1v98 | temp=125 vdd=1.98 | monitor | monitor_threshold | 1.29758 | ≤ 1.55 V | met |
| ff_rchigh_1v98 | temp=27 vdd=1.98 | monitor | monitor_threshold | 1.36398 | ≤ 1.55 V | met |
| ff_rchigh_1v98 | temp=-40 vdd=1.98 sample 1 | monitor | monitor_threshold_samples | 1.42461 | ≤ 1.55 V | met |
| ff_rchigh_1v98 | temp=-40 vdd=1.98 sample 10 | monitor | monitor_threshold_samples | 1.386175 | ≤ 1.55 V | met |
| ff_rchigh_1v98 | temp=-40 vdd=1.98 sample 11 | monitor | monitor_threshold_samples | 1.38852 | ≤ 1.55 V | met |
| ff_rchigh_1v98 | temp=-40 vdd=1.98 sample 12 | monitor | monitor_threshold_samples | 1.39774 | ≤ 1.55 V | met |
| ff_rchigh_1v98 | temp=-40 vdd=1.98 sample 13 | monitor | monitor_threshold_samples | 1.40352 | ≤ 1.55 V | met |
| ff_rchigh_1v98 | temp=-40 vdd=1.98 sample 14 | monitor | monitor_threshold_samples | 1.42102 | ≤ 1.55 V | met |
| ff_rchigh_1v98 | temp=-40 vdd=1.98 sample 15 | monitor | monitor_threshold_samples | 1.40664 | ≤ 1.55 V | met |
| ff_rchigh_1v98 | temp=-40 vdd=1.98 sample 16 | monitor | monitor_threshold_samples | 1.39477 | ≤ 1.55 V | met |
| ff_rchigh_1v98 | temp=-40 vdd=1.98 sample 17 | monitor | monitor_threshold_samples | 1.40602 | ≤ 1.55 V | met |
| ff_rchigh_1v98 | temp=-40 vdd=1.98 sample 18 | monitor | monitor_threshold_samples | 1.40883 | ≤ 1.55 V | met |
| ff_rchigh_1v98 | temp=-40 vdd=1.98 sample 19 | monitor | monitor_threshold_samples | 1.40102 | ≤ 1.55 V | met |
| ff_rchigh_1v98 | temp=-40 vdd=1.98 sample 2 | monitor | monitor_threshold_samples | 1.398675 | ≤ 1.55 V | met |
| ff_rchigh_1v98 | temp=-40 vdd=1.98 sample 20 | monitor | monitor_threshold_samples | 1.40008 | ≤ 1.55 V | met |
| ff_rchigh_1v98 | temp=-40 vdd=1.98 sample 3 | monitor | monitor_threshold_samples | 1.39617 | ≤ 1.55 V | met |
| ff_rchigh_1v98 | temp=-40 vdd=1.98 sample 4 | monitor | monitor_threshold_samples | 1.419145 | ≤ 1.55 V | met |
| ff_rchigh_1v98 | temp=-40 vdd=1.98 sample 5 | monitor | monitor_threshold_samples | 1.406175 | ≤ 1.55 V | met |
| ff_rchigh_1v98 | temp=-40 vdd=1.98 sample 6 | monitor | monitor_threshold_samples | 1.388675 | ≤ 1.55 V | met |
| ff_rchigh_1v98 | temp=-40 vdd=1.98 sample 7 | monitor | monitor_threshold_samples | 1.415545 | ≤ 1.55 V | met |
| ff_rchigh_1v98 | temp=-40 vdd=1.98 sample 8 | monitor | monitor_threshold_samples | 1.395545 | ≤ 1.55 V | met |
| ff_rchigh_1v98 | temp=-40 vdd=1.98 sample 9 | monitor | monitor_threshold_samples | 1.39539 | ≤ 1.55 V | met |
| ff_rchigh_1v98 | code=0 vdd=1.98 | dip | dip_hold | 0.0 | ≤ 0 us | met |
| ff_rchigh_1v98 | code=16 vdd=1.98 | dip | dip_hold | 0.0 | ≤ 0 us | met |
| ff_rchigh_1v98 | code=31 vdd=1.98 | dip | dip_hold | 0.0 | ≤ 0 us | met |
| ff_rchigh_1v98 | code=0 vdd=1.98 | dip | dip_recovery | 0.0 | ≤ 0 | met |
| ff_rchigh_1v98 | code=16 vdd=1.98 | dip | dip_recovery | 0.0 | ≤ 0 | met |
| ff_rchigh_1v98 | code=31 vdd=1.98 | dip | dip_recovery | 0.0 | ≤ 0 | met |

## Misses

- delay_fast at ss_hot_1v62 temp=125.0 vdd=1.62 is 150.706 against ≤ 150 ns, missed (stretch).
- delay_fast at ff_cold_1v98 temp=-40.0 vdd=1.98 is 175.568 against ≤ 150 ns, missed (stretch).
- delay_fast at ff_rchigh_1v62 temp=-40 vdd=1.62 is 220.256 against ≤ 150 ns, missed (stretch).
- delay_fast at ff_rchigh_1v62 temp=125 vdd=1.62 is 167.223 against ≤ 150 ns, missed (stretch).
- trimdac printed no figure at ff_rchigh_1v98
