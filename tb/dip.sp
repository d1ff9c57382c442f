hostrim power-up hold through supply dips to 0, 0.6, 1.0 and 1.2 V
.include ../ip/hostrim_analog.spice
.include hostrim_fixture.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8 vref=1.1
.param code=16

* SOLVER
* Whole channels spend most of the run loading and factoring the matrix,
* and KLU takes about a third off the sparse solver's time. The
* truncation-error test runs at trtol=1, not 7, which kept a settled
* comparator inside the band from flipping on 0.5 us steps in the startup
* bench.
.option klu trtol=1

* CHANNEL AT THE TRIM CODE
* The code pins follow the channel's own supply, as fuse outputs would.
.subckt channel_at_code VDD VINS VREFS CTM OUT
e4 c4 0 VDD 0 {floor(code/16)}
e3 c3 0 VDD 0 {floor(code/8)-2*floor(code/16)}
e2 c2 0 VDD 0 {floor(code/4)-2*floor(code/8)}
e1 c1 0 VDD 0 {floor(code/2)-2*floor(code/4)}
e0 c0 0 VDD 0 {code-2*floor(code/2)}
xfix VDD 0 VINS VREFS c4 c3 c2 c1 c0 CTM OUT hostrim_fixture
.ends channel_at_code

* INPUTS
* VREF keeps its level through the dips, as an outside reference would.
* VIN sits 2 mV below the rising trip point in one copy, inside the
* hysteresis band, and 2 mV above it in the other. Both offsets are set
* once the trip point is known.
vref vrefs 0 {vref}
vtrip trip vrefs dc 0                 ; rising trip point - VREF
vbelow vin_below trip dc 0
vabove vin_above trip dc 0

* TM is high for the operating points that find the trip point, low in the
* transient. The supplies sit at their final value for those points.
vtm tm 0 dc {vdd} pwl(0 0 1 0)

* SUPPLY
* A 10 us ramp from 0 V, then dips of 50 us with 1 us edges every 200 us,
* which leaves 148 us after each for the bias to settle.
.param dip1=0 dip2=0.6 dip3=1.0 dip4=1.2
vsupply_below vdd_below 0 dc {vdd} pwl(0 0 10u {vdd}
+ 150u {vdd} 151u {dip1} 201u {dip1} 202u {vdd}
+ 350u {vdd} 351u {dip2} 401u {dip2} 402u {vdd}
+ 550u {vdd} 551u {dip3} 601u {dip3} 602u {vdd}
+ 750u {vdd} 751u {dip4} 801u {dip4} 802u {vdd})
vsupply_above vdd_above 0 dc {vdd} pwl(0 0 10u {vdd}
+ 150u {vdd} 151u {dip1} 201u {dip1} 202u {vdd}
+ 350u {vdd} 351u {dip2} 401u {dip2} 402u {vdd}
+ 550u {vdd} 551u {dip3} 601u {dip3} 602u {vdd}
+ 750u {vdd} 751u {dip4} 801u {dip4} 802u {vdd})

* COPIES
* Two whole channels, each with its own supply.
xbelow vdd_below vin_below vrefs tm out_below channel_at_code
xabove vdd_above vin_above vrefs tm out_above channel_at_code

* STEP LIMIT
* Breakpoints every 50 ns for 20 us from the start of the ramp and of each
* return of the supply, where the hold releases. Inside the band a step of
* 0.2 us at the release flipped a settled comparator, and steps of 50 ns did
* not (Design failures, Power-up pulse hidden by the extracted core). The
* ticks are trapezoids with equal sides, since a pulse of no width gives
* ngspice no breakpoints at all.
vtick0 tick0 0 pulse(0 1 0 50n 50n 50n 200n 100)
vtick1 tick1 0 pulse(0 1 201u 50n 50n 50n 200n 100)
vtick2 tick2 0 pulse(0 1 401u 50n 50n 50n 200n 100)
vtick3 tick3 0 pulse(0 1 601u 50n 50n 50n 200n 100)
vtick4 tick4 0 pulse(0 1 801u 50n 50n 50n 200n 100)
rtick0 tick0 0 1meg
rtick1 tick1 0 1meg
rtick2 tick2 0 1meg
rtick3 tick3 0 1meg
rtick4 tick4 0 1meg

.control
save v(vdd_below) v(vdd_above) v(out_below) v(out_above)

* TRIP POINT
* Bisection of operating points with TM high and both copies at VIN. The ends
* of the window are tried first, and a trip outside it voids the figures
* below.
alter vtrip dc = -0.04
op
let half = v(vdd_below) / 2
set threshold = $&half
let low_end = v(out_below) lt $threshold
set bracketed = $&low_end
alter vtrip dc = 0.04
op
let high_end = $bracketed * (v(out_below) gt $threshold)
set bracketed = $&high_end
set low = -0.04
set high = 0.04
repeat 12
  let middle = ($low + $high) / 2
  set middle = $&middle
  alter vtrip dc = $middle
  op
  if v(out_below) gt $threshold
    set high = $middle
  else
    set low = $middle
  end
end
let trip = ($low + $high) / 2
let trip_mv = 1000 * trip
print trip_mv
alter vtrip dc = $&trip
alter vbelow dc = -0.002
alter vabove dc = 0.002

tran 0.1u 950u 0 0.5u

let last = length(time) - 1
let tend = time[last]
let dt = time[1,last] - time[0,last-1]
let at = time[1,last]

* OUTPUT HIGH BELOW THE TRIP POINT
* Counted wherever VDD is above 0.6 V. The gate sits 1 mV above that, since
* the dip to 0.6 V lies on it and rounding would count that dip's floor.
let high_below = (v(out_below) gt v(vdd_below)/2) * (v(vdd_below) gt 0.601)
let high_time = high_below[1,last] * dt
let out_high_us = 1e6 * mean(high_time) * length(dt)
if $bracketed = 0
  let out_high_us = 1e6*tend
end

* SHARE OF EACH PHASE
* From power-up to the first dip, then from each dip to the next.
let out_high_ramp_us = 1e6 * mean(high_time * (at le 150u)) * length(dt)
let out_high_dip_0v_us = 1e6 * mean(high_time * (at gt 150u) * (at le 350u)) * length(dt)
let out_high_dip_0v6_us = 1e6 * mean(high_time * (at gt 350u) * (at le 550u)) * length(dt)
let out_high_dip_1v0_us = 1e6 * mean(high_time * (at gt 550u) * (at le 750u)) * length(dt)
let out_high_dip_1v2_us = 1e6 * mean(high_time * (at gt 750u)) * length(dt)
print out_high_ramp_us out_high_dip_0v_us out_high_dip_0v6_us out_high_dip_1v0_us out_high_dip_1v2_us
print out_high_us

* OUTPUT AFTER EACH DIP ABOVE THE TRIP POINT
* From 40 us after the supply is back until the next dip, OUT must be high.
* A dip counts as wrong until its window has points and all of them are high.
let state = v(out_above) gt v(vdd_above)/2
compose supply_back values 202u 402u 602u 802u
compose window_end values 350u 550u 750u 951u
let wrong_after = 4
foreach dip 0 1 2 3
  let inside = (time ge supply_back[$dip] + 40u) * (time lt window_end[$dip])
  let low_points = inside * (1 - state)
  if (vecmax(inside) eq 1) and (vecmax(low_points) eq 0) and ($bracketed eq 1)
    let wrong_after = wrong_after - 1
  end
end
print wrong_after
.endc
.end
