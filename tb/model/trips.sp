hostrim rising trip points of the whole channel in test mode, at the codes that the model is judged on
.include @HEADER@
.include @NETLIST@
.include @ROOT@/ip/hostrim_analog.spice
.include @ROOT@/tb/hostrim_fixture.spice
.include @PDK_ROOT@/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vdd vdd 0 {vdd}
vref vrefs 0 {vref}
vin vins vrefs dc 0                   ; VIN - VREF
vc4 c4 0 0
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0
vtm ctm 0 {vdd}
xfix vdd 0 vins vrefs c4 c3 c2 c1 c0 ctm out hostrim_fixture

* Test mode has one solution, so a bisection of operating points to 0.5 uV
* serves, and costs less than a dc sweep under the sign-off start-up file.
* Trip points are printed in V as VIN - VREF.
.control
save v(out) v(vdd) v(vrefs)
set numdgt = 10
op
let supply = v(vdd)
let reference = v(vrefs)
set supply = $&supply
set reference = $&reference
let half = $supply / 2
set threshold = $&half

foreach code @CODES@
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
  let rise_v_c$code = ($low + $high) / 2
  print rise_v_c$code
end
echo "trips_done = 1"
.endc
.end
