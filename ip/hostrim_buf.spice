.include hostrim_dac_unit.spice

.subckt hostrim_buf VDD VSS CO IBN VBP UVLO OUT

* POWER-UP HOLD
* rel charges only while the DAC's current beats a copy of IBN, so it waits
* for VBP and not for IBN alone. Its capacitor then adds about 8 us, by which
* the DAC and the first stage have settled. UVLO empties it at once, so the
* same delay follows every supply dip.
* The twins are DAC units with their switches on, so a change to the unit
* moves the release with the DAC's own current.
xrp1 VDD VBP VSS rel hostrim_dac_unit      ; two DAC units, 140 nA at tt
xrp2 VDD VBP VSS rel hostrim_dac_unit
xrn1 rel IBN rn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=9.5 ad=0.12 as=0.12 pd=1.42 ps=1.42      ; 70 nA at tt, 0.6 of the twins at ff and 125 C
xrn2 rn IBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=9.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrr rel UVLO VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42      ; empties rel within nanoseconds
xrc VSS rel VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=14 ad=1.45 as=1.45 pd=10.58 ps=10.58        ; about 0.6 pF of gate
xhn hold rel VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhp hold rel VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* THREE STAGES
* The first stage is a NOR of CO, hold and UVLO, small to keep the load on CO
* low. UVLO goes in directly because rel can charge while the supply falls:
* VBP lags below VDD and the twins conduct hard.
* The last drives the hysteresis gate, the controller and the customer's logic.
xn1 o1 CO VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn1h o1 hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn1u o1 UVLO VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1u p1u UVLO VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp1h p1 hold p1u VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp1 o1 CO p1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn2 o2 o1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp2 o2 o1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn3 OUT o2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp3 OUT o2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
.ends hostrim_buf
