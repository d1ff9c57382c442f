.include hostrim_bias.spice
.include hostrim_channel.spice

.subckt hostrim_analog VDD VSS VIN VREF D4 D3 D2 D1 D0 TM OUT
xbias VDD VSS vbp vbh ibn hostrim_bias
xchannel VDD VSS VIN VREF vbp vbh ibn D4 D3 D2 D1 D0 TM OUT hostrim_channel
.ends hostrim_analog
