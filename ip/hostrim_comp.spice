.include hostrim_comp_sizes.spice

.subckt hostrim_comp VDD VSS VIN VREF IBN XA XB CO

* INPUT PAIR
* Sizes come from the genetic search. The pair sits in moderate inversion
* so that the injected trim and hysteresis currents stay under 0.6 of the tail.
xm1 XA VIN tail VSS sky130_fd_pr__nfet_01v8 w={comp_w1} l={comp_l1} ad={comp_w1*0.29} as={comp_w1*0.29} pd={2*comp_w1+0.58} ps={2*comp_w1+0.58}
xm2 XB VREF tail VSS sky130_fd_pr__nfet_01v8 w={comp_w1} l={comp_l1} ad={comp_w1*0.29} as={comp_w1*0.29} pd={2*comp_w1+0.58} ps={2*comp_w1+0.58}

* LOAD MIRROR
* Low-threshold PMOS: with the regular device XA would sit below the pair's
* source at ss, 1.62 V and -40 C.
xm3 XA XA VDD VDD sky130_fd_pr__pfet_01v8_lvt w={comp_w3} l={comp_l3} ad={comp_w3*0.29} as={comp_w3*0.29} pd={2*comp_w3+0.58} ps={2*comp_w3+0.58}
xm4 XB XA VDD VDD sky130_fd_pr__pfet_01v8_lvt w={comp_w3} l={comp_l3} ad={comp_w3*0.29} as={comp_w3*0.29} pd={2*comp_w3+0.58} ps={2*comp_w3+0.58}

* TAIL AND BIAS DIODE
* The tail sits at about four times M7's current, as the search chose.
* M8 takes half of M7's current at M7's gate voltage, with half its W/L and
* its gate area: the width over sqrt(2) and the length times sqrt(2). At
* half the width and the same length, the kit's nfet_01v8 needs 6 to 10 mV
* more gate voltage at the same density, which raised M5, M7 and the
* replica's tail by 5 to 13 %.
xm5 tail IBN VSS VSS sky130_fd_pr__nfet_01v8 w={comp_w5} l={comp_l5} ad={comp_w5*0.29} as={comp_w5*0.29} pd={2*comp_w5+0.58} ps={2*comp_w5+0.58}
xm8 IBN IBN VSS VSS sky130_fd_pr__nfet_01v8 w={comp_w7/sqrt(2)} l={comp_l7*sqrt(2)} ad={comp_w7*0.205} as={comp_w7*0.205} pd={sqrt(2)*comp_w7+0.58} ps={sqrt(2)*comp_w7+0.58}

* BIAS DECOUPLING
* CO swings the full supply across M7's gate-drain capacitance into IBN, which
* moves the tail current and kicks VIN through M1's gate. Behind the 100 kOhm
* source that kick made test mode oscillate within 0.2 mV of the trip point.
* Four 10/10 um gate capacitors (about 2.8 pF at tt) hold IBN.
xmc1 VSS IBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmc2 VSS IBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmc3 VSS IBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmc4 VSS IBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* SECOND STAGE
* M7 sinks twice IBN. M6 is the search's trade of delay against area.
xm6 CO XB VDD VDD sky130_fd_pr__pfet_01v8_lvt w={comp_w6} l={comp_l6} ad={comp_w6*0.29} as={comp_w6*0.29} pd={2*comp_w6+0.58} ps={2*comp_w6+0.58}
xm7 CO IBN VSS VSS sky130_fd_pr__nfet_01v8 w={comp_w7} l={comp_l7} ad={comp_w7*0.29} as={comp_w7*0.29} pd={2*comp_w7+0.58} ps={2*comp_w7+0.58}
.ends hostrim_comp
