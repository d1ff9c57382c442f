# Attempts at DR9's MSB step budget

DR9 (the design review's table) budgets the σ of the step from code 15 to 16, which swaps
15 units for 16, at 6 % of an LSB. runs/mismatch gives 0.103 mV over 200 samples at tt
against 0.065 mV (6 % of the 1.077 mV LSB), with the DAC unit's source a pfet_01v8 of
0.5 by 16 µm.

Every attempt ran the record-only bench tb/records/msb_step.sp (tb/records/msb_attempts.toml),
which bisects only the trip points of codes 15 and 16 in test mode, to 0.5 µV, at tt, 27 C
and 1.8 V, on 100 mismatch samples: `signoff sim -j 2 tb/records/msb_attempts.toml msb_step
--corner tt --at temp=27 --at vdd=1.8 --samples 100`, with --schematic for the attempts, since
the layout script draws one source device a unit. The baselines and attempt 1 ran with the
deck's first bracket of ±8 mV and 15 halvings; the bracket was widened to ±32 mV with 17
halvings, the same resolution, after attempt 2 met samples beyond it. The σ is over the
samples that gave a figure, and the share is of the mean step of the same run.

| Run | Unit source | Gate area | Samples with a figure | Mean step | σ | σ / mean step |
|---|---|---|---|---|---|---|
| Baseline, extracted core | 0.5 × 16 µm | 8 µm² | 100 | 1.0716 mV | 0.0993 mV | 9.27 % |
| Baseline, schematic core | 0.5 × 16 µm | 8 µm² | 100 | 1.0171 mV | 0.0994 mV | 9.78 % |
| 1 | two of 0.5 × 16 µm in series | 16 µm² | 100 | 1.0288 mV | 0.0653 mV | 6.35 % |
| 2 | three of 0.5 × 16 µm in series | 24 µm² | 82 | 1.0214 mV | 0.0492 mV | 4.82 % |
| 3 | two of 0.7 × 16 µm in series | 22.4 µm² | 100 | 1.0298 mV | 0.0649 mV | 6.30 % |
| 4 | two of 0.5 × 20 µm in series | 20 µm² | 100 | 1.0272 mV | 0.0591 mV | 5.76 % |

The baseline reproduces the 200-sample record (0.103 mV) within the spread of a 100-sample
σ, about ±14 %.

## 1. Two sources in series

- Tried: dac_msb_mismatch_1.patch, the source as two 0.5 × 16 µm devices in series, an
  effective length of 32 µm. The bias block's copies of the unit, which set VBP, change
  with it, so the ratio of the DAC reference stays.
- Figure: σ 0.0653 mV, 6.35 % of the step.
- Why not: a unit's current error goes as its gm/I times its threshold spread, and in
  strong inversion that falls as 1/L whatever the width; doubling the length took the σ to
  0.66 times, still over 6 %.

## 2. Three sources in series

- Tried: dac_msb_mismatch_2.patch, an effective length of 48 µm.
- Figure: 18 of 100 samples have no trip point within ±32 mV at code 15, with OUT low at
  +32 mV; the other 82 give σ 0.0492 mV.
- Why not: the longer source needs more overdrive at the same current, and in those samples
  the unit runs out of drain-source voltage below XA. A DAC that fails in 18 % of parts is
  no trim; the failing operating points were not analysed further.

## 3. Two wider sources in series

- Tried: dac_msb_mismatch_3.patch, two 0.7 × 16 µm devices, to see whether width helps.
- Figure: σ 0.0649 mV, 6.30 %, the same as attempt 1 within the spread.
- Why not: as the 1/L law says, the width adds area and no accuracy here.

## 4. Two 20 µm sources in series

- Tried: dac_msb_mismatch_4.patch, two 0.5 × 20 µm devices (the kit's longest bin), an
  effective length of 40 µm and 2.5 times the present gate area.
- Figure: σ 0.0591 mV, 5.76 % of its mean step and 5.5 % of the 1.077 mV LSB: within the
  budget. The trimdac bench on the schematic core at the three corners gives trim_range
  15.27 mV at worst (ff_hot, 1.62 V; the schematic core gives 15.39 mV today) and trim_step
  1.05 mV, so the stacked unit keeps its headroom at 27 C.
- Not landed: the layout script draws one source device a unit, so the array must be
  redrawn with two gates a unit, about 2.4 times as tall. A unit of about 41 µm breaks the
  array's n-tap plan, which reaches every p-diffusion within Magic's 15 µm (LU.3) from taps
  on the source lines and in the channel beyond the drains only while a unit is shorter
  than about 24 µm; the two devices would have to stand in two diffusion islands with an
  n-tap strip between them, and the second gate needs its own VBP rail. XA and XB then run
  longer, and
  attempt 3 of stretch_delay.md shows what wiring costs the delay (the 300 ns limit had
  116 ns of margin in the release run). The 100-sample σ also has a spread of about ±14 %,
  so the 200-sample record must be rerun on the drawn unit before DR9 can be called met.
  The row stays in signoff/pending as a part to build, with this unit as its design.
