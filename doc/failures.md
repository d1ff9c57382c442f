# Design failures

Each entry is a fault met while building the first cut, with its cause and fix.

## Load mirror below the pair's source at ss, -40 C, 1.62 V
With pfet_01v8 in M3 and M4 the diode needs about 1.15 V of VSG at ss and -40 C, so XA
sits near 0.47 V while the pair's common source is near 0.4 V. M1 leaves saturation.
The mirror and the second-stage device M6 are now pfet_01v8_lvt (VT about 0.65 V there),
which puts XA near 0.9 V. The price is mismatch: the kit's lvt coefficient is 10.8 mV·µm
against 5.8 mV·µm (runs/sizing/pelgrom.md), and the sizing cost takes the lvt figure.

## Start-up device with no voltage across it
The first start-up device injected current from the PMOS gate node into the NMOS diode.
At ss, -40 C and 1.62 V the reference sat in a near-zero state with both nodes at 0.54 V,
so the device had no VDS and the core current was 5 nA. The device now pulls the PMOS
gate to ground, which works whatever the zero state's voltages are.

## Start-up pull-down too weak when cold
At -40 C the 1 µm device that switches the start-up off did not overcome the 20 µm pull-up,
so the start-up device stayed on and held the core at a third of its current. The
switch-off device is 4/0.5 µm and the pull-up is two 0.42/20 µm devices in series (the
kit's models end at 20 µm, and a single 40 µm device has no model).

## VBH diode unable to carry the VGS/R current
The VGS/R follower needs about 1.5 µA through the VBH diode. A 1/8 µm regular PMOS diode
could not carry it within the supply, so the follower fell into triode with VBH 2 mV above
its source. The VBH diodes are now two 2/2 µm pfet_01v8_lvt devices, the twins of the
hysteresis source.

## Mirror ratio set by widths of different devices
The comparator bias IBN was written as a width ratio of the reference's 2 µm PMOS. The
kit's pfet_01v8 threshold rises with width (1.07 V at 1 µm, 1.14 V at 4 µm at tt), so 8 µm
gave 2.04 µA where the ratio promised 2.9 µA. The sizing tool now converts IBIAS with the
simulated 3.92 µm per µA at tt, and the DAC's VBP diode is built from the DAC's own unit.

## Headroom of PMOS devices read with the wrong sign
ngspice gives a PMOS its VDS and VDSAT as positive numbers. The first sizing deck negated
them and read the mirror's headroom as -0.7 V. The deck now takes VDS - VDSAT for both types.

## Test mode oscillating near the trip point
With VIN behind its 100 kOhm source, test mode at code 16 toggled OUT about 190 times in
20 µs when VIN sat 0.05 to 0.2 mV above the trip point, and VIN swung 4.3 mV. CO swings the
whole supply across M7's gate-drain capacitance into IBN, which moves the tail current, and
the tail node kicks VIN through M1's gate. A large capacitor on IBN stopped it, and one on VIN
or the tail did too. Four 10/10 µm nfet gate capacitors (about 2.8 pF at tt) now hold IBN, and a
scan of VIN in 0.1 mV steps across the trip point at tt, ss_cold and ff_hot shows no toggling.
Without the fix a SAR decision within 0.2 mV of a trip point would have been random.

## Dc sweeps that jump between branches
Under the kit's HSPICE compatibility mode, ngspice solves every point of a dc sweep afresh.
Inside the hysteresis band a normal-mode sweep landed on either branch from point to point,
and the first trim bench read the falling trip point as the rising one (-10 to -15 mV of
error). A nodeset on CO did not hold it. Normal-mode trip points now come from settled levels
of a transient staircase, which keeps its branch. Test mode has one solution, so dc sweeps
served there at first. Each of their points costs as much as an operating point from zero (39
Newton iterations at tt, against 6 a point without the compatibility mode), so the trim, trimdac,
offset, lsb, delay and monitor benches and the sar bench's trip points now halve a window of
operating points down to a few µV instead; the same window by sweep took three to seven times
the points, and CI ran past its time.

## Controller unusable after one analysis in d_cosim
The Icarus library behind d_cosim runs once per ngspice process. A second analysis or a
reset leaves the controller dead, and past about 1 ms of simulated time the shim reports time
reversal at D and TDO edges. The sar bench therefore runs the 32-code trip points and the
searches in separate ngspice processes, each search under 1 ms.

## Output pulse during power-up
On the channel bench's 10 µs supply ramp, OUT went high for about 0.2 µs at 7.2 µs, with VDD
near 1.3 V and VIN 40 mV below VREF. The reference starts abruptly there. IBN turned M7 on
at once while XB still sat near VDD, so CO fell until the first stage balanced about 0.2 µs
later. For a power-good monitor that is a false good. The channel bench counted decisions
only from 60 µs on, so no row saw it. The buffer's first stage is now a NOR of CO and a hold
node. A gate capacitor to VDD keeps hold at the supply while the reference is off, a copy of
M8 discharges it once IBN carries current, and the 0.8 pF delays the release by about 1 µs.
The channel bench now counts from VDD = 0.6 V, and the startup bench prints how long OUT is
high on its 1 µs and 1 ms ramps (row powerup_hold, 0.058 µs at tt without the hold, 0 with it,
both on the schematic core).

## Supply current that followed the time step
In the iq bench at tt, after OUT rose, OUT sat a few mV above VDD and the supply current
crept for about 100 µs. Rerun with a 0.1 µs step ceiling, the same instant read 8 mV above
VDD and 2.4 µA less current. No capacitor holds such a charge. OUT is a stiff node, gate
charge behind a PMOS in triode with a time constant near 0.1 ns, and the trapezoidal rule
does not damp an error on such a node at 50 ns steps, so the companion current alternates
in sign from step to step and the node never settles. The test-mode searches at tt showed
the same ringing at VIN and IBN (design review, R4), where the solver fell to 2.5 ns steps
for the last 180 µs of each search. Every bench now runs with Gear integration ([spice] options in the sign-off
configurations). With it OUT reads 1.800 V and the current 17.29 µA at 22 µs whether the
ceiling is 0.1 µs or none, and the delay at -40 C is 144.5, 145.1 and 145.1 ns at 0.5, 1
and 2 ns ceilings. A tt search now takes about a minute instead of 9 to 11.

## Trim step at the passive crossings
With ss transistors and res and cap low at 27 C, the largest trim step was 1.21 mV at
1.62 V and 1.23 mV at 1.98 V, and with ff transistors and res and cap high the range was
15.1 mV. The DAC's reference was a mirror of the core current, which goes as 1/R, while gm1
follows the tail only partly in moderate inversion, so the two spreads did not cancel. The
reference current is now the difference current of a small replica of the pair driven by a
fixed PTAT step, which is gm1 times the step at any tail current, resistor or inversion
level. Three versions of the replica were tried before it held:

- a diode in place of the poly string under the replica's gates let its tail fall into
  triode at ff and 125 C;
- a fixed diode on one drain instead of two matched loads moved the LSB about 3.5 % from
  1.62 to 1.98 V;
- one device of half the pair's width read the drawn core's LSB 4 % high, because the drawn
  pair's narrow fingers have a lower gm/I. The replica is now two fingers of the drawn
  finger width at four times the length.

signoff/hostrim_crossings.toml holds both crossings as rows in CI.

## Power-up pulse hidden by the extracted core
With the extracted core in place, the startup bench with VIN 40 mV below the trip point no
longer showed the pulse without the hold, at any locked corner, so the planted fault on the
hold passed. The pulse still matters most where it latches: with VIN inside the hysteresis
band a false high switches the hysteresis current on and OUT stays high. The fast copy of
the startup bench now has VIN 5 mV below the rising trip point. Without the hold its OUT
stays high for 1999 µs of the 2 ms at tt, and with the hold it stays low at every corner.

A first try put both copies inside the band, and the product then failed at ss_cold with OUT
high for most of the run. The comparator had settled low and flipped at the hold's release,
within one 0.17 µs step. Rerun with steps of 50 ns or less, the same circuit stayed low. Inside
the band both states are stable, so a large step at a switching edge can cross from one to
the other. The bench now forces breakpoints 10 and 15 ns apart for the first 20 µs, which
covers the fast copy's release. When every copy moved to 5 mV inside the band, at codes 0,
16 and 31, the slow copy at ss_cold and code 16 flipped high in the same way as the DAC came
on at 0.5 µs steps. The startup and dip decks now run the truncation-error test at trtol=1,
with under 5 % more time points, and then stayed low as with 50 ns steps.

## VGS/R loop of the hysteresis reference (R8)
The loop of xmna, the follower xmnb and the 450 kΩ string had 42 dB of gain and two poles
close together, one at xmna's drain (da) and one at the follower's source. The stability
bench, run once on the reference without its compensation (a run not kept), broke the loop
at xmnb's gate and read a phase margin of -0.6° at tt (crossover 101.8 MHz), +16.5° at
ss_cold and +1.6° at ff_hot. Every bench integrates with Gear at
steps of up to 0.5 µs, which damped the ringing, so nothing showed it. Under the
trapezoidal rule at 20 ps steps a 50 nA, 2 ns kick into da at tt grew into a 96.6 MHz
oscillation, 84 mV peak on da and 29 mV on VBH within 1 µs (runs/loop_kick).

A 46 fF gate capacitor on da (xmcap) now makes that node the dominant pole. The margin is
65.3° at tt, 71.2° at ss_cold and 63.9° at ff_hot, with the crossover near 23 MHz, and the
hysteresis did not move. The same kick now peaks at 1.81 mV on da and 0.53 mV on VBH and
falls below 1 % of its peak within 26.5 and 29.4 ns (runs/loop_kick, made by make loop-kick).
The stability bench holds the margin as a row at every corner.

## OUT high on power-up at an end code (R6)
The hold released once IBN flowed, but VBP, the gate line of 55 DAC units, still sat near
VDD and settled about 4 µs later. In that window the trip point was the untrimmed one. At
code 31 with VIN 5 mV below the trimmed rising trip point, OUT rose, the hysteresis current
switched on and OUT stayed high for the rest of the run. At code 16 the two DAC branches
scale together, so the benches, all at code 16, could not see it.

The release node of the new hold charges only while two DAC unit twins outrun a copy of
IBN, so it waits for the DAC current itself, and a 0.6 pF gate capacitor then adds about
8 µs. The startup bench now runs at codes 0, 16 and 31 with VIN 5 mV below the rising trip
point, where OUT stays low, and at codes 0 and 31 with VIN 5 mV above it, where OUT must
rise exactly once, after the reference is biased, and end high.

## OUT high after a supply dip (R9)
During a 50 µs dip to 0.9 or 1.0 V the reference kept IBN flowing, so the old hold stayed
released while the comparator, with its inputs above its supply, drove OUT high. When the
supply returned the hysteresis kept it there. Every power-up bench ramped from 0 V.

hostrim_bias now has a supply monitor. A copy of the core current feeds two NMOS diodes in
series, and when the supply can no longer hold that copy in saturation its mirror loses to
half the core current and UVLO rises. The threshold sits between the supply at which the
comparator stops deciding and the specification's 1.62 V, and row monitor_threshold holds
it below 1.55 V at -40, 27 and 125 C. UVLO empties the release capacitor, so every return
of the supply waits for the DAC again, and it also goes straight into the buffer's first
gate. A first version, in scratch runs at tt that were not kept, fed UVLO to the release
node only. The node then charged while the supply fell to 0 V, because VBP lags below VDD
and the twins conduct hard, and OUT was high for about 0.1 µs near 0.64 V. The direct input
removed that.

The first CI run on a clean clone failed dip_hold at ff_hot and code 31: OUT was high for
6.4 ns during the fall to 0 V. A 17 fF capacitor from the monitor's comparison node to VDD,
meant to raise UVLO on a fast ramp before the core runs, pulled that node down while the
supply fell, so UVLO rose only at 1.03 V against 1.20 V in the dc sweep, and the comparator
had already flipped at 1.04 V. Without the capacitor the dip and startup benches meet their
rows at all three corners.

The monitor's threshold cannot be put much below the supply at which the beta multiplier
itself starts to lose current. A resistor from VDD into a diode stack, compared with the
core current, was tried first in scratch dc sweeps: any threshold below that point never
tripped at 125 C, because the comparison current collapsed faster than the resistor's.

## Hold that did not follow the DAC unit (R10)
The hold's two twins were written out as 0.5 × 16 µm devices on VBP. With a DAC unit of two
0.5 × 20 µm sources in series, the eight-unit VBP diode sits further below VDD, each
written-out twin carried about 2.5 units, and rel charged while the heavier VBP line still
settled. In a scratch copy with that unit, the startup bench at code 31 with VIN 2 mV below
the trimmed rising trip point had OUT high on the 1 µs ramp for 1989.2 µs of 2 ms at tt and
1986.9 µs at ss_cold (schematic core). The twins are now instances of hostrim_dac_unit with
the switch on, so each carries one unit of whatever unit is drawn, and the same copy kept
OUT low on the 1 µs ramp at both corners.

The 1 ms ramp at tt still read 1236 µs in that copy (1240 µs before). The stacked unit,
not the hold, causes it. Its rising trip point at code 31 sits 2.1 mV below the 1.8 V value
at a 1.42 V supply and 3.1 mV below at 1.38 V, against 0.4 and 0.5 mV with today's unit. On
the slow ramp the hold lets go just above the monitor's 1.37 V, and OUT rose at 764 µs,
near 1.375 V, and latched. That unit needs more headroom, or the comparator a higher
supply before release, before it can land.

The power-up and dip rows now put VIN 2 mV inside the band, where a late release shows.
The hold's planted fault reran the four-channel 2 ms startup bench at every corner and
code, and now aims at a row of its own, one channel at code 31 on a 1 µs ramp for 25 µs.
With the stacked unit that row read 14.2 µs at tt and 11.9 µs at ss_cold with the old
twins, and 0 with the new ones.

At 2 mV two rows fail at ff_hot, with the old twins as with the new. On the 1 ms ramp at
code 31 the hold lets go at 1.213 V, just above the monitor's 1.20 V, where the rising trip
point sits 2.4 mV below its 1.98 V value, so OUT rises at the release and latches
(powerup_hold, 1387 µs). On the 1 µs fall to 1.2 V, CO falls with the supply, and UVLO rises
only 0.1 µs after the supply has arrived, so OUT is high for 19 to 52 ns at codes 0, 16 and
31 (dip_hold). The hold cannot mend either, since the DAC carries its current in both. They
need the monitor to hold the comparator at ff and 125 C up to about 1.4 V, where the trip
point at code 31 is 1.2 mV low (2.1 mV at 1.3 V).

## Bias diode at half width (R11)
IBN was halved to fit a second channel, with every current that mirrors it kept. With M8 at
half of M7's width and the same length, the kit's nfet_01v8 needed 6 to 10 mV more gate
voltage at the same current density, and the tail, M7 and the replica's tail rose by 5 to
13 % over the three corners. A single reference output device at half the width gave 8 to
18 % more than half of the earlier IBN. M8 now has half of M7's W/L at M7's gate area, with
the width divided and the length multiplied by √2, and the output is two devices in series.
The series pair alone gave 3.4 to 3.7 % less than half at every corner, so both are 3.5 %
wider than the sizing search's width. IBN, M5, M7 and the replica's tail then stay within
0.8 % of their earlier values at the three corners. M8 and the series pair drift with
temperature the same way, so the mirrors move by up to 2.9 % with ss at 125 C and ff at
-40 C.

## Trim correction proportional to absolute temperature (R7)
The DAC reference drove the pair's replica with n·UT·ln 3, so the LSB followed absolute
temperature (0.89 mV at ss and -40 C, 1.36 mV at ff and 125 C) while the native offset it
cancels hardly drifts. Each code of correction moved the trimmed trip point by about 0.28 mV
at 125 C, and a part trimmed against VREF ± 15 mV missed ±4 mV at 125 C. The step is now the
top of a divider from the emitter of a substrate PNP (sky130_fd_pr__pnp_05v5_W0p68L0p68)
whose base sits on a PTAT drop, with a PTAT current drawn out of the divider. VEB falls as
the two PTAT parts rise, and both parts are ratios of res_high_po, so the step follows
neither the resistor nor the MOS corner. A step built from a VGS/R current instead would
have carried the MOS threshold's spread into the LSB, about ±6 % between ss and ff.

Four things were found on the way, each by the LSB bench at -40, 27 and 125 C:
- The step must be slightly PTAT, not flat. The replica's law compresses a large step less
  at high temperature, and with a flat step the LSB fell 7 % from 27 to 125 C.
- The replica's gates first sat on a diode lift, whose VGS and VEB both fall with
  temperature. Their common level moved from 1.42 V at -40 C to 0.93 V at 125 C, the
  replica's tail left saturation when hot, and the LSB dropped 5 % more there. The lift is
  now a PTAT drop, so the common level stays near 1.15 V, as the pair's does at VREF.
- The PTAT current out of the divider was first one narrow device mirrored from the 1 µm
  core diode. The narrow device's current rose 10 % more than the core's between tt and ff.
  It is now a stack of the core diode's own twins.
- With the replica at a sixteenth, the difference diode at 1 µm width sat in another width
  bin from the DAC mirror xmnp, and the LSB moved 10 % between ss and ff. The diode is two
  2 µm devices in series, as wide as before.

A wrong node name also cost a run. The new start-up pull-up stack and the PTAT stack both
used sp1 to sp3, which joined them, and the LSB read 0.86 mV at tt. The pull-up's nodes are
now su1 to su3. A count of each node's connections in hostrim_bias, made by a scratch script
after the fix, found every internal node on two devices or more and no stack node on more
than two.

## Shared reference over its share of a dual (R11, reference side)
On separate supplies at tt the shared part of the reference drew 7.19 µA, most of it in the
pair's replica (2.77 µA), the supply monitor (1.22 µA), the core (1.45 µA) and the PTAT step
(0.99 µA). The replica now runs at a sixteenth of the pair, one finger a side, with its tail
two half-width devices in series so that it stays in M5's width bin. The start-up pull-up
is four 0.42/20 µm devices in series, 0.13 µA once the core runs. The VGS/R branch of the
hysteresis reference runs at half its current with a 900 kΩ string and half the PTAT part,
and one VBH diode carries it, so IH is unchanged. Its loop keeps 54.6 to 61.0° of margin.
With the new supply monitor (R14) the shared part reads 5.49 µA and a channel with its taps
15.35 µA in CI's run (runs/signoff/hostrim).

## Supply monitor spread over mismatch (R14)
The first monitor fed a copy of the core current into two stacked diodes and compared their
mirror with half the core current. Its threshold was the supply at which the copy left
saturation, a soft knee, and the comparison ran at 1.44 to 1 rather than 2 to 1, so over 30
samples its σ was 20 to 27 mV and its highest threshold 1.538 V at ss and -40 C. The monitor
now holds a node one VGS below VDD and a second NMOS, whose gate follows that node, pulls
the comparison node down once the node is a second VGS above ground. Both VGS carry mirrored
core currents, and the threshold moves by little more than the two devices' offsets: σ 6.3
to 6.6 mV over 20 samples at tt, ss_cold, ff_hot and the ss crossing, highest 1.519 V, and
0.64 µA instead of 1.22 µA. A larger sensor gate made UVLO rise 116 mV late on a supply
falling at 0.8 V/µs, so the sensor is a 1/4 µm device.

The threshold still fell about 1.4 mV/K, so it was 1.22 V at ff and 125 C, where the trip
point at code 31 sat over 2 mV low, and the power-up row at 2 mV missed there. The next
section gives the fix.

## Monitor below the reference's own floor (R14, at ff and 125 C)
At ff_hot, code 31, with VIN 2 mV below the rising trip point, OUT was high for 1368 µs on
the 1 ms ramp. The monitor let the comparator go at 1.22 V. An operating point at 1.25 V
showed why the trip point was low there. The beta multiplier's pfet_01v8 diode needs a VSG
of 1.10 V at ff and 125 C (1.27 V at ss and -40 C), so the four nfets of its K branch sat at
62 mV of VDS, in triode, and the core current had fallen 18 %. Two NMOS VGS track that VSG
poorly: they ran from 1.47 V at ss and -40 C to 1.22 V at ff and 125 C, while the core
needed about 1.48 and 1.36 V. Four recorded attempts kept the two VGS and added a PTAT poly
drop; the resistor corner moved that drop by 55 to 70 mV and left no room under 1.55 V at
the ss crossing.

A canary, a twin of the K branch with its top half a core resistor's drop lower, tracked
the core at nominal (1.39 to 1.45 V) but failed over mismatch: its current falls softly,
it was compared at 1.25 to 1 in weak inversion, and over 13 samples at ss and -40 C it
released anywhere from 1.10 to 1.54 V, or never. That was R14's first fault again.

The monitor now compares pg with rs directly, in a low-threshold PMOS pair with eight units
on the pg side and one on the rs side. The rs side takes the tail once pg - rs passes
n*UT*ln(8), 60 to 100 mV from -40 to 125 C, and its output turns a low-threshold NMOS on
against a weak pull-up. The threshold is thus the core's own VSG plus rs and that offset,
1.354 to 1.454 V at the three corners from -40 to 125 C, with σ 11.0 mV at ff and 125 C
and 10.8 mV at ss and -40 C over 20 samples each (CI's run, runs/signoff/hostrim). The startup and dip
benches at ff_hot, code 31 read 0 µs. A low-threshold core mirror (attempt 5 in
runs/attempts/powerup_hold.md) also passed the startup case, but it moved every current of
the reference and still left about 1 mV of droop by 1.3 V.
