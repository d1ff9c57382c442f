.include hostrim_comp_sizes.spice
.include hostrim_dac_unit.spice

* DAC mirror width, set with the sized pair's gm1 for a mid-scale LSB near
* 1.07 mV at tt with the drawn core (1.03 mV on its schematic). The sizing deck
* scales it for every candidate in the same way.
.param bias_w_dac=3.07

.subckt hostrim_bias VDD VSS VBP VBH IBN UVLO

* BETA MULTIPLIER
* Long devices and a K of 8 keep the core in weak to moderate inversion, so
* the core current follows n*UT*ln(K)/R and the pair's gm/I tracks it.
xmp1 nb pg VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58      ; mirror
xmp2 pg pg VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58      ; mirror diode
xmn1 nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58      ; unit diode
xmn2a pg nb rs VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58     ; K = 8 as four 2 um devices
xmn2b pg nb rs VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2c pg nb rs VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2d pg nb rs VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 4 x 116 squares of high-resistance poly, about 150 kOhm, for a core
* current near 0.7 uA at tt
xr1a rs r1 VSS sky130_fd_pr__res_high_po w=0.69 l=80
xr1b r1 r2 VSS sky130_fd_pr__res_high_po w=0.69 l=80
xr1c r2 r3 VSS sky130_fd_pr__res_high_po w=0.69 l=80
xr1d r3 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=80

* START-UP
* A weak long pull-up holds su high while nb is low, and msu pulls the PMOS
* gate down. Once the core runs, mss holds su at ground and msu is off.
xmspa su VSS su1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; weak pull-up, 80 um in all (the kit bins stop at 20), 0.13 uA once su is low
xmspb su1 VSS su2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmspc su2 VSS su3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmspd su3 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmss su nb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58      ; pulls su down even at ss, -40 C
xmsu pg su VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* COMPARATOR BIAS
* bias_w_ibn is the search's width for one device carrying M7's current, and
* two in series carry IBN, half of it. One device at half the width gave 8 to
* 18 % more, as the pfet_01v8 threshold rises with width. The plain series
* pair gave 3.4 to 3.7 % less at all three corners, so both are 3.5 % wider.
xmibn IBN pg ibns VDD sky130_fd_pr__pfet_01v8 w={1.035*bias_w_ibn} l=4 ad={0.3*bias_w_ibn} as={0.3*bias_w_ibn} pd={2.07*bias_w_ibn+0.58} ps={2.07*bias_w_ibn+0.58}
xmibns ibns pg VDD VDD sky130_fd_pr__pfet_01v8 w={1.035*bias_w_ibn} l=4 ad={0.3*bias_w_ibn} as={0.3*bias_w_ibn} pd={2.07*bias_w_ibn+0.58} ps={2.07*bias_w_ibn+0.58}

* DAC REFERENCE
* The LSB is I_lsb / gm1. The core current follows the resistor fully and gm1
* only partly, so I_lsb is the difference current of a scaled replica of the
* pair driven by a fixed step instead. That current is gm times the step
* whatever the tail current, the resistor corner or the pair's inversion level.

* FLAT STEP
* The replica's gates sit across xrs, the top of a divider from the emitter
* of a substrate PNP, whose base is lifted by a PTAT drop. VEB falls and the
* lift rises with temperature, so their sum, and with it the step, stays
* flat. The lift and the divider are ratios of one poly type, so the step
* follows neither the resistor corner nor the MOS corner. The step is set a
* little PTAT, since the replica's law compresses it less when hot.
xmsa gatea pg VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58      ; emitter feed, half the width of xmp2
xmsb gatea pg VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58      ; twin of xmsa
xq VSS lift gatea sky130_fd_pr__pnp_05v5_W0p68L0p68      ; about 0.5 uA, what the divider leaves of the feed
xrs gatea gateb VSS sky130_fd_pr__res_high_po w=0.35 l=92      ; about 43 mV, a mid-scale LSB near 1.06 mV
* 3.4 MOhm to ground, so the divider draws about 0.5 uA
xrb0 gateb rb1 VSS sky130_fd_pr__res_high_po w=0.35 l=160
xrb1 rb1 rb2 VSS sky130_fd_pr__res_high_po w=0.35 l=160
xrb2 rb2 rb3 VSS sky130_fd_pr__res_high_po w=0.35 l=160
xrb3 rb3 rb4 VSS sky130_fd_pr__res_high_po w=0.35 l=160
xrb4 rb4 rb5 VSS sky130_fd_pr__res_high_po w=0.35 l=160
xrb5 rb5 rb6 VSS sky130_fd_pr__res_high_po w=0.35 l=160
xrb6 rb6 rb7 VSS sky130_fd_pr__res_high_po w=0.35 l=160
xrb7 rb7 rb8 VSS sky130_fd_pr__res_high_po w=0.35 l=160
xrb8 rb8 rb9 VSS sky130_fd_pr__res_high_po w=0.35 l=160
xrb9 rb9 rb10 VSS sky130_fd_pr__res_high_po w=0.35 l=160
xrb10 rb10 rb11 VSS sky130_fd_pr__res_high_po w=0.35 l=160
xrb11 rb11 rb12 VSS sky130_fd_pr__res_high_po w=0.35 l=160
xrb12 rb12 rb13 VSS sky130_fd_pr__res_high_po w=0.35 l=160
xrb13 rb13 rb14 VSS sky130_fd_pr__res_high_po w=0.35 l=160
xrb14 rb14 rb15 VSS sky130_fd_pr__res_high_po w=0.35 l=160
xrb15 rb15 rb16 VSS sky130_fd_pr__res_high_po w=0.35 l=160
xrb16 rb16 rb17 VSS sky130_fd_pr__res_high_po w=0.35 l=160
xrb17 rb17 rb18 VSS sky130_fd_pr__res_high_po w=0.35 l=160
xrb18 rb18 rb19 VSS sky130_fd_pr__res_high_po w=0.35 l=160
xrb19 rb19 rb20 VSS sky130_fd_pr__res_high_po w=0.35 l=160
xrb20 rb20 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=160
* PTAT part of the step, a fifth of xmn1's current from five of its twins in series
xmsp0 gateb nb sp1 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsp1 sp1 nb sp2 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsp2 sp2 nb sp3 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsp3 sp3 nb sp4 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsp4 sp4 nb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LIFT
xmsx lift pg VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58      ; PTAT current into the lift
* 0.72 MOhm, about 0.38 V at 27 C, which puts the replica's gates near 1.1 V
xrl0 lift rl1 VSS sky130_fd_pr__res_high_po w=0.35 l=160
xrl1 rl1 rl2 VSS sky130_fd_pr__res_high_po w=0.35 l=160
xrl2 rl2 rl3 VSS sky130_fd_pr__res_high_po w=0.35 l=160
xrl3 rl3 rl4 VSS sky130_fd_pr__res_high_po w=0.35 l=160
xrl4 rl4 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=80

* PAIR REPLICA
* A sixteenth of M1, M2 and M5 at their current density. Each side is one
* finger of the drawn pair's finger width at four times its length, which
* tracks the drawn pair's gm/I over process and temperature. With one device
* of half the schematic's width, the drawn core's LSB read 4 % high.
* The kit's models end at 20 um, so the tail's length is clamped.
xmra loada gatea rtail VSS sky130_fd_pr__nfet_01v8 w={comp_w1/4} l={4*comp_l1} ad={comp_w1*0.0725} as={comp_w1*0.0725} pd={comp_w1/2+0.58} ps={comp_w1/2+0.58}
xmrb loadb gateb rtail VSS sky130_fd_pr__nfet_01v8 w={comp_w1/4} l={4*comp_l1} ad={comp_w1*0.0725} as={comp_w1*0.0725} pd={comp_w1/2+0.58} ps={comp_w1/2+0.58}
* The tail is two devices of half M5's width in series, since a narrower
* device sits in another width bin and tracked M5 4 % apart between ss and ff.
xmrt1 rtail IBN rt VSS sky130_fd_pr__nfet_01v8 w={comp_w5/2} l={min(4*comp_l5,20)} ad={comp_w5*0.145} as={comp_w5*0.145} pd={comp_w5+0.58} ps={comp_w5+0.58}
xmrt2 rt IBN VSS VSS sky130_fd_pr__nfet_01v8 w={comp_w5/2} l={min(4*comp_l5,20)} ad={comp_w5*0.145} as={comp_w5*0.145} pd={comp_w5+0.58} ps={comp_w5+0.58}
* Both drains sit one load VSG below VDD, as XA and XB do. With one drain on a
* fixed diode instead, the LSB rose about 3.5 % from 1.62 to 1.98 V.
xmla loada loada VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; near M3's current density
xmlb loadb loadb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; twin of xmla

* DIFFERENCE CURRENT
xmca diff loada VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; 1:1 copies of the loads
xmcb copyb loadb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; copy of xmlb, as xmca is of xmla
xmcn copyb copyb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58       ; long, since 1 % of copy error is 1.5 % of the difference
xmcm diff copyb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58       ; twin of xmcn, takes B's copy out of diff
* The diode is two 2/20 um devices in series, about 0.16 uA at tt. One
* device of 1 um sits in another width bin from xmnp, and the LSB then moved
* 10 % between ss and ff.
xmnd1 diff diff nd VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnd2 nd diff VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DAC DIODE
* Eight DAC unit cells in parallel form the VBP diode, so the LSB is the
* diode current over eight whatever the unit's own law. xmnp has the width
* bin and length of each of xmnd's two devices, so the two mirror alike at
* every corner.
xmnp VBP diff VSS VSS sky130_fd_pr__nfet_01v8 w={bias_w_dac} l=20 ad={bias_w_dac*0.29} as={bias_w_dac*0.29} pd={2*bias_w_dac+0.58} ps={2*bias_w_dac+0.58}
xu0 VDD VBP VSS VBP hostrim_dac_unit
xu1 VDD VBP VSS VBP hostrim_dac_unit
xu2 VDD VBP VSS VBP hostrim_dac_unit
xu3 VDD VBP VSS VBP hostrim_dac_unit
xu4 VDD VBP VSS VBP hostrim_dac_unit
xu5 VDD VBP VSS VBP hostrim_dac_unit
xu6 VDD VBP VSS VBP hostrim_dac_unit
xu7 VDD VBP VSS VBP hostrim_dac_unit

* HYSTERESIS REFERENCE
* IH must drift less than the tail. It is a VGS/R current of the same poly
* type plus a part of the core current, summed in the VBH diode.
xmpa da pg VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58      ; about 0.5 uA into the VGS device
xmna da g VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58      ; weak inversion, VGS near 0.56 V
xmnb VBH da g VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58      ; follower closes the VGS/R loop
xmcap VSS da VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58     ; 46 fF of inverted gate, the loop's dominant pole, for 64 deg of margin or more
* 12 x 230 squares, about 900 kOhm, the core resistor's type, for half a
* microampere of VGS/R current
xr2a g r4 VSS sky130_fd_pr__res_high_po w=0.35 l=80
xr2b r4 r5 VSS sky130_fd_pr__res_high_po w=0.35 l=80
xr2c r5 r6 VSS sky130_fd_pr__res_high_po w=0.35 l=80
xr2d r6 r7 VSS sky130_fd_pr__res_high_po w=0.35 l=80
xr2e r7 r8 VSS sky130_fd_pr__res_high_po w=0.35 l=80
xr2f r8 r9 VSS sky130_fd_pr__res_high_po w=0.35 l=80
xr2g r9 r10 VSS sky130_fd_pr__res_high_po w=0.35 l=80
xr2h r10 r11 VSS sky130_fd_pr__res_high_po w=0.35 l=80
xr2i r11 r12 VSS sky130_fd_pr__res_high_po w=0.35 l=80
xr2j r12 r13 VSS sky130_fd_pr__res_high_po w=0.35 l=80
xr2k r13 r14 VSS sky130_fd_pr__res_high_po w=0.35 l=80
xr2l r14 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=80
* Half of xmn1's PTAT current against the VGS/R current holds the hysteresis
* within 13.5 to 15.5 mV from -40 to 125 C at every corner.
xmnh1 VBH nb nh VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58       ; two twins of xmn1 in series
xmnh2 nh nb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* A low-threshold diode leaves the follower its headroom at ss and -40 C.
xmpha VBH VBH VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; twin of the hysteresis source

* SUPPLY MONITOR
* UVLO is high while the supply is too low for the reference to hold its
* current. The core's K branch needs pg above rs by a saturation voltage, and
* pg sits a pfet_01v8 VSG below VDD, 1.10 V at ff and 125 C and 1.27 V at ss
* and -40 C, which no pair of NMOS VGS tracks. A low-threshold PMOS pair
* therefore compares pg with rs directly. Its pg side is eight times wider, so
* the rs side takes the tail once pg - rs passes n*UT*ln(8), about 60 to 100 mV
* from -40 to 125 C, and mdb then turns xmvs on against xmvq. xmvf keeps xmvs off
* while the core is off. The pair's gates take no current from the core.
xmut mcs pg VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58      ; tail, about a quarter of the core current
* pg side, eight units
xmua1 mda pg mcs VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58      ; 2/2 units for a small load on pg; 2/4 units gave sigma 10.6 mV over 9 samples at ss, -40 C
xmua2 mda pg mcs VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmua3 mda pg mcs VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmua4 mda pg mcs VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmua5 mda pg mcs VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmua6 mda pg mcs VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmua7 mda pg mcs VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmua8 mda pg mcs VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmub mdb rs mcs VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58      ; rs side, one unit
xmum mda mda VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58      ; low-threshold mirror, for headroom under the pair
xmun mdb mda VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmvs low mdb foot VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58      ; mdb swings only to about 0.5 V
xmvf foot nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58       ; twice xmn1, never the limit once the core runs
xmvq low pg VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58       ; weak pull-up, so xmvs wins from a small overdrive
xmi1n lowb low VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi1p lowb low VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmi2n UVLO lowb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi2p UVLO lowb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends hostrim_bias
