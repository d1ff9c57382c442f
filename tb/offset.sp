hostrim untrimmed offset at code 16
.include ../ip/hostrim_analog.spice
.include hostrim_fixture.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8 vref=1.1
vdd vdd 0 {vdd}
vref vrefs 0 {vref}
vin vins vrefs 0                      ; VIN - VREF, the swept source

* CODE 16, TEST MODE
vc4 c4 0 {vdd}
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0
vtm ctm 0 {vdd}

xfix vdd 0 vins vrefs c4 c3 c2 c1 c0 ctm out hostrim_fixture

* Test mode holds the hysteresis source off, so OUT has one solution at each
* VIN and the rising trip of the low branch in normal mode is the same
* point. An op costs what one point of a dc sweep does, so the trip is found
* by halving the window from 40 mV below to 40 mV above VREF 15 times, to
* 2.4 uV. A trip point outside the window leaves one end unmoved and prints
* no figure.
.control
save v(out) v(vdd)
op
let half = v(vdd) / 2
set threshold = $&half
set low = -40m
set high = 40m
repeat 15
  let middle = ($low + $high) / 2
  set middle = $&middle
  alter vin dc = $middle
  op
  if v(out) > $threshold
    set high = $middle
  else
    set low = $middle
  end
end
if ($low = -40m) | ($high = 40m)
  echo the trip point lies more than 40 mV from VREF: no figure
else
  let vos_mv = 500 * ($low + $high)
  print vos_mv
end
.endc
.end
