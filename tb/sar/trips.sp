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

* Test mode has one solution, so dc sweeps serve. Each code's window sits one
* nominal LSB above the last trip point.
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
    let low = $reference - 0.04
    let high = $reference + 0.01
  else
    let low = $predicted - 0.003
    let high = $predicted + 0.005
  end
  dc vin $&low $&high 0.0005
  meas dc coarse when v(out)=$threshold rise=1
  let low = coarse - 0.0003
  let high = coarse + 0.0003
  dc vin $&low $&high 0.00002
  meas dc trip when v(out)=$threshold rise=1
  echo "trip$code = $&trip"
  let next = trip + 0.00105
  set predicted = $&next
end
echo "trips_done = 1"
.endc
.end
