hostrim channel from power-up, VIN stepped and ramped across both trip points
.include ../ip/hostrim_analog.spice
.include hostrim_fixture.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8 vref=1.1
.param span=0.04

* SUPPLY AND INPUTS
vdd vdd 0 pwl(0 0 10u {vdd})
vref vrefs 0 {vref}
vin vins 0 pwl(0 {vref-span} 100u {vref-span} 100.1u {vref+span} 150u {vref+span}
+ 150.1u {vref-span} 200u {vref-span} 300u {vref+span} 320u {vref+span}
+ 420u {vref-span} 440u {vref-span})

* TESTER PINS
* TRIM = 16 and TM low. TRIM4 follows the supply ramp, as a fuse output would.
vtrim4 trim4 0 pwl(0 0 10u {vdd})
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vtm tm 0 0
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

.model tmc d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/hostrim_tmc.vvp"]
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=3n t_fall=3n)

* CHANNEL
xfix vdd 0 vins vrefs c4 c3 c2 c1 c0 tm out hostrim_fixture

* Edges are counted on the simulator's own time points. Every OUT transition
* forces steps through it, and the 100 ns ceiling keeps a slow wander inside
* the band from hiding between points.
.control
save v(vdd) v(vins) v(out) v(tdo) v(c4) v(c3) v(c2) v(c1) v(c0)
tran 20n 440u 0 100n

let points = length(time)
let stop_time = time[points-1]
if stop_time lt 439.9u
  echo "channel: the transient stopped at $&stop_time s, no decision"
else
  let high = v(out) gt v(vdd)/2
  let changes = abs(high[1,points-1] - high[0,points-2])
  let at = time[1,points-1]

  * EDGES AND LEVELS BY WINDOW
  * Decisions count from the moment VDD passes 0.6 V, so a pulse while the
  * reference starts is a wrong decision.
  meas tran vdd_alive when v(vdd)=0.6 rise=1
  compose window_start values 0 100u 150u 200u 320u
  let window_start[0] = vdd_alive
  compose window_stop values 100u 150u 200u 320u 441u
  compose window_edges values 0 1 1 1 1
  compose window_level values 0 1 0 1 0
  let wrong = 0
  let k = 0
  while k < 5
    let inside = (at ge window_start[k]) * (at lt window_stop[k])
    * The mean times the length is a count only to rounding, so round it.
    let edges = floor(mean(changes * inside) * length(changes) + 0.5)
    let wrong = wrong + abs(edges - window_edges[k])
    let sample = (at ge window_stop[k] - 2u) * (at lt window_stop[k] - 1u)
    let level = mean(high[1,points-1] * sample) / mean(sample)
    let wrong = wrong + (abs(level - window_level[k]) gt 0)
    let k = k + 1
  end

  * SWITCHING VIN ON THE RAMPS
  let supply = v(vdd)
  let half = supply[points-1] / 2
  let ramp_up = (at ge 200u) * (at lt 320u)
  let ramp_down = (at ge 320u) * (at le 440u)
  if mean(changes * ramp_up) * length(changes) ge 1
    meas tran vin_rise_v find v(vins) when v(out)=$&half rise=1 from=200u to=320u
  end
  if mean(changes * ramp_down) * length(changes) ge 1
    meas tran vin_fall_v find v(vins) when v(out)=$&half fall=1 from=320u to=440u
  end

  * CODE AND TDO IN NORMAL MODE
  let code_bits = (v(c4) gt half) * 16 + (v(c3) gt half) * 8 + (v(c2) gt half) * 4
  let code_bits = code_bits + (v(c1) gt half) * 2 + (v(c0) gt half)
  let normal_code = code_bits[points-1]
  let tdo_max_v = vecmax(v(tdo))

  echo "wrong_decisions = $&wrong"
  echo "normal_code = $&normal_code"
  echo "tdo_max_v = $&tdo_max_v"
end
.endc
.end
