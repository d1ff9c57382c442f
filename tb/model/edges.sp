hostrim falling trip points and delays of the whole channel, for the model's delay law and its comparison
.include @HEADER@
.include @NETLIST@
.include @ROOT@/ip/hostrim_analog.spice
.include @ROOT@/tb/hostrim_fixture.spice
.include @PDK_ROOT@/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param code=16 testmode=1
vdd vdd 0 {vdd}
vref vrefs 0 {vref}
vin vins vrefs dc 0 pwl(0 0 1u 0)     ; VIN - VREF, set in .control

* TRIM CODE AND MODE
vc4 c4 0 {vdd*floor(code/16)}
vc3 c3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vc2 c2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc1 c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc0 c0 0 {vdd*(code-2*floor(code/2))}
vtm ctm 0 {vdd*testmode}

xfix vdd 0 vins vrefs c4 c3 c2 c1 c0 ctm out hostrim_fixture

* The rising trip point comes from a bisection of operating points in test
* mode, where the hysteresis is off and there is one solution. The falling
* one needs the hysteresis, and under the HSPICE compatibility of the
* sign-off start-up file a dc sweep loses the branch, so it comes from
* transient staircases of 2, 0.2 and 0.02 mV in normal mode, as in the
* hysteresis bench. Each starts 80 mV above, approaches in 40 us and dwells
* for more than twice the delay at one step of overdrive. The operating point
* of every transient is taken at the waveform's first level, since ngspice
* takes it at the source's dc value.
*
* A delay runs from VIN at the pin, after the 100 kOhm, crossing the trip
* point to OUT at VDD/2, for a step from 30 mV beyond the other trip point,
* as in the delay bench. The law's code gets the overdrives in LAW_OVERDRIVES,
* the others those in OVERDRIVES, in mV.
* Trip points are printed in V as VIN - VREF.
.control
save v(out) v(vdd) v(xfix.vin) v(vrefs)
set numdgt = 10
set count = 0

foreach code @CODES@
  alterparam code = $code
  alterparam testmode = 1
  reset

  * RISING TRIP POINT
  op
  let half = v(vdd) / 2
  set threshold = $&half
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
  let rising = ($low + $high) / 2
  let rise_v_c$code = rising
  print rise_v_c$code
  set rise = $&rising

  * FALLING TRIP POINT
  alterparam testmode = 0
  reset
  let first = $rise - 5m
  set first = $&first
  set pitch = 2m
  set levels = 16
  set dwell = 3u
  foreach stage 1 2 3
    let pw = vector(4*$levels + 4)
    let pw[1] = $rise + 80m
    let pw[2] = 1u
    let pw[3] = $rise + 80m
    let k = 0
    while k < $levels
      let pw[4*k+4] = 41u + k*$dwell + 200n
      let pw[4*k+5] = $first - k*$pitch
      let pw[4*k+6] = 41u + (k+1)*$dwell
      let pw[4*k+7] = $first - k*$pitch
      let k = k + 1
    end
    alter @vin[pwl] = pw
    let level = pw[1]
    alter vin dc = $&level
    let tstop = 41u + $levels*$dwell
    set tstop = $&tstop
    tran 10n $tstop 0 0.5u

    let outn = v(out)/v(vdd)
    if outn[0] < 0.5
      echo edges: code $code started on the wrong branch
      quit 1
    end
    let next = $count + 1
    set count = $&next
    meas tran flip$count when outn=0.5 fall=1
    let flipped = floor((flip$count - 41u)/$dwell)
    if flipped < 1
      echo edges: code $code flipped before its first level
      quit 1
    end
    let trip = $first - (flipped - 0.5)*$pitch
    let first = $first - (flipped - 2)*$pitch
    set trip = $&trip
    set first = $&first
    if $stage = 1
      set pitch = 0.2m
      set levels = 22
      set dwell = 5u
    end
    if $stage = 2
      set pitch = 0.02m
      set levels = 30
      set dwell = 8u
    end
  end
  set fall = $trip
  let fall_v_c$code = $fall
  print fall_v_c$code

  * DELAYS
  set overdrives = ( @OVERDRIVES@ )
  if $code = @LAW_CODE@
    set overdrives = ( @LAW_OVERDRIVES@ )
  end
  foreach overdrive $overdrives
    foreach dir 1 -1
      if $dir > 0
        let start = $fall - 30m
        let final = $rise + $overdrive*1m
        set trip = $rise
      else
        let start = $rise + 30m
        let final = $fall - $overdrive*1m
        set trip = $fall
      end
      let pw = vector(6)
      let pw[1] = start
      let pw[2] = 200n
      let pw[3] = start
      let pw[4] = 210n
      let pw[5] = final
      alter @vin[pwl] = pw
      alter vin dc = $&start
      let tstop = 210n + 20u/$overdrive
      let tmax = 10n/$overdrive
      set tstop = $&tstop
      set tmax = $&tmax
      tran 0.1n $tstop 0 $tmax

      let outn = v(out)/v(vdd)
      let vinp = v(xfix.vin) - v(vrefs)
      let next = $count + 1
      set count = $&next
      if $dir > 0
        meas tran pin$count when vinp=$trip rise=1
        meas tran edge$count when outn=0.5 rise=1
        let tpd_rise_ns_{$overdrive}mv_c$code = 1e9*(edge$count - pin$count)
        print tpd_rise_ns_{$overdrive}mv_c$code
      else
        meas tran pin$count when vinp=$trip fall=1
        meas tran edge$count when outn=0.5 fall=1
        let tpd_fall_ns_{$overdrive}mv_c$code = 1e9*(edge$count - pin$count)
        print tpd_fall_ns_{$overdrive}mv_c$code
      end
    end
  end
end
echo "edges_done = 1"
.endc
.end
