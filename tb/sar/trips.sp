hostrim rising trip points of all 32 codes in test mode, for the sar bench
.include @HEADER@
.include @NETLIST@
.include @ROOT@/ip/hostrim_analog.spice
.include @ROOT@/tb/hostrim_fixture.spice
.include @PDK_ROOT@/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vdd vdd 0 {vdd}
vref vrefs 0 {vref}
vin vins 0 {vref}
vc4 c4 0 0
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0
vtm ctm 0 {vdd}
xfix vdd 0 vins vrefs c4 c3 c2 c1 c0 ctm out hostrim_fixture

* Test mode has one solution, so ops serve, each solved afresh as a point of
* a dc sweep is. Each code's window, 8 mV from 3 mV below a point one
* nominal LSB above the last trip point, is halved 12 times to 2 uV; code
* 0's, and any code's whose trip point lies outside its window, is 100 mV
* around VREF, halved 16 times. The search is tb/trimdac.sp's.
.control
save v(out) v(vdd) v(vrefs)
op
let supply = v(vdd)
let reference = v(vrefs)
set supply = $&supply
set reference = $&reference
let half = $supply / 2
set threshold = $&half
set predicted = $reference
let wide_low = $reference - 0.05
let wide_high = $reference + 0.05
set wide_low = $&wide_low
set wide_high = $&wide_high

foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let bit4 = $supply * floor($code / 16)
  let bit3 = $supply * (floor($code / 8) - 2 * floor($code / 16))
  let bit2 = $supply * (floor($code / 4) - 2 * floor($code / 8))
  let bit1 = $supply * (floor($code / 2) - 2 * floor($code / 4))
  let bit0 = $supply * ($code - 2 * floor($code / 2))
  alter vc4 dc = $&bit4
  alter vc3 dc = $&bit3
  alter vc2 dc = $&bit2
  alter vc1 dc = $&bit1
  alter vc0 dc = $&bit0
  if $code = 0
    set low = $wide_low
    set high = $wide_high
  else
    let low = $predicted - 0.003
    let high = $predicted + 0.005
    set low = $&low
    set high = $&high
  end
  set window_low = $low
  set window_high = $high
  repeat 12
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
  if $code = 0
    repeat 4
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
  end
  if ($low = $window_low) | ($high = $window_high)
    set low = $wide_low
    set high = $wide_high
    repeat 16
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
  end
  if ($low = $wide_low) | ($high = $wide_high)
    echo "a trip point lies more than 50 mV from VREF"
    quit 1
  end
  let trip = ($low + $high) / 2
  echo "trip$code = $&trip"
  let next = trip + 0.00105
  set predicted = $&next
end
echo "trips_done = 1"
.endc
.end
