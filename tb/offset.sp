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

* Test mode holds the hysteresis source off, so the transfer has one branch
* and a dc sweep is valid point by point. The rising trip of the low branch
* in normal mode is the same point. A 1 mV sweep brackets the trip and a
* 0.02 mV sweep over that bracket sets it.
.control
save v(out) v(vdd)

* COARSE
dc vin -40m 40m 1m
let outn = v(out)/v(vdd)
meas dc trip_coarse_v when outn=0.5 rise=1
let low = trip_coarse_v - 1m
let high = trip_coarse_v + 1m
set low = $&low
set high = $&high

* FINE
dc vin $low $high 0.02m
let outn = v(out)/v(vdd)
meas dc trip_v when outn=0.5 rise=1
let vos_mv = 1e3*trip_v
print vos_mv
.endc
.end
