.subckt comparator VDD VSS EN INP INN CLK Q

* strongarm core
* reset while CLK is low, evaluate while CLK is high; outm falls when INP is above INN
xtail tail CLK VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slow integration, regeneration near 1 ns at ss
xinp drainm INP tail VSS sky130_fd_pr__nfet_01v8_lvt l=0.5 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ lvt for the 0.9 V input cm, l for offset
xinn drainp INN tail VSS sky130_fd_pr__nfet_01v8_lvt l=0.5 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xlatchm outm outp drainm VSS sky130_fd_pr__nfet_01v8 l=0.3 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatchp outp outm drainp VSS sky130_fd_pr__nfet_01v8 l=0.3 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xloadm outm outp VDD VDD sky130_fd_pr__pfet_01v8 l=0.3 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xloadp outp outm VDD VDD sky130_fd_pr__pfet_01v8 l=0.3 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xresetm outm CLK VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xresetp outp CLK VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xresetdm drainm CLK VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xresetdp drainp CLK VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* decision latch
* both core outputs see the same nand input, and EN low forces the reset side
xset outm VDD VSS VSS VDD VDD set sky130_fd_sc_hd__nand2_1
xclear outp EN VSS VSS VDD VDD clear sky130_fd_sc_hd__nand2_1
xhold clear hold_n VSS VSS VDD VDD hold sky130_fd_sc_hd__nor2_1
xhold_n set hold VSS VSS VDD VDD hold_n sky130_fd_sc_hd__nor2_1

* output buffer
xbuffer hold VSS VSS VDD VDD hold_b sky130_fd_sc_hd__inv_2
xout hold_b VSS VSS VDD VDD Q sky130_fd_sc_hd__inv_2

.ends
