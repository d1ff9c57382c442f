.subckt hostrim_dac_unit VDD VBP SWB OUT
* A long narrow source keeps gm/I near 7 V^-1, so a unit's current varies
* little with its threshold. The switch is small and its drop is a few mV.
xmsrc mid VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmsw OUT SWB mid VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends hostrim_dac_unit
