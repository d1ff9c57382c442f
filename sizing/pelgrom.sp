* hostrim threshold mismatch of nfet_01v8, pfet_01v8 and pfet_01v8_lvt pairs
.include header.spice

* PAIRS AT TWO SIZES
.subckt pairs gn dn gp dp gl dl vdd
xn2a dn gn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2b dn gn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn6a dn gn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn6b dn gn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp2a dp gp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2b dp gp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp6a dp gp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp6b dp gp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xl2a dl gl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl2b dl gl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl6a dl gl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xl6b dl gl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends

* BIAS
* Drains sit at their gate voltage to hold every device in saturation.
vdd vdd 0 1.8
vgn gn 0 0.9
vgp gp 0 0.5
vgl gl 0 0.8
x1 gn gn gp gp gl gl vdd pairs
x2 gn gn gp gp gl gl vdd pairs
x3 gn gn gp gp gl gl vdd pairs
x4 gn gn gp gp gl gl vdd pairs
x5 gn gn gp gp gl gl vdd pairs
x6 gn gn gp gp gl gl vdd pairs
x7 gn gn gp gp gl gl vdd pairs
x8 gn gn gp gp gl gl vdd pairs

.control
op
foreach cell 1 2 3 4 5 6 7 8
  foreach device n2a n2b n6a n6b
    print @m.x{$cell}.x{$device}.msky130_fd_pr__nfet_01v8[vth]
  end
  foreach device p2a p2b p6a p6b
    print @m.x{$cell}.x{$device}.msky130_fd_pr__pfet_01v8[vth]
  end
  foreach device l2a l2b l6a l6b
    print @m.x{$cell}.x{$device}.msky130_fd_pr__pfet_01v8_lvt[vth]
  end
end
echo "pelgrom_done = 1"
.endc
.end
