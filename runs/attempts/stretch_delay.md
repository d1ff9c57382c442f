# Attempts at the stretch delay (150 ns)

The stretch row delay_fast holds the slower edge at 10 mV overdrive to 150 ns at -40 and
125 C at every locked corner. The release run (runs/signoff/hostrim, extracted core) gives:

| Corner | -40 C | 125 C |
|---|---|---|
| tt | 178.2 ns | 154.9 ns |
| ss_cold (ss, 1.62 V, res and cap high) | 182.6 ns | 161.4 ns |
| ff_hot (ff, 1.98 V, res and cap low) | 169.1 ns | 183.7 ns |

The schematic core gives 140.6 ns at worst (runs/signoff/schematic_core). The difference is
the wiring of the drawn core: XA carries 31.3 fF, XB 28.7 fF and CO 16.9 fF, read from the
extracted netlist of hostrim_core, where the sizing search assumed 18, 14 and 5 fF.

## 1. More bias current

- Tried: the comparator's bias, bias_w_ibn, from 9.19 to 11.95 µm (1.30 times the tail,
  second stage and DAC reference current), stretch_delay_1.patch. The delay, iq and hyst
  benches at tt, ss_cold and ff_hot on the extracted core:
  `signoff sim -j 3 signoff/hostrim.toml delay iq hyst --corner tt,ss_cold,ff_hot`.
- Figure: slowest edge 154.4 ns (ss_cold, -40 C, falling at code 0). tt -40 C 149.8, tt 125 C
  129.5, ss_cold 125 C 138.6, ff_hot -40 C 144.9, ff_hot 125 C 153.3 ns. Supply current at
  tt 28.4 µA (limit 40), 41.4 µA at ff_hot. Hysteresis 12.18 to 13.92 mV (was 14.18 to
  15.92), since the hysteresis current stays while gm1 rises.
- Why it does not close the row: 30 % more current took 15.5 % off the slowest edge and left
  it 4.4 ns over. Extrapolated, not run: about 1.45 times the current, with the supply
  current at tt near 31 µA, and the hysteresis falling further toward DR6's budget of 11 mV
  from the 12.18 mV that 1.3 times gave at ss_cold.
  The bias width is also a gene of the sizing search, whose record sets the netlist, so a
  change by hand is no design; attempt 2 asks the search.

## 2. The sizing search held to 150 ns with the drawn core's loads

- Tried: stretch_delay_2.patch. The search's deck, sizing/comp_eval.sp, carries the extracted
  loads (XA 31.3 fF, XB 28.7 fF, CO 18.9 fF: 16.9 fF of core wiring and the channel's 2 fF)
  and takes the slower of code 31 and code 0 for each edge, since code 0's falling edge is
  the channel's slowest at ss_cold. The delay penalty's feasible bound moves from 200 ns to
  150 ns. `python3 -m sizing.run --seed 1 --population 24 --generations 16 --workers 6`.
  With the present sizes this deck reads 179.2 ns (ss_cold, falling) and 177.9 ns (ff_hot,
  rising), within 3.4 % of the delay bench on the extracted core.
- Figure: after 330 candidates the chosen one reads 156.7 ns in the deck (ff_hot, rising),
  with bias_w_ibn 21.71 µm (2.36 times the current), the deck's power 101 µW at ff_hot against
  57 µW, and an estimated offset sigma of 1.37 mV. On the schematic core (the layout script
  does not place its 4.05 µm load devices, so no extracted run was made) the delay bench
  gives 146.2 ns at worst, and the supply current at tt is 34.7 µA.
- Why it does not close the row: the search could not reach 150 ns at the drawn core's loads
  even at 2.4 times the current, and the candidate it chose misses DR8's offset budget of
  1.2 mV. The search weighs power, area and offset against the delay as the specification
  asks, and the stretch row does not outweigh them.

## 3. Less wiring on XA, XB and CO

- Tried: the schematic core with the extracted wiring lumped onto its nets in
  hostrim_channel, first whole (stretch_delay_3_check.patch: XA 31.27 fF, XB 28.68 fF, CO
  16.85 + 2 fF) and then halved (stretch_delay_3.patch), the delay bench at the three corners
  with --schematic. This asks how far a new layout of the DAC lines and trunks would have
  to cut the wiring.
- Figure: whole, 181.6 ns at worst (ss_cold, -40 C), within 4 ns of the extracted core at
  every corner, so the lumped loads stand in for the layout. Halved, 160.6 ns at worst
  (ss_cold, -40 C; ff_hot 125 C 160.4, tt -40 C 159.2 ns).
- Why it does not close the row: even half the wiring leaves 10.6 ns over. XA and XB must
  reach all 47 units of the DAC array, and the array already sets the run lengths; cutting
  the wiring by more than half needs a smaller array, which DR9 rules out (see
  dac_msb_mismatch.md, where the units must grow).

## Standing

The row stays missed at 183.7 ns (release run) and stays in signoff/pending. The three
attempts show the levers: current (attempt 1, 154.4 ns at 1.3 times), the search with the
real loads (attempt 2, 156.7 ns at 2.4 times and over the offset budget) and wiring (attempt
3, 160.6 ns at half). Only a mix of more current and less wiring reaches 150 ns, and DR9's
larger DAC units move the wiring the other way. The limit, 300 ns, is met at every corner.
