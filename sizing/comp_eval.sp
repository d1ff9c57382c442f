* hostrim comparator candidate at one corner
.include header.spice
.include @ROOT@/ip/hostrim_bias.spice
.include @ROOT@/ip/hostrim_comp.spice
.include @ROOT@/ip/hostrim_dac.spice
.include @ROOT@/ip/hostrim_hyst.spice
.include @ROOT@/ip/hostrim_buf.spice
* The candidate's sizes come last, so they replace the committed ones.
.include sizes.spice

* SUPPLY AND INPUTS
vdd vdd 0 {vdd}
vref vrefs 0 {vref}
rref vrefs vref 20k
cref vref 0 2p
vin vins 0 dc {vref} pulse({vref} {vref} 1u 10n 10n 1u 2u)
rin vins vin 100k

* CODE AND TEST MODE
* Test mode keeps the hysteresis off, so both edges see one trip point.
.param code=16
vd4 d4 0 {vdd*floor(code/16)}
vd3 d3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vd2 d2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vd1 d1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vd0 d0 0 {vdd*(code-2*floor(code/2))}
vtm tm 0 {vdd}

* CANDIDATE CHANNEL
* The blocks are wired here rather than through hostrim_analog, so that the
* estimated wire loads of the drawn core, which its schematic no longer holds,
* stay on the candidate.
xbias vdd 0 vbp vbh ibn uvlo hostrim_bias
xcomp vdd 0 vin vref ibn xa xb co hostrim_comp
xdac vdd 0 vbp d4 d3 d2 d1 d0 xa xb hostrim_dac
xhyst vdd 0 vbh out tm xb hostrim_hyst
xbuf vdd 0 co ibn vbp uvlo out hostrim_buf
cxa xa 0 18f
cxb xb 0 14f
cco co 0 5f
cout out 0 4f
cvbp vbp 0 15f
cvbh vbh 0 10f
cibn ibn 0 10f

* LOGIC-GATE LOAD
xln outb out 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlp outb out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cl outb 0 2f

.control
set noaskquit

* MID-SCALE TRIP POINT AND LSB
* The DAC is ratioed to each candidate as it will be to the chosen one, so
* the end code injects what it will in the product.
dc vin 1.05 1.15 0.002
let outn = v(out) / v(vdd)
meas dc trip16 when outn=0.5 rise=1
set vt16 = $&trip16
alter vin dc = $vt16
op
let gm1 = @m.xcomp.xm1.msky130_fd_pr__nfet_01v8[gm]
let gm1_us = gm1 * 1e6
let gm3_us = @m.xcomp.xm3.msky130_fd_pr__pfet_01v8_lvt[gm] * 1e6
set g1 = $&gm1_us
set g3 = $&gm3_us
let lsb = (@m.xcomp.xm2.msky130_fd_pr__nfet_01v8[id] - @m.xcomp.xm4.msky130_fd_pr__pfet_01v8_lvt[id]) / 16
let wdac = @m.xbias.xmnp.msky130_fd_pr__nfet_01v8[w] * 1e6 * gm1 * 1.05e-3 / lsb
if wdac < 0.42
  let wdac = 0.42
end
set wd = $&wdac
alterparam bias_w_dac = $wd
alterparam code = 31
reset

* END-CODE TRIP POINT
let vstart = $vt16 + 0.005
let vstop = $vt16 + 0.035
dc vin $&vstart $&vstop 0.001
let outn = v(out) / v(vdd)
meas dc trip when outn=0.5 rise=1
set vt = $&trip

* OPERATING POINT AT BALANCE
alter vin dc = $vt
op
let idd_ua = -i(vdd) * 1e6
let id1_ua = @m.xcomp.xm1.msky130_fd_pr__nfet_01v8[id] * 1e6
let id3 = @m.xcomp.xm3.msky130_fd_pr__pfet_01v8_lvt[id]
let id4 = @m.xcomp.xm4.msky130_fd_pr__pfet_01v8_lvt[id]
let id5 = @m.xcomp.xm5.msky130_fd_pr__nfet_01v8[id]
let itail_ua = id5 * 1e6
let inj_ratio = 1 - (id3 + id4) / id5
let h1 = @m.xcomp.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xcomp.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let h2 = @m.xcomp.xm2.msky130_fd_pr__nfet_01v8[vds] - @m.xcomp.xm2.msky130_fd_pr__nfet_01v8[vdsat]
* ngspice gives a PMOS its VSD and VSDSAT as positive numbers.
let h3 = @m.xcomp.xm3.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xcomp.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let h4 = @m.xcomp.xm4.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xcomp.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let h5 = @m.xcomp.xm5.msky130_fd_pr__nfet_01v8[vds] - @m.xcomp.xm5.msky130_fd_pr__nfet_01v8[vdsat]
let h8 = @m.xcomp.xm8.msky130_fd_pr__nfet_01v8[vds] - @m.xcomp.xm8.msky130_fd_pr__nfet_01v8[vdsat]
let headroom_min_v = h1
foreach h h2 h3 h4 h5 h8
  if $h < headroom_min_v
    let headroom_min_v = $h
  end
end
echo "idd_ua = $&idd_ua"
* The offset is judged at mid-scale, where the mirror carries its full share.
echo "gm1_us = $g1"
echo "gm3_us = $g3"
echo "id1_ua = $&id1_ua"
echo "itail_ua = $&itail_ua"
echo "inj_ratio = $&inj_ratio"
echo "headroom_min_v = $&headroom_min_v"
echo "bias_w_dac = $wd"

* DELAY AT 10 MV OVERDRIVE
* M6 and M7 are balanced only near the trip point, so the second stage is
* judged by the delay and not by its headroom.
let vlow = $vt - 0.03
let vhigh = $vt + 0.01
alter @vin[pulse] = [ $&vlow $&vhigh 1u 10n 10n 4u 20u ]
tran 5n 4u
let outn = v(out) / v(vdd)
meas tran tvin trig v(vin) val=$vt rise=1 targ outn val=0.5 rise=1
let tpd_rise_ns = tvin * 1e9
echo "tpd_rise_ns = $&tpd_rise_ns"
let vlow = $vt - 0.01
let vhigh = $vt + 0.03
alter @vin[pulse] = [ $&vhigh $&vlow 1u 10n 10n 4u 20u ]
tran 5n 4u
let outn = v(out) / v(vdd)
meas tran tvif trig v(vin) val=$vt fall=1 targ outn val=0.5 fall=1
let tpd_fall_ns = tvif * 1e9
echo "tpd_fall_ns = $&tpd_fall_ns"
echo "eval_done = 1"
.endc
.end
