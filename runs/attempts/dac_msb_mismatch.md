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

## 5. The fourth unit drawn (dac_msb_mismatch_5.patch)

The fourth unit was drawn in a branch of the layout script: the two sources stand on two diffusion
islands with an n-tap strip between them, the stack node crosses the strip in local
interconnect, and the second island's gates have their own VBP rail. The core grew from
8559.4 to 14628.8 µm², and its extracted XA and XB from 31.3 and 28.7 fF to 35.5 and
32.9 fF.

Before the drawing, the unit's headroom was checked at 125 C on the schematic core (P6),
with 20 mismatch samples at each of tt, ff_hot and ss_cold (ss at 1.62 V with res and cap
high), all moved to 125 C. A scratch copy of tb/records/trimdac_steps.sp bisected all 32
trip points and, at the trip points of codes 0 and 31, read VDS − VDSAT of the drain half
(xmsrc) of every conducting unit: the 16 half-scale units at code 0, all 47 at code 31, and
the eight units of the VBP diode. The supply half works in triode, as the upper device of
any series stack does, and is not judged.

| Corner, at 125 C | Samples with 32 trip points | Least VDS − VDSAT, DAC units | Least VDS − VDSAT, VBP diode | Codes 0 and 31 off the line of codes 1 to 30 | Worst of codes 1 to 30 off it | Largest step |
|---|---|---|---|---|---|---|
| tt | 20 of 20 | 196.9 mV | 480.8 mV | -0.031 to 0.020 mV | 0.043 mV | 1.148 mV |
| ff_hot | 20 of 20 | 149.7 mV | 639.8 mV | -0.028 to 0.017 mV | 0.047 mV | 1.171 mV |
| ss_cold | 20 of 20 | 235.1 mV | 314.4 mV | -0.031 to 0.018 mV | 0.045 mV | 1.140 mV |

The line is a least-squares fit through codes 1 to 30 of each sample. Every drain half
stays in saturation, and the end codes sit on the line as closely as the middle ones, so
the wider unit of P6 (two 1.0 × 20 µm) was not needed. The drain half's gm/I is 6.7 V⁻¹ at
tt and 27 C and 5.4 to 6.1 V⁻¹ at 125 C.

The MSB step was then run as in the attempts, 100 samples at tt, 27 C and 1.8 V, on the
drawn core and on the schematic core of that branch's commit (8965aa2).

| Run | Samples with a figure | Mean step | σ | σ / mean step |
|---|---|---|---|---|
| Drawn core, extracted | 100 | 1.0368 mV | 0.0796 mV | 7.68 % |
| Schematic core | 100 | 1.0058 mV | 0.0774 mV | 7.69 % |

The drawing costs nothing measurable, but the budget is missed again. The unit is the one
of attempt 4, so the rise from 5.76 % comes from the reference rebuilt since commit
3ad9ab3: the LSB itself now spreads more from sample to sample, and the step's σ holds that
spread as well as the units' own. `make mismatch` was started on the drawn core and stopped
after 47 of its 200 trimdac_steps samples, since the loaded machine would not finish it in
time. Over those 47 samples, and over
the same sample numbers of runs/mismatch:

| Figure over samples 1 to 47 | This unit, drawn core | Old unit (runs/mismatch) |
|---|---|---|
| Step from code 15 to 16, σ | 0.076 mV | 0.100 mV |
| Mean LSB (code 0 to 31), σ | 0.058 mV | 0.047 mV |
| Step from 15 to 16 less the sample's mean LSB, σ | 0.049 mV | 0.083 mV |
| Largest step over 1.2 mV | 2 samples | 8 samples |

The units' own part of the step fell by about 0.6, as the longer source should give, but
the LSB's spread alone is 5.6 % of an LSB, close to the whole 6 % budget. A longer unit
cannot close DR9 while that stays, so the next attempt should look at the reference's
mismatch (the replica at a sixteenth and the flat step's devices) before the unit again.

The branch was not landed. Besides missing DR9, the stacked unit needs more headroom at a
low supply: in the scratch copy of R10 (Design failures, Hold that did not follow the DAC
unit) its trip point at code 31 sat 2.1 mV below its 1.8 V value at 1.42 V at tt, and the
supply monitor now releases at 1.41 V there, so the power-up row at 2 mV would miss. The
core would also grow from 8559.4 to 14628.8 µm², with the VBP wiring at 297 fF instead of
128 fF. The patch holds the unit, the layout script, the planted layout fault's new hunk
header and the area figures of the README and datasheet, against commit 7087454.
