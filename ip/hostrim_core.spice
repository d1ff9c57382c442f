.include hostrim_comp.spice
.include hostrim_dac.spice

* Comparator and trim DAC, drawn as one cell. Extraction brings the wire
* loads, so none is estimated here.
.subckt hostrim_core VDD VSS VIN VREF IBN VBP D4 D3 D2 D1 D0 XA XB CO
xcomp VDD VSS VIN VREF IBN XA XB CO hostrim_comp
xdac VDD VSS VBP D4 D3 D2 D1 D0 XA XB hostrim_dac
.ends hostrim_core
