hostrim supply monitor threshold from a dc sweep of the supply
.include ../ip/hostrim_analog.spice
.include hostrim_fixture.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8 vref=1.1
vdd vdd 0 {vdd}
vref vrefs 0 {vref}
vin vins 0 {vref-0.04}
xfix vdd 0 vins vrefs vdd 0 0 0 0 0 out hostrim_fixture

* The sweep starts at 0.9 V, where the core runs at every corner. UVLO then
* falls once, at the supply above which the comparator is released.
.control
save v(vdd) v(xfix.xdut.uvlo)
dc vdd 0.9 1.98 0.0025
let margin = v(xfix.xdut.uvlo) - v(vdd) / 2
meas dc uvlo_v when margin=0 cross=last
.endc
.end
