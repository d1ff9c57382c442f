hostrim loop gains of the reference, each loop broken at one gate, by double injection
.include @HEADER@
.include @NETLIST@
.include @ROOT@/ip/hostrim_analog.spice
.include @ROOT@/tb/hostrim_fixture.spice
.include @PDK_ROOT@/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* INJECTION MAGNITUDES
@PARAMETERS@

vdd vdd 0 {vdd}
vref vrefs 0 {vref}
vin vins 0 {vref-0.04}

* CODE 16, NORMAL MODE
vc4 c4 0 {vdd}
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0
vtm ctm 0 0

xfix vdd 0 vins vrefs c4 c3 c2 c1 c0 ctm out hostrim_fixture

* One loop and one injection at a time. The other sources stay at zero, a
* short and an open, so every loop is closed at its operating point.
.control
set wr_singlescale
set wr_vecnames
save @SAVES@
@RUNS@
echo loops_done = 1
.endc
.end
