hostrim mid-scale LSB at 27 C and at the row's temperature
.include ../ip/hostrim_analog.spice
.include hostrim_fixture.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8 vref=1.1
vdd vdd 0 {vdd}
vref vrefs 0 {vref}
vin vins 0 {vref}
vc4 c4 0 0
vc3 c3 0 {vdd}
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0
vtm ctm 0 {vdd}
xfix vdd 0 vins vrefs c4 c3 c2 c1 c0 ctm out hostrim_fixture

* Reads the corner's temperature.
btemp tk 0 v=temper
rtemp tk 0 1meg

* The LSB is the mean step from code 8 to code 24, which sit symmetric about
* mid-scale on the pair's law. Test mode has one solution, so ops serve: each
* trip point comes from a window 30 mV either side of VREF halved 15 times,
* to 1.8 uV. A trip point outside the window leaves one end unmoved and
* prints no figure.
.control
save v(out) v(vdd) v(vrefs) v(tk)
op
let corner_temp = v(tk)
let supply = v(vdd)
let reference = v(vrefs)
set corner_temp = $&corner_temp
set supply = $&supply
set reference = $&reference
let half = $supply / 2
set threshold = $&half

* LSB AT 27 C, THEN AT THE ROW'S TEMPERATURE
set pass = 27
set inside = 1
foreach temperature 27 $corner_temp
  option temp=$temperature
  foreach code 8 24
    alter vc4 dc = 0
    if $code = 24
      alter vc4 dc = $supply
    end
    let low = $reference - 0.03
    let high = $reference + 0.03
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
    if ($low = $window_low) | ($high = $window_high)
      set inside = 0
    end
    let trip = ($low + $high) / 2
    set trip{$code} = $&trip
  end
  let lsb = ($trip24 - $trip8) / 16
  set lsb_{$pass} = $&lsb
  set pass = row
end

let lsb_27_mv = 1000 * $lsb_27
let lsb_row_mv = 1000 * $lsb_row
let lsb_drift_pct = 100 * (lsb_row_mv / lsb_27_mv - 1)
if $inside = 1
  print lsb_27_mv lsb_row_mv lsb_drift_pct
else
  echo a trip point lies more than 30 mV from VREF: no figure
end
.endc
.end
