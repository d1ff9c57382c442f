hostrim supply monitor threshold from ops down the supply
.include ../ip/hostrim_analog.spice
.include hostrim_fixture.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8 vref=1.1
vdd vdd 0 {vdd}
vref vrefs 0 {vref}
vin vins 0 {vref-0.04}
xfix vdd 0 vins vrefs vdd 0 0 0 0 0 out hostrim_fixture

* UVLO falls at the supply above which the comparator is released. Each op
* is solved afresh under the kit's HSPICE compatibility, as each point of a
* dc sweep is, so ops in 20 mV steps down from 1.98 V find the highest
* supply that holds the comparator, down to 0.9 V, where the core runs at
* every corner, and seven halvings of that step place the release to
* 0.16 mV. A part held at 1.98 V, or released all the way down to 0.9 V,
* prints no figure.
.control
save v(vdd) v(xfix.xdut.uvlo)
set released = 1.98
set held = 0
alter vdd dc = $released
op
if v(xfix.xdut.uvlo) > v(vdd) / 2
  set released = 0
end
if $released > 0
  repeat 54
    let next = $released - 0.02
    set next = $&next
    alter vdd dc = $next
    op
    if v(xfix.xdut.uvlo) > v(vdd) / 2
      set held = $next
      break
    end
    set released = $next
  end
end
if $held > 0
  repeat 7
    let middle = ($held + $released) / 2
    set middle = $&middle
    alter vdd dc = $middle
    op
    if v(xfix.xdut.uvlo) > v(vdd) / 2
      set held = $middle
    else
      set released = $middle
    end
  end
  let uvlo_v = ($held + $released) / 2
  print uvlo_v
else
  echo no supply from 0.9 to 1.98 V both holds the comparator and lies below one that releases it: no figure
end
.endc
.end
