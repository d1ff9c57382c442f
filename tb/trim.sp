hostrim rising trip-point error after one trim at 27 C and 1.8 V
.include ../ip/hostrim_analog.spice
.include hostrim_fixture.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8 vref=1.1
.param target=0
vdd vdd 0 {vdd}
vref vrefs 0 {vref}
vin vins 0 dc {vref} pwl(0 {vref} 1u {vref})
vc4 c4 0 0
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0
vtm ctm 0 0
xfix vdd 0 vins vrefs c4 c3 c2 c1 c0 ctm out hostrim_fixture

* Reads the corner's temperature for the measurement after the trim.
btemp tk 0 v=temper
rtemp tk 0 1meg

* The tester's wanted trip point lies target mV from VREF, which stands for
* a part whose native offset is that much.
vwant want vrefs {target*1m}
rwant want 0 1meg

.control
save v(out) v(vdd) v(tk) v(want)
op
let corner_temp = v(tk)
let row_supply = v(vdd)
let wanted = v(want)
set corner_temp = $&corner_temp
set row_supply = $&row_supply
set wanted = $&wanted

* TRIM AT 27 C AND 1.8 V
* The tester applies VIN half a nominal LSB (0.525 mV) above the wanted
* trip point, so the search ends on the nearest code.
option temp=27
alter vdd dc = 1.8
alter vtm dc = 1.8
let applied = $wanted + 0.000525
alter vin dc = $&applied
set found = 0
foreach weight 16 8 4 2 1
  let trial = $found + $weight
  let bit4 = 1.8 * floor(trial / 16)
  let bit3 = 1.8 * (floor(trial / 8) - 2 * floor(trial / 16))
  let bit2 = 1.8 * (floor(trial / 4) - 2 * floor(trial / 8))
  let bit1 = 1.8 * (floor(trial / 2) - 2 * floor(trial / 4))
  let bit0 = 1.8 * (trial - 2 * floor(trial / 2))
  set trial = $&trial
  alter vc4 dc = $&bit4
  alter vc3 dc = $&bit3
  alter vc2 dc = $&bit2
  alter vc1 dc = $&bit1
  alter vc0 dc = $&bit0
  op
  if v(out) > 0.9
    set found = $trial
  end
end
let found_code = $found
print found_code
let bit4 = $row_supply * floor(found_code / 16)
let bit3 = $row_supply * (floor(found_code / 8) - 2 * floor(found_code / 16))
let bit2 = $row_supply * (floor(found_code / 4) - 2 * floor(found_code / 8))
let bit1 = $row_supply * (floor(found_code / 2) - 2 * floor(found_code / 4))
let bit0 = $row_supply * (found_code - 2 * floor(found_code / 2))
alter vc4 dc = $&bit4
alter vc3 dc = $&bit3
alter vc2 dc = $&bit2
alter vc1 dc = $&bit1
alter vc0 dc = $&bit0

* RISING TRIP POINT AT THE ROW'S CONDITIONS
* An op, like each point of a dc sweep, is solved afresh under the kit's
* HSPICE compatibility, so inside the hysteresis band it may land on the
* high branch. Test mode has one solution, so ops there place the window:
* 70 mV around the wanted point, halved 15 times to 2 uV. A trip point
* outside those 70 mV leaves one end unmoved and prints no figure. The trip
* point in normal mode comes from a transient staircase that starts 40 mV
* below VREF, keeps the low branch, and climbs in 16 levels of 0.02 mV and
* 8 us each from 0.16 mV below the test-mode point. OUT that is already high
* at the start, or never rises, prints no figure.
option temp=$corner_temp
alter vdd dc = $row_supply
let half = $row_supply / 2
set threshold = $&half
let low = $wanted - 0.04
let high = $wanted + 0.03
set low = $&low
set high = $&high
set window_low = $low
set window_high = $high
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
set inside = 1
if ($low = $window_low) | ($high = $window_high)
  set inside = 0
end
let located = ($low + $high) / 2
set located = $&located

alter vtm dc = 0
set levels = 16
set pitch = 0.02m
set dwell = 8u
let first = $located - 0.16m
set first = $&first
let pw = vector(4 * $levels + 4)
let pw[1] = $wanted - 0.04
let pw[2] = 5u
let pw[3] = $wanted - 0.04
let k = 0
while k < $levels
  let pw[4*k+4] = 5u + k*$dwell + 10n
  let pw[4*k+5] = $first + k*$pitch
  let pw[4*k+6] = 5u + (k+1)*$dwell
  let pw[4*k+7] = $first + k*$pitch
  let k = k + 1
end
alter @vin[pwl] = pw
let stop = 5u + $levels*$dwell
set stop = $&stop
tran 10n $stop 0 0.5u
let outn = v(out) / v(vdd)
let start_level = outn[0]
meas tran flip when outn=0.5 rise=1
let flipped = floor((flip - 5u) / $dwell)
if start_level < 0.5
  if (flipped > 0) & ($inside = 1)
    let trip_error_mv = 1000 * ($first + (flipped - 0.5) * $pitch - $wanted)
    print trip_error_mv
  end
end
.endc
.end
