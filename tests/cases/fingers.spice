* three fingers of one pfet drawn as Magic writes them, turned both ways, a shorted dummy and two capacitors on one pair
.subckt pair VDD VSS G D
X0 D G VDD VDD sky130_fd_pr__pfet_01v8 ad=0.87 pd=6.29 as=1.74 ps=12.58 w=6 l=1
X1 VDD G D VDD sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=0.87 ps=6.29 w=6 l=1
X2 D G VDD VDD sky130_fd_pr__pfet_01v8 ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=1
X3 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=1
X4 D G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=2 l=0.5
X5 G VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X6 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 D G 1e-15
Cw1 G D 2e-15
.ends pair
