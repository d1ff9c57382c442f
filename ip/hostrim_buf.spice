.subckt hostrim_buf VDD VSS CO IBN VBP OUT

* POWER-UP HOLD
* OUT is held low until the comparator is biased. Without the hold, the
* reference starting at VDD near 1.3 V turned M7 on while XB still sat near
* VDD, and OUT pulsed high for 0.2 us with VIN below the trip point.
* A DAC unit's twin holds it at VDD once the reference runs, and a gate
* capacitor to VDD makes it follow the supply before then. A copy of the
* comparator's bias diode discharges it once IBN carries current, and the
* capacitor delays the release until the first stage has balanced.
xhp hold VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58     ; one LSB current, about 30 nA
xhc VDD hold VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58      ; about 0.8 pF, 1 to 2 us of hold
xhn hold IBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=5.69 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; M8's length, an eighth of its width

* THREE STAGES
* The first stage is a NOR of CO and hold, small to keep the load on CO low.
* The last drives the hysteresis gate, the controller and the customer's logic.
xn1 o1 CO VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn1h o1 hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1h p1 hold VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp1 o1 CO p1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn2 o2 o1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp2 o2 o1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn3 OUT o2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp3 OUT o2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
.ends hostrim_buf
