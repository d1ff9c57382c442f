.include hostrim_bias.spice
.include hostrim_channel.spice

.subckt hostrim_analog VDD VSS VIN VREF D4 D3 D2 D1 D0 TM OUT
xbias VDD VSS vbp vbh ibn uvlo hostrim_bias
xchannel VDD VSS VIN VREF vbp vbh ibn uvlo D4 D3 D2 D1 D0 TM OUT hostrim_channel

* WIRE LOADS
* Estimates for the bias lines from the reference to the channel.
cvbp vbp VSS 15f
cvbh vbh VSS 10f
cibn ibn VSS 10f
cuvlo uvlo VSS 10f
.ends hostrim_analog
