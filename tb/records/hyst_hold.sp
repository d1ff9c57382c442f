hostrim trip points by dc sweeps with the hysteresis source held on or off, codes 0, 16 and 31
.include ../../ip/hostrim_bias.spice
.include ../../ip/hostrim_core.spice
.include ../../ip/hostrim_hyst.spice
.include ../../ip/hostrim_buf.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8 vref=1.1
.param code=16 held=0
vdd vdd 0 {vdd}
vref vrefs 0 {vref}
vin vins vrefs 0                      ; VIN - VREF, the swept source

* SOURCE IMPEDANCES
rin vins vin 100k
rref vrefs vref 20k
cref vref 0 2p

* TRIM CODE, NORMAL MODE AND HELD ENABLE
vc4 c4 0 {vdd*floor(code/16)}
vc3 c3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vc2 c2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc1 c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc0 c0 0 {vdd*(code-2*floor(code/2))}
vtm ctm 0 0
vheld cheld 0 {vdd*held}
xbuf4 c4 0 0 vdd vdd d4 sky130_fd_sc_hd__buf_1
xbuf3 c3 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_1
xbuf2 c2 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_1
xbuf1 c1 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_1
xbuf0 c0 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_1
xbuftm ctm 0 0 vdd vdd tm sky130_fd_sc_hd__buf_1
xbufheld cheld 0 0 vdd vdd enable sky130_fd_sc_hd__buf_1

* CHANNEL WITH AN OPEN HYSTERESIS LOOP
* The blocks are wired as in hostrim_analog and hostrim_channel, except that
* the hysteresis source takes its enable from a held pin and not from OUT.
* Without that feedback the circuit has one solution at every VIN, so a dc
* sweep is valid point by point. The source held on gives the falling trip
* point and held off the rising one.
xbias vdd 0 vbp vbh ibn uvlo hostrim_bias
xcore vdd 0 vin vref ibn vbp d4 d3 d2 d1 d0 xa xb co hostrim_core
xhyst vdd 0 vbh enable tm xb hostrim_hyst
xbuf vdd 0 co ibn vbp uvlo out hostrim_buf
cco co 0 2f
cout out 0 4f
cvbp vbp 0 15f
cvbh vbh 0 10f
cibn ibn 0 10f

* LOGIC-GATE LOAD
xload out 0 0 vdd vdd outb sky130_fd_sc_hd__inv_1
cwire out 0 5f

* Sweeps of 1 mV, 0.02 mV and 1 uV, each over the bracket that the one
* before found. Trip points are printed in V as VIN - VREF, and hyst_mv is
* the code farthest from 15 mV, as in the hysteresis bench.
.control
save v(out) v(vdd)
set worst = 15

foreach code 0 16 31
  alterparam code = $code
  foreach held 0 1
    alterparam held = $held
    reset

    * COARSE
    dc vin -60m 40m 1m
    let outn = v(out)/v(vdd)
    meas dc coarse when outn=0.5 rise=1
    let low = coarse - 1m
    let high = coarse + 1m
    set low = $&low
    set high = $&high

    * FINE
    dc vin $low $high 0.02m
    let outn = v(out)/v(vdd)
    meas dc fine when outn=0.5 rise=1
    let low = fine - 0.03m
    let high = fine + 0.03m
    set low = $&low
    set high = $&high

    * FINEST
    dc vin $low $high 1u
    let outn = v(out)/v(vdd)
    meas dc finest when outn=0.5 rise=1
    set trip = $&finest
    if $held = 0
      set rise = $trip
      echo rise_v_c$code = $rise
    else
      set fall = $trip
      echo fall_v_c$code = $fall
    end
  end

  let hyst = 1e3*($rise - $fall)
  set hyst = $&hyst
  echo hyst_mv_c$code = $hyst
  if abs($hyst - 15) > abs($worst - 15)
    set worst = $hyst
  end
end

echo hyst_mv = $worst
.endc
.end
