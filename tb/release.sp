hostrim power-up hold release at code 31 on a 1 us supply ramp
.include ../ip/hostrim_analog.spice
.include hostrim_fixture.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8 vref=1.1
.param code=31

* SOLVER
* The truncation-error test runs at trtol=1, as in the startup bench, where
* at 7 a settled comparator inside the band flipped at 0.5 us steps.
.option klu trtol=1

* SUPPLY
vsupply vdd_ramp 0 dc {vdd} pwl(0 0 1u {vdd})

* TRIM CODE
* The code pins follow the supply, as fuse outputs would.
e4 c4 0 vdd_ramp 0 {floor(code/16)}
e3 c3 0 vdd_ramp 0 {floor(code/8)-2*floor(code/16)}
e2 c2 0 vdd_ramp 0 {floor(code/4)-2*floor(code/8)}
e1 c1 0 vdd_ramp 0 {floor(code/2)-2*floor(code/4)}
e0 c0 0 vdd_ramp 0 {code-2*floor(code/2)}

* INPUTS
* VIN sits 2 mV below the rising trip point, inside the hysteresis band,
* where OUT must stay low and a false high during power-up latches. The
* offset is set in .control once the trip point is known.
vref vrefs 0 {vref}
vtrip trip vrefs dc 0                 ; rising trip point - VREF
vbelow vin_below trip dc 0

* TM is high for the operating points that find the trip point, low in the
* transient. The supply sits at its final value for those points.
vtm tm 0 dc {vdd} pwl(0 0 1 0)

* CHANNEL
xfix vdd_ramp 0 vin_below vrefs c4 c3 c2 c1 c0 tm out hostrim_fixture

* STEP LIMIT
* Breakpoints 10 and 15 ns apart over the whole run. Inside the band a large
* step at the hold's release can carry a settled comparator across to the
* other stable state (Design failures, Power-up pulse hidden by the extracted
* core).
vtick tick 0 pulse(0 1 0 10n 10n 15n 50n 500)
rtick tick 0 1meg

.control
save v(vdd_ramp) v(out) v(xfix.xdut.xchannel.xbuf.hold)

* TRIP POINT
* Bisection of operating points with TM high, as in the startup bench. The
* ends of the window are tried first, and a trip outside it voids the figure.
alter vtrip dc = -0.04
op
let half = v(vdd_ramp) / 2
set threshold = $&half
let low_end = v(out) lt $threshold
set bracketed = $&low_end
alter vtrip dc = 0.04
op
let high_end = $bracketed * (v(out) gt $threshold)
set bracketed = $&high_end
set low = -0.04
set high = 0.04
repeat 12
  let middle = ($low + $high) / 2
  set middle = $&middle
  alter vtrip dc = $middle
  op
  if v(out) gt $threshold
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

* The hold lets go about 12 us into the run at tt with the rebuilt
* reference, and up to 17.4 us with a DAC unit of two 0.5 x 20 um sources,
* whose VBP line is heavier. A false rise at the release latches, so 25 us
* is enough. A hold that never lets go reads 0 here and is caught by the
* startup bench's row powerup_above.
tran 0.1u 25u 0 0.5u

let last = length(time) - 1
let tend = time[last]
let dt = time[1,last] - time[0,last-1]

* HOLD RELEASE
let supplied = v(vdd_ramp) gt 0.6
let released = (v(xfix.xdut.xchannel.xbuf.hold) lt v(vdd_ramp)/2) * supplied
let release_us = 1e6 * vecmin(released*time + (1 - released)*tend)
print release_us

* OUTPUT HIGH
* From VDD = 0.6 V on. A trip point outside the window prints the run length.
let high = (v(out) gt v(vdd_ramp)/2) * supplied
let out_high_us = 1e6 * mean(high[1,last] * dt) * length(dt)
if $bracketed = 0
  let out_high_us = 1e6*tend
end
print out_high_us
.endc
.end
