.include hostrim_core.spice
.include hostrim_hyst.spice
.include hostrim_buf.spice

.subckt hostrim_channel VDD VSS VIN VREF VBP VBH IBN UVLO D4 D3 D2 D1 D0 TM OUT
xcore VDD VSS VIN VREF IBN VBP D4 D3 D2 D1 D0 xa xb co hostrim_core
xhyst VDD VSS VBH OUT TM xb hostrim_hyst
xbuf VDD VSS co IBN VBP UVLO OUT hostrim_buf

* WIRE LOADS
cco co VSS 2f
cout OUT VSS 4f
.ends hostrim_channel
