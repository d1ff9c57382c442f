# Attempt at DR3, the delay against the sizing search's

DR3 (the design review's table) asks that the delay bench at ss_cold lie within 10 % of
the delay that the sizing search recorded at ss_cold. runs/delay_search gives 182.6 ns on
the extracted core against the recorded 150.9 ns, 21 % over. Most of the gap is the
search deck's estimated loads (XA 18 fF, XB 14 fF, CO 5 fF) against the drawn core's
wiring, and the rest is the code: the deck times code 31 in test mode, and the bench's
slowest edge at ss_cold is the falling one at code 0.

## 1. The search deck with the drawn core's loads and code 0, and the search rerun

- Tried: delay_vs_search_1.patch. sizing/comp_eval.sp carries XA 31.3 fF, XB 28.7 fF and CO
  18.9 fF (the extracted core's wiring and the channel's 2 fF), and times both edges at
  codes 31 and 0, printing the slower of the two codes for each edge. The patch also echoes
  the four delays on a line of their own, which the search does not read. The penalty
  bounds stay as they are (200 and 300 ns). With today's sizes the deck reads 179.2 ns at
  ss_cold, within 1.9 % of the bench's 182.6 ns. The search was rerun with its recorded
  settings and 5 workers:
  `python3 -m sizing.run --seed 1 --population 24 --generations 16 --workers 5` (1000 s).
- Figure: the search chose other sizes (w1 7.90, l1 3.56, w3 3.62, l3 4.85, w5 15.68, l5
  4.61, w6 5.15, l6 1.46, w7 7.72, l7 3.38, bias_w_ibn 21.12 µm) at a cost of 3.74, with
  155.1 ns recorded at ss_cold and 158.9 ns at ff_hot, 77.5 µW and an estimated offset
  sigma of 1.34 mV. The layout script drew them, and on that extracted core the delay,
  iq, hyst and trimdac benches at the three corners give: delay 170.1 ns at ss_cold, -40 C,
  9.7 % over the new record, and 173.3 ns at worst (ff_hot, 125 C); supply current 26.6 µA
  at tt; hysteresis 16.30 to 17.98 mV; trim range 16.09 mV and trim step 1.13 mV at worst.
- Standing: with these sizes DR3 would be met, by 0.3 % of margin, the delay would fall
  from 183.7 to 173.3 ns, and every row run here stays met. They were not landed: the
  supply current rises 14 %, the hysteresis rises by about 2 mV to within 1 mV of the
  19 mV top of DR6's budget, and the offset estimate rises from 1.27 to 1.34 mV against
  DR8's 1.2 mV. Before the change can be judged, the 200-sample record, the crossings, DRC
  and LVS, the model and every other record must be redone on it, a redesign of its own.
  The row stays in signoff/pending; the next search is to run with this deck, and its
  candidate is to be judged on DR6 and DR8 as well.
