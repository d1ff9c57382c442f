.include hostrim_comp.spice
.include hostrim_dac.spice
.include hostrim_hyst.spice
.include hostrim_buf.spice

.subckt hostrim_channel VDD VSS VIN VREF VBP VBH IBN D4 D3 D2 D1 D0 TM OUT
xcomp VDD VSS VIN VREF IBN xa xb co hostrim_comp
xdac VDD VSS VBP D4 D3 D2 D1 D0 xa xb hostrim_dac
xhyst VDD VSS VBH OUT TM xb hostrim_hyst
xbuf VDD VSS co OUT hostrim_buf

* WIRE LOADS
cco co VSS 2f
cout OUT VSS 4f
.ends hostrim_channel
