hostrim_tmc in d_cosim with a behavioural comparator

* Threshold in LSB. The search must find the largest code below it (22).
.param level=22.4

* STIMULUS
* TCK runs from 1 us and TM rises at 10.5 us, so search edge n is at 10 + n us.
* The edges with TM low clear the registers, which start unknown in Icarus.
vtck tck 0 pulse(0 1.8 1u 1n 1n 0.499u 1u)
vtm  tm  0 pwl(0 0 10.5u 0 10.501u 1.8)
vtrim4 trim4 0 0
vtrim3 trim3 0 1.8
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 1.8

* CONTROLLER
ain [tck tm out trim4 trim3 trim2 trim1 trim0]
+ [tck_d tm_d out_d trim4_d trim3_d trim2_d trim1_d trim0_d] to_logic
atmc [tck_d tm_d out_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+ [d4_d d3_d d2_d d1_d d0_d tdo_d] tmc
aout [d4_d d3_d d2_d d1_d d0_d tdo_d] [d4 d3 d2 d1 d0 tdo] to_analog

.model tmc d_cosim simulation="ivlng" sim_args=["./hostrim_tmc.vvp"]
.model to_logic adc_bridge(in_low=0.9 in_high=0.9)
.model to_analog dac_bridge(out_low=0 out_high=1.8 out_undef=0.9)

* COMPARATOR
* OUT is high while the threshold is above the code on D.
bcode code 0 v = (16*v(d4) + 8*v(d3) + 4*v(d2) + 2*v(d1) + v(d0)) / 1.8
bout  out  0 v = v(code) < level ? 1.8 : 0

.control
save d4 d3 d2 d1 d0 tdo
tran 20n 350u

* D in normal mode, before TM rises
meas tran n4 find v(d4) at=10.4u
meas tran n3 find v(d3) at=10.4u
meas tran n2 find v(d2) at=10.4u
meas tran n1 find v(d1) at=10.4u
meas tran n0 find v(d0) at=10.4u

* D after the search
meas tran f4 find v(d4) at=345.5u
meas tran f3 find v(d3) at=345.5u
meas tran f2 find v(d2) at=345.5u
meas tran f1 find v(d1) at=345.5u
meas tran f0 find v(d0) at=345.5u

* TDO on the falling TCK edges of cycles 323 to 327
meas tran s4 find v(tdo) at=333.5u
meas tran s3 find v(tdo) at=334.5u
meas tran s2 find v(tdo) at=335.5u
meas tran s1 find v(tdo) at=336.5u
meas tran s0 find v(tdo) at=337.5u
meas tran after find v(tdo) at=338.5u

let normal_code = 16*(n4 gt 0.9) + 8*(n3 gt 0.9) + 4*(n2 gt 0.9) + 2*(n1 gt 0.9) + (n0 gt 0.9)
let found_code = 16*(f4 gt 0.9) + 8*(f3 gt 0.9) + 4*(f2 gt 0.9) + 2*(f1 gt 0.9) + (f0 gt 0.9)
let tdo_code = 16*(s4 gt 0.9) + 8*(s3 gt 0.9) + 4*(s2 gt 0.9) + 2*(s1 gt 0.9) + (s0 gt 0.9)
let tdo_after = after gt 0.9

* An unknown logic level comes out of the bridge at 0.9 V
let unknown_bits = 0
foreach name n4 n3 n2 n1 n0 f4 f3 f2 f1 f0 s4 s3 s2 s1 s0 after
  let unknown_bits = unknown_bits + (abs($name - 0.9) lt 0.45)
end
echo "normal_code = $&normal_code"
echo "found_code = $&found_code"
echo "tdo_code = $&tdo_code"
echo "tdo_after = $&tdo_after"
echo "unknown_bits = $&unknown_bits"
.endc

.end
