hostrim block figures for the model: DAC currents, the pair at mid-scale and the hysteresis current
.include @HEADER@
.include @NETLIST@

vdd vdd 0 {vdd}
vref vref 0 {vref}
vin vin vref dc 0                     ; VIN - VREF

* CHANNEL IN TEST MODE AT CODE 15
* The blocks are joined as in hostrim_channel. An ideal current into XA sets
* the pair's balance, so no code of the comparison supplies a figure.
xbias vdd 0 vbp vbh ibn uvlo hostrim_bias
xcore vdd 0 vin vref ibn vbp d4 d3 d2 d1 d0 xa xb co hostrim_core
xhyst vdd 0 vbh out tm xb hostrim_hyst
xbuf vdd 0 co ibn vbp uvlo out hostrim_buf
vd4 d4 0 0
vd3 d3 0 {vdd}
vd2 d2 0 {vdd}
vd1 d1 0 {vdd}
vd0 d0 0 {vdd}
vtm tm 0 {vdd}
ix vdd xa dc 0

* DAC COPY
* A second core on the channel's VBP, with its tail off and XA and XB held at
* their voltages at the trip point. M3 conducts at the held XA, so the bit
* weights are differences of codes. I_B is read with XA at VDD, where the
* mirror is off, less what flows into XB of a third core whose DAC is off
* (VBP at VDD) and which is held alike, since the off comparator leaks into
* XB when hot.
xdac vdd 0 vref vref 0 vbp e4 e3 e2 e1 e0 fa fb fco hostrim_core
xleak vdd 0 vref vref 0 vdd e4 e3 e2 e1 e0 vdd fl fcl hostrim_core
vfl fl 0 {vdd}
ve4 e4 0 0
ve3 e3 0 0
ve2 e2 0 0
ve1 e1 0 0
ve0 e0 0 0
vfa fa 0 {vdd}
vfb fb 0 {vdd}

* HYSTERESIS COPY
* Enabled, into XB held at its voltage at the trip point.
xhcopy vdd 0 vbh vdd 0 fh hostrim_hyst
vfh fh 0 {vdd}

* Test mode has one solution, so trip points come from a bisection of
* operating points to 0.5 uV. A dc sweep costs more, since under the sign-off
* start-up file every one of its points is solved from scratch. Trip points
* are printed in V as VIN - VREF, and currents in A. Each bit weight is the
* difference of two codes outside the comparison.
.control
save v(out) v(xa) v(xb) v(vdd) v(vref) i(vfa) i(vfb) i(vfh) i(vfl)
set numdgt = 10
op
let supply = v(vdd)
let reference = v(vref)
set supply = $&supply
set reference = $&reference
let supply_v = v(vdd)
let reference_v = v(vref)
print supply_v reference_v
let half = $supply / 2
set threshold = $&half
set count = 0

* TRIP POINT AT CODE 15
set low = -@WINDOW@
set high = @WINDOW@
repeat 18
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
let trip15_v = ($low + $high) / 2
print trip15_v
set trip = $&trip15_v
alter vin dc = $trip
op
let xa_v = v(xa)
let xb_v = v(xb)
print xa_v xb_v
set held_xa = $&xa_v
set held_xb = $&xb_v

* DAC CURRENTS
alter vfa dc = $held_xa
alter vfb dc = $held_xb
alter vfl dc = $held_xb
alter vfh dc = $held_xb
foreach code 1 2 3 5 9 17
  let bit4 = $supply * floor($code / 16)
  let bit3 = $supply * (floor($code / 8) - 2 * floor($code / 16))
  let bit2 = $supply * (floor($code / 4) - 2 * floor($code / 8))
  let bit1 = $supply * (floor($code / 2) - 2 * floor($code / 4))
  let bit0 = $supply * ($code - 2 * floor($code / 2))
  alter ve4 dc = $&bit4
  alter ve3 dc = $&bit3
  alter ve2 dc = $&bit2
  alter ve1 dc = $&bit1
  alter ve0 dc = $&bit0
  op
  let held = i(vfa)
  set xa{$code} = $&held
end
alter vfa dc = $supply
op
let i_h = i(vfh)
print i_h
let i_b = i(vfb) - i(vfl)
let base = $xa1 + $xa2 - $xa3
let i_bit0 = $xa1 - base
let i_bit1 = $xa2 - base
let i_bit2 = $xa5 - $xa1
let i_bit3 = $xa9 - $xa1
let i_bit4 = $xa17 - $xa1
print i_bit0
print i_bit1
print i_bit2
print i_bit3
print i_bit4
print i_b

* PAIR AT MID-SCALE
* The injected current brings the pair to balance, then a few units to
* either side for gm, and more for the curvature of its law.
let balance = i_b - i_bit0 - i_bit1 - i_bit2 - i_bit3
let unit = i_b / 16
set balance = $&balance
set unit = $&unit
foreach units @PAIR_UNITS@
  let injected = $balance + $units * $unit
  alter ix dc = $&injected
  set low = -@WINDOW@
  set high = @WINDOW@
  repeat 18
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
  let trip_v = ($low + $high) / 2
  let next = $count + 1
  set count = $&next
  let pair_v$count = trip_v
  print pair_v$count
end
echo "blocks_done = 1"
.endc
.end
