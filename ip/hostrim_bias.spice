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
xmspa su VSS sp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; weak pull-up, 40 um in all (the kit bins stop at 20)
xmspb sp VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmss su nb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58      ; pulls su down even at ss, -40 C
xmsu pg su VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* COMPARATOR BIAS
* The output width is set by the sizing search (IBIAS at the typical corner).
xmibn IBN pg VDD VDD sky130_fd_pr__pfet_01v8 w={bias_w_ibn} l=4 ad={bias_w_ibn*0.29} as={bias_w_ibn*0.29} pd={2*bias_w_ibn+0.58} ps={2*bias_w_ibn+0.58}

* DAC REFERENCE
* The LSB is I_lsb / gm1. The core current follows the resistor fully and gm1
* only partly, so I_lsb is the difference current of a scaled replica of the
* pair driven by a fixed PTAT step instead. That current is gm times the step
* whatever the tail current, the resistor corner or the pair's inversion level.

* PTAT STEP
* One diode against three in weak inversion gives n*UT*ln(3), about 43 mV at 27 C.
xmsa gatea pg VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58      ; half the width of xmp2, about 0.5 uA at tt
xmsb gateb pg VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58      ; twin of xmsa
xmda gatea gatea lift VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; wide, for weak inversion
xmdb1 gateb gateb lift VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmdb2 gateb gateb lift VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmdb3 gateb gateb lift VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* The poly string lifts the replica's gates by a PTAT voltage rather than a
* VGS. Its tail then keeps saturation at ff and 125 C, where a diode here let
* it fall into triode, and its drains keep theirs at ss and -40 C.
xrl0 lift rl1 VSS sky130_fd_pr__res_high_po w=0.35 l=80
xrl1 rl1 rl2 VSS sky130_fd_pr__res_high_po w=0.35 l=80
xrl2 rl2 rl3 VSS sky130_fd_pr__res_high_po w=0.35 l=80
xrl3 rl3 rl4 VSS sky130_fd_pr__res_high_po w=0.35 l=80
xrl4 rl4 rl5 VSS sky130_fd_pr__res_high_po w=0.35 l=80
xrl5 rl5 rl6 VSS sky130_fd_pr__res_high_po w=0.35 l=80
xrl6 rl6 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=80

* PAIR REPLICA
* An eighth of M1, M2 and M5 at their current density. Each side is two fingers
* of the drawn pair's finger width at four times its length, which tracks the
* drawn pair's gm/I to within 0.5 % over process and temperature. With one
* device of half the schematic's width, the drawn core's LSB read 4 % high.
* The kit's models end at 20 um, so the tail's length is clamped.
xmra1 loada gatea rtail VSS sky130_fd_pr__nfet_01v8 w={comp_w1/4} l={4*comp_l1} ad={comp_w1*0.0725} as={comp_w1*0.0725} pd={comp_w1/2+0.58} ps={comp_w1/2+0.58}
xmra2 loada gatea rtail VSS sky130_fd_pr__nfet_01v8 w={comp_w1/4} l={4*comp_l1} ad={comp_w1*0.0725} as={comp_w1*0.0725} pd={comp_w1/2+0.58} ps={comp_w1/2+0.58}
xmrb1 loadb gateb rtail VSS sky130_fd_pr__nfet_01v8 w={comp_w1/4} l={4*comp_l1} ad={comp_w1*0.0725} as={comp_w1*0.0725} pd={comp_w1/2+0.58} ps={comp_w1/2+0.58}
xmrb2 loadb gateb rtail VSS sky130_fd_pr__nfet_01v8 w={comp_w1/4} l={4*comp_l1} ad={comp_w1*0.0725} as={comp_w1*0.0725} pd={comp_w1/2+0.58} ps={comp_w1/2+0.58}
xmrt rtail IBN VSS VSS sky130_fd_pr__nfet_01v8 w={comp_w5/2} l={min(4*comp_l5,20)} ad={comp_w5*0.145} as={comp_w5*0.145} pd={comp_w5+0.58} ps={comp_w5+0.58}
* Both drains sit one load VSG below VDD, as XA and XB do. With one drain on a
* fixed diode instead, the LSB rose about 3.5 % from 1.62 to 1.98 V.
xmla loada loada VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; near M3's current density
xmlb loadb loadb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; twin of xmla

* DIFFERENCE CURRENT
xmca diff loada VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; 1:1 copies of the loads
xmcb copyb loadb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; copy of xmlb, as xmca is of xmla
xmcn copyb copyb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58       ; long, since 1 % of copy error is 1.5 % of the difference
xmcm diff copyb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58       ; twin of xmcn, takes B's copy out of diff
xmnd diff diff VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58     ; about 0.36 uA at tt

* DAC DIODE
* Eight DAC unit cells in parallel form the VBP diode, so the LSB is the
* diode current over eight whatever the unit's own law. xmnp has xmnd's
* length, so the two mirror alike at every corner.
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
* 6 x 230 squares, about 450 kOhm, the core resistor's type
xr2a g r4 VSS sky130_fd_pr__res_high_po w=0.35 l=80
xr2b r4 r5 VSS sky130_fd_pr__res_high_po w=0.35 l=80
xr2c r5 r6 VSS sky130_fd_pr__res_high_po w=0.35 l=80
xr2d r6 r7 VSS sky130_fd_pr__res_high_po w=0.35 l=80
xr2e r7 r8 VSS sky130_fd_pr__res_high_po w=0.35 l=80
xr2f r8 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=80
* 1 um of PTAT current against the VGS/R current holds the hysteresis
* within 13.5 to 15.5 mV from -40 to 125 C at every corner.
xmnh VBH nb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Low-threshold diodes leave the follower its headroom at ss and -40 C.
xmpha VBH VBH VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; two twins of the hysteresis source
xmphb VBH VBH VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SUPPLY MONITOR
* UVLO is high while the supply is too low for the comparator to decide. A
* copy of the core current feeds two diodes, about 1.32 V at tt, and leaves
* saturation below about 1.37 V (1.49 V at ss and -40 C, 1.20 V at ff and
* 125 C); their mirror then loses to half the core current. No capacitor
* may sit on low: one to VDD pulled it down on a falling supply, and UVLO
* rose too late at ff and 125 C.
xmvp sense pg VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58      ; copy of xmp2
xmvt sense sense vy VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58       ; two diodes, short for a sharp VGS
xmvn vy vy VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmvm low vy VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58        ; mirror of the lower diode
xmvq low pg VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58        ; half of xmvp
xmi1n lowb low VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi1p lowb low VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmi2n UVLO lowb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi2p UVLO lowb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends hostrim_bias
