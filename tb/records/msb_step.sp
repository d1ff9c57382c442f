hostrim trim step from code 15 to 16 in test mode, for the DAC's MSB attempts
.include ../../ip/hostrim_analog.spice
.include ../hostrim_fixture.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8 vref=1.1
vdd vdd 0 {vdd}
vref vrefs 0 {vref}
vin vins vrefs 0                      ; VIN - VREF, set in .control
vc4 c4 0 0
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0
vtm ctm 0 {vdd}
xfix vdd 0 vins vrefs c4 c3 c2 c1 c0 ctm out hostrim_fixture

* The step that swaps 15 units for 16 (DR9), bisected on operating points as
* in tb/records/trimdac_steps.sp, from a fixed bracket of ±32 mV about VREF,
* which holds both trip points with mismatch. Only codes 15 and 16 are
* solved, a sixteenth of that deck's points, so an attempt can run many
* samples.
.control
save v(out) v(vdd)
op
let half = v(vdd) / 2
set threshold = $&half

foreach code 15 16
  let supply = 2 * $threshold
  let bit4 = supply * floor($code / 16)
  let bit3 = supply * (floor($code / 8) - 2 * floor($code / 16))
  let bit2 = supply * (floor($code / 4) - 2 * floor($code / 8))
  let bit1 = supply * (floor($code / 2) - 2 * floor($code / 4))
  let bit0 = supply * ($code - 2 * floor($code / 2))
  alter vc4 dc = $&bit4
  alter vc3 dc = $&bit3
  alter vc2 dc = $&bit2
  alter vc1 dc = $&bit1
  alter vc0 dc = $&bit0
  set low = -0.032
  set high = 0.032
  alter vin dc = $low
  op
  if v(out) > $threshold
    echo msb_step: code $code is high at the bracket's low end
    quit 1
  end
  alter vin dc = $high
  op
  if v(out) < $threshold
    echo msb_step: code $code is low at the bracket's high end
    quit 1
  end
  foreach pass 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17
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
  let trip = ($low + $high) / 2
  set trip{$code} = $&trip
end

let step_msb_mv = 1000 * ($trip16 - $trip15)
echo "step_msb_mv = $&step_msb_mv"
.endc
.end
