# Attempts at the open rows

One file for each row of signoff/pending that holds a missed figure: what each attempt
tried, the figure it gave and why it did not close the row. Every attempt was made in a
scratch copy of the tree with the patch beside its note (apply it with `git apply` to a copy
of that commit): at commit 3ad9ab3 for the first three files, at da1eaa0 and c2ea6f3 for the first four of
powerup_hold.md, at 1233b7d for its fifth and at 7087454 for the fifth of
dac_msb_mismatch.md. None of them is in the product, except the seventh of powerup_hold.md,
the supply monitor of today. The runs were made
with `signoff sim` into the copy's build/ folder, which is not kept; the figures below were
read from their logs.

| File | Row | Attempts | Closed |
|---|---|---|---|
| stretch_delay.md | the stretch delay row, 150 ns | 4 | no |
| dac_msb_mismatch.md | DR9's MSB step budget, σ ≤ 6 % of an LSB | 5 | no: the fourth met it on the schematic before the reference was rebuilt, and drawn (the fifth) it gives 7.7 %; not landed |
| delay_vs_search.md | DR3, the delay against the search's, within 10 % | 1 | met by a rerun search's sizes by 0.3 %; not landed |
| powerup_hold.md | powerup_hold at ff_hot, code 31, VIN 2 mV inside the band | 7 | the seventh, in the product |
