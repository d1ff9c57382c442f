hostrim reference start-up on 1 us and 1 ms supply ramps
.include ../ip/hostrim_analog.spice
.include hostrim_fixture.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8 vref=1.1
vref vrefs 0 {vref}

* VIN of the fast copy sits 5 mV below the rising trip point, inside the
* hysteresis band, where a false high during power-up latches and stays.
* The slow copy's sits 40 mV below.
vinf vinf 0 {vref-0.005}
vins vins 0 {vref-0.04}

* Two whole channels in their fixtures, so the reference sees its real
* loads, each with its own supply ramp from 0 V. Code 16, normal mode.
vfast vddf 0 pwl(0 0 1u {vdd})
xfast vddf 0 vinf vrefs vddf 0 0 0 0 0 outf hostrim_fixture
vslow vdds 0 pwl(0 0 1m {vdd})
xslow vdds 0 vins vrefs vdds 0 0 0 0 0 outs hostrim_fixture

* STEP LIMIT
* Breakpoints every 25 ns for the first 20 us. Inside the band, steps of
* 0.2 us at the hold's release flipped the settled comparator of the fast
* copy, which steps of 50 ns did not (doc/failures.md).
vtick tick 0 pulse(0 1 0 10n 10n 15n 50n 400)
rtick tick 0 1meg

* The settling time of each copy is taken against the larger final current
* of the two, so a reference that stays off sits outside the band to the
* end. Such a copy, or two copies below a tenth of the 0.7 uA core current,
* print the run length.
.control
save v(vddf) v(vdds) v(outf) v(outs)
save @m.xfast.xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
save @m.xslow.xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
tran 0.1u 2m 0 0.5u

* FINAL VALUES
let ifast = @m.xfast.xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
let islow = @m.xslow.xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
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
let level_fast = 0.9*v(vddf)[last]
let level_slow = 0.9*v(vdds)[last]
set level_fast = $&level_fast
set level_slow = $&level_slow
meas tran t90_fast when v(vddf)=$level_fast rise=1
meas tran t90_slow when v(vdds)=$level_slow rise=1

* LAST EXIT FROM THE 5 % BAND
let out_fast = abs(ifast/ref - 1) gt 0.05
let out_slow = abs(islow/ref - 1) gt 0.05
let exit_fast = vecmax(out_fast*time)
let exit_slow = vecmax(out_slow*time)
let settle_fast_us = 1e6*(exit_fast - t90_fast)
let settle_slow_us = 1e6*(exit_slow - t90_slow)
if settle_fast_us < 0
  let settle_fast_us = 0
end
if settle_slow_us < 0
  let settle_slow_us = 0
end
if out_fast[last] > 0
  let settle_fast_us = 1e6*tend
end
if out_slow[last] > 0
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
let high_fast = (v(outf) gt v(vddf)/2) * (v(vddf) gt 0.6)
let high_slow = (v(outs) gt v(vdds)/2) * (v(vdds) gt 0.6)
let out_high_fast_us = 1e6 * mean(high_fast[1,last] * dt) * length(dt)
let out_high_slow_us = 1e6 * mean(high_slow[1,last] * dt) * length(dt)
let out_high_us = out_high_fast_us + out_high_slow_us
print out_high_fast_us out_high_slow_us out_high_us
.endc
.end
