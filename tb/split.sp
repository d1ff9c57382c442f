hostrim reference and channel currents on separate supplies
.include ../ip/hostrim_bias.spice
.include ../ip/hostrim_channel.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8 vref=1.1

* SUPPLIES
vref_supply vdd_ref 0 {vdd}
vch_supply vdd_ch 0 {vdd}

* INPUTS
* The fixture's source impedances and kit buffers, on the channel's supply.
vref vrefs 0 {vref}
vin vins 0 pwl(0 {vref-0.04} 20u {vref-0.04} 20.1u {vref+0.04})
rin vins vin 100k
rref vrefs vrefin 20k
cref vrefin 0 2p
xbuf4 vdd_ch 0 0 vdd_ch vdd_ch d4 sky130_fd_sc_hd__buf_1
xbuf3 0 0 0 vdd_ch vdd_ch d3 sky130_fd_sc_hd__buf_1
xbuf2 0 0 0 vdd_ch vdd_ch d2 sky130_fd_sc_hd__buf_1
xbuf1 0 0 0 vdd_ch vdd_ch d1 sky130_fd_sc_hd__buf_1
xbuf0 0 0 0 vdd_ch vdd_ch d0 sky130_fd_sc_hd__buf_1
xbuftm 0 0 0 vdd_ch vdd_ch tm sky130_fd_sc_hd__buf_1

* REFERENCE AND CHANNEL
* As hostrim_analog wires them, with its estimated bias-line loads.
xbias vdd_ref 0 vbp vbh ibn uvlo hostrim_bias
xchannel vdd_ch 0 vin vrefin vbp vbh ibn uvlo d4 d3 d2 d1 d0 tm out hostrim_channel
cvbp vbp 0 15f
cvbh vbh 0 10f
cibn ibn 0 10f
cuvlo uvlo 0 10f

* LOGIC-GATE LOAD
xload out 0 0 vdd_ch vdd_ch outb sky130_fd_sc_hd__inv_1
cwire out 0 5f

* The taps are the reference's devices that serve one channel: the IBN
* output, the VBP diode and the VBH diodes. Their drain currents move from
* the reference's supply to the channel's.
.control
save i(vref_supply) i(vch_supply) v(out)
save @m.xbias.xmibn.msky130_fd_pr__pfet_01v8[id]
save @m.xbias.xmnp.msky130_fd_pr__nfet_01v8[id]
save @m.xbias.xmpha.msky130_fd_pr__pfet_01v8_lvt[id]
tran 50n 300u
let taps = abs(@m.xbias.xmibn.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xbias.xmnp.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xbias.xmpha.msky130_fd_pr__pfet_01v8_lvt[id])
let iref = -i(vref_supply) - taps
let ich = -i(vch_supply) + taps
meas tran ref_low avg iref from=15u to=20u
meas tran ref_high avg iref from=260u to=300u
meas tran ch_low avg ich from=15u to=20u
meas tran ch_high avg ich from=260u to=300u
meas tran taps_low avg taps from=15u to=20u
meas tran out_low avg v(out) from=15u to=20u
meas tran out_high avg v(out) from=260u to=300u
let reference_current_ua = 1e6 * ref_low
if ref_high > ref_low
  let reference_current_ua = 1e6 * ref_high
end
let channel_current_ua = 1e6 * ch_low
if ch_high > ch_low
  let channel_current_ua = 1e6 * ch_high
end
let taps_ua = 1e6 * taps_low
print reference_current_ua channel_current_ua taps_ua out_low out_high
.endc
.end
