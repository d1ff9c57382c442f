hostrim test-mode search with the controller in d_cosim, one threshold
.include @HEADER@
.include @NETLIST@
.include @ROOT@/ip/hostrim_analog.spice
.include @ROOT@/tb/hostrim_fixture.spice
.include @PDK_ROOT@/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include applied.spice

* SUPPLY AND INPUTS
* The tester holds VIN at the threshold plus half a nominal LSB from the start.
vdd vdd 0 {vdd}
vref vrefs 0 {vref}
vin vins 0 {applied}

* TESTER PINS
* TRIM is 0, so normal mode before the search shows code 0. TM rises on the
* falling TCK edge at 10.5 us, after nine edges with TM low have cleared the
* controller, so TCK edge n of the search is at 10 + n us.
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vtm tm 0 pwl(0 0 10.5u 0 10.502u {vdd})
vtck tck 0 pulse(0 {vdd} 1u 2n 2n 0.498u 1u)

xbtck tck 0 0 vdd vdd tck_b sky130_fd_sc_hd__buf_1
xbtm tm 0 0 vdd vdd tm_b sky130_fd_sc_hd__buf_1
xbtrim4 trim4 0 0 vdd vdd trim4_b sky130_fd_sc_hd__buf_1
xbtrim3 trim3 0 0 vdd vdd trim3_b sky130_fd_sc_hd__buf_1
xbtrim2 trim2 0 0 vdd vdd trim2_b sky130_fd_sc_hd__buf_1
xbtrim1 trim1 0 0 vdd vdd trim1_b sky130_fd_sc_hd__buf_1
xbtrim0 trim0 0 0 vdd vdd trim0_b sky130_fd_sc_hd__buf_1

* CONTROLLER
ain [tck_b tm_b out trim4_b trim3_b trim2_b trim1_b trim0_b]
+ [tck_d tm_d out_d trim4_d trim3_d trim2_d trim1_d trim0_d] to_logic
atmc [tck_d tm_d out_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+ [d4_d d3_d d2_d d1_d d0_d tdo_d] tmc
aout [d4_d d3_d d2_d d1_d d0_d tdo_d] [c4 c3 c2 c1 c0 tdo] to_analog
.model tmc d_cosim simulation="ivlng" sim_args=["./hostrim_tmc.vvp"]
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=3n t_fall=3n)
rtdo tdo 0 1meg

* CHANNEL
xfix vdd 0 vins vrefs c4 c3 c2 c1 c0 tm out hostrim_fixture

* TDO carries bit 4 to bit 0 in cycles 323 to 327 and D holds the code from
* edge 323; both are read on falling TCK edges.
.control
save v(tdo) v(c4) v(c3) v(c2) v(c1) v(c0) v(vdd)
tran 20n 340u 0 200n
let half = v(vdd)[0] / 2
meas tran tdo4 find v(tdo) at=333.5u
meas tran tdo3 find v(tdo) at=334.5u
meas tran tdo2 find v(tdo) at=335.5u
meas tran tdo1 find v(tdo) at=336.5u
meas tran tdo0 find v(tdo) at=337.5u
meas tran d4 find v(c4) at=339.5u
meas tran d3 find v(c3) at=339.5u
meas tran d2 find v(c2) at=339.5u
meas tran d1 find v(c1) at=339.5u
meas tran d0 find v(c0) at=339.5u
let tdo_code = 16 * (tdo4 gt half) + 8 * (tdo3 gt half) + 4 * (tdo2 gt half) + 2 * (tdo1 gt half) + (tdo0 gt half)
let d_code = 16 * (d4 gt half) + 8 * (d3 gt half) + 4 * (d2 gt half) + 2 * (d1 gt half) + (d0 gt half)
echo "tdo_code = $&tdo_code"
echo "d_code = $&d_code"
echo "search_done = 1"
.endc
.end
