.subckt hostrim_fixture VDD VSS VINS VREFS C4 C3 C2 C1 C0 CTM OUT

* SOURCE IMPEDANCES
* VIN comes through 100 kOhm and VREF through 20 kOhm with 2 pF, as the
* IP is used.
rin VINS vin 100k
rref VREFS vref 20k
cref vref VSS 2p

* DIGITAL INPUTS
* Kit buffers give the trim code and TM real edges and drive strength.
xbuf4 C4 VSS VSS VDD VDD d4 sky130_fd_sc_hd__buf_1
xbuf3 C3 VSS VSS VDD VDD d3 sky130_fd_sc_hd__buf_1
xbuf2 C2 VSS VSS VDD VDD d2 sky130_fd_sc_hd__buf_1
xbuf1 C1 VSS VSS VDD VDD d1 sky130_fd_sc_hd__buf_1
xbuf0 C0 VSS VSS VDD VDD d0 sky130_fd_sc_hd__buf_1
xbuftm CTM VSS VSS VDD VDD tm sky130_fd_sc_hd__buf_1

xdut VDD VSS vin vref d4 d3 d2 d1 d0 tm OUT hostrim_analog

* LOGIC-GATE LOAD
xload OUT VSS VSS VDD VDD outb sky130_fd_sc_hd__inv_1
cwire OUT VSS 5f
.ends hostrim_fixture
