hostrim supply current, output high and output low
.include ../ip/hostrim_analog.spice
.include hostrim_fixture.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8 vref=1.1
vdd vdd 0 {vdd}
vref vrefs 0 {vref}
vin vins 0 pwl(0 {vref-0.04} 20u {vref-0.04} 20.1u {vref+0.04})
vc4 c4 0 {vdd}
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0
vtm ctm 0 0
xfix vdd 0 vins vrefs c4 c3 c2 c1 c0 ctm out hostrim_fixture

* Idle current is taken from a settled transient, since a failed operating
* point would silently fall back to one. After OUT rises the supply current
* takes about 200 us to settle, so the high window is late.
.control
save i(vdd) v(out)
tran 50n 300u
meas tran idd_low avg i(vdd) from=15u to=20u
meas tran idd_high avg i(vdd) from=260u to=300u
meas tran out_low avg v(out) from=15u to=20u
meas tran out_high avg v(out) from=260u to=300u
let idd_low_ua = -1e6 * idd_low
let idd_high_ua = -1e6 * idd_high
let idd_ua = idd_low_ua
if idd_high_ua > idd_ua
  let idd_ua = idd_high_ua
end
print idd_low_ua idd_high_ua idd_ua out_low out_high
.endc
.end
