hostrim reference start-up and power-up hold on 1 us and 1 ms supply ramps
.include ../ip/hostrim_analog.spice
.include hostrim_fixture.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8 vref=1.1
.param code=16

* SOLVER
* Four whole channels spend most of the run loading and factoring the
* matrix, and KLU takes a third off the sparse solver's time with the same
* time points and figures.
* The truncation-error test runs at trtol=1, not 7. With 7 and 0.5 us steps,
* the settled comparators of both copies below the trip point flipped at
* ss_cold as the hold let go and the DAC came on, and with 1 they stayed
* low, as with 50 ns steps, for under 5 % more time points.
.option klu trtol=1

* CHANNEL AT THE TRIM CODE
* The code pins follow the channel's own supply, as fuse outputs would.
.subckt channel_at_code VDD VINS VREFS CTM OUT
e4 c4 0 VDD 0 {floor(code/16)}
e3 c3 0 VDD 0 {floor(code/8)-2*floor(code/16)}
e2 c2 0 VDD 0 {floor(code/4)-2*floor(code/8)}
e1 c1 0 VDD 0 {floor(code/2)-2*floor(code/4)}
e0 c0 0 VDD 0 {code-2*floor(code/2)}
xfix VDD 0 VINS VREFS c4 c3 c2 c1 c0 CTM OUT hostrim_fixture
.ends channel_at_code

* INPUTS
* VIN sits 2 mV below the rising trip point in the copies that must stay
* low, inside the hysteresis band, where a false high during power-up
* latches and a late release shows. The other copies sit 2 mV above it.
* Both offsets are set in .control once the trip point is known.
vref vrefs 0 {vref}
vtrip trip vrefs dc 0                 ; rising trip point - VREF
vbelow vin_below trip dc 0
vabove vin_above trip dc 0

* TM is high for the operating points that find the trip point, low in the
* transient. The supplies sit at their final value for those points.
vtm tm 0 dc {vdd} pwl(0 0 1 0)

* COPIES
* Four whole channels, so the reference sees its real loads, each with its
* own supply ramp from 0 V.
vfast vdd_fast 0 dc {vdd} pwl(0 0 1u {vdd})
xfast vdd_fast vin_below vrefs tm out_fast channel_at_code
vslow vdd_slow 0 dc {vdd} pwl(0 0 1m {vdd})
xslow vdd_slow vin_below vrefs tm out_slow channel_at_code
vfast_above vdd_fast_above 0 dc {vdd} pwl(0 0 1u {vdd})
xfast_above vdd_fast_above vin_above vrefs tm out_fast_above channel_at_code
vslow_above vdd_slow_above 0 dc {vdd} pwl(0 0 1m {vdd})
xslow_above vdd_slow_above vin_above vrefs tm out_slow_above channel_at_code

* STEP LIMIT
* Breakpoints 10 and 15 ns apart for the first 20 us. Inside the band,
* steps of 0.2 us at the hold's release flipped the settled comparator of
* the fast copy, which steps of 50 ns did not (Design failures, Power-up
* pulse hidden by the extracted core). These 20 us take about two thirds of
* the run's time points.
vtick tick 0 pulse(0 1 0 10n 10n 15n 50n 400)
rtick tick 0 1meg

* The settling time of the fast and slow copies below the trip point is
* taken against the larger final current of the two, so a reference that
* stays off sits outside the band to the end. Such a copy, or two copies
* below a tenth of the 0.7 uA core current, print the run length.
.control
save v(vdd_fast) v(vdd_slow) v(vdd_fast_above) v(vdd_slow_above)
save v(out_fast) v(out_slow) v(out_fast_above) v(out_slow_above)
save @m.xfast.xfix.xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
save @m.xslow.xfix.xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
save @m.xfast_above.xfix.xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
save @m.xslow_above.xfix.xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]

* TRIP POINT
* Bisection of operating points with TM high and every copy at VIN. The ends
* of the window are tried first, and a trip outside it voids the hold
* figures below.
alter vtrip dc = -0.04
op
let half = v(vdd_fast) / 2
set threshold = $&half
let low_end = v(out_fast) lt $threshold
set bracketed = $&low_end
alter vtrip dc = 0.04
op
let high_end = $bracketed * (v(out_fast) gt $threshold)
set bracketed = $&high_end
set low = -0.04
set high = 0.04
repeat 12
  let middle = ($low + $high) / 2
  set middle = $&middle
  alter vtrip dc = $middle
  op
  if v(out_fast) gt $threshold
    set high = $middle
  else
    set low = $middle
  end
end
let trip = ($low + $high) / 2
let trip_mv = 1000 * trip
print trip_mv
alter vtrip dc = $&trip
alter vbelow dc = -0.002
alter vabove dc = 0.002

tran 0.1u 2m 0 0.5u

* FINAL VALUES
let ifast = @m.xfast.xfix.xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
let islow = @m.xslow.xfix.xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
let last = length(time) - 1
let tend = time[last]
let ifast_final_ua = 1e6*ifast[last]
let islow_final_ua = 1e6*islow[last]
let ref = ifast[last]
if islow[last] > ref
  let ref = islow[last]
end
print ifast_final_ua islow_final_ua

* SUPPLY AT 90 %
let level_fast = 0.9*v(vdd_fast)[last]
let level_slow = 0.9*v(vdd_slow)[last]
set level_fast = $&level_fast
set level_slow = $&level_slow
meas tran t90_fast when v(vdd_fast)=$level_fast rise=1
meas tran t90_slow when v(vdd_slow)=$level_slow rise=1

* LAST EXIT FROM THE 5 % BAND
let outside_fast = abs(ifast/ref - 1) gt 0.05
let outside_slow = abs(islow/ref - 1) gt 0.05
let exit_fast = vecmax(outside_fast*time)
let exit_slow = vecmax(outside_slow*time)
let settle_fast_us = 1e6*(exit_fast - t90_fast)
let settle_slow_us = 1e6*(exit_slow - t90_slow)
if settle_fast_us < 0
  let settle_fast_us = 0
end
if settle_slow_us < 0
  let settle_slow_us = 0
end
if outside_fast[last] > 0
  let settle_fast_us = 1e6*tend
end
if outside_slow[last] > 0
  let settle_slow_us = 1e6*tend
end
let settle_us = settle_fast_us
if settle_slow_us > settle_us
  let settle_us = settle_slow_us
end
if ref < 0.07u
  let settle_us = 1e6*tend
end
print settle_fast_us settle_slow_us settle_us

* OUTPUT HIGH DURING POWER-UP
* VIN stays below the trip point, so OUT must stay low from VDD = 0.6 V on.
let dt = time[1,last] - time[0,last-1]
let at = time[1,last]
let high_fast = (v(out_fast) gt v(vdd_fast)/2) * (v(vdd_fast) gt 0.6)
let high_slow = (v(out_slow) gt v(vdd_slow)/2) * (v(vdd_slow) gt 0.6)
let out_high_fast_us = 1e6 * mean(high_fast[1,last] * dt) * length(dt)
let out_high_slow_us = 1e6 * mean(high_slow[1,last] * dt) * length(dt)
let out_high_us = out_high_fast_us + out_high_slow_us
if $bracketed = 0
  let out_high_us = 2e6*tend
end
print out_high_fast_us out_high_slow_us out_high_us

* FINAL STATE ABOVE THE TRIP POINT
* OUT must rise once, after the copy's reference current first reaches half
* its final value, and end high. Half, not the 5 % band, because on the 1 ms
* ramp the current follows the supply until about 1.4 V. Edges count from
* VDD = 0.6 V on, on the simulator's own time points. A copy counts as wrong
* until every check on it has passed, so a failed expression leaves it wrong.
let wrong_above = 2
foreach copy fast_above slow_above
  let current = @m.x{$copy}.xfix.xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
  let started = current ge current[last]/2
  let biased = vecmin(started*time + (1 - started)*1)
  let state = (v(out_{$copy}) gt v(vdd_{$copy})/2) * (v(vdd_{$copy}) gt 0.6)
  let changes = abs(state[1,last] - state[0,last-1])
  let edges = floor(mean(changes) * length(changes) + 0.5)
  let first_edge = vecmin(changes*at + (1 - changes)*1)
  let biased_us_{$copy} = 1e6*biased
  let first_edge_us_{$copy} = 1e6*first_edge
  let edges_{$copy} = edges
  print biased_us_{$copy} first_edge_us_{$copy} edges_{$copy}
  if (edges eq 1) and (first_edge gt biased) and (state[last] eq 1) and ($bracketed eq 1)
    let wrong_above = wrong_above - 1
  end
end
print wrong_above
.endc
.end
