.subckt clkgen VDD VSS CLK EN READY P1 P1B P1E P1EB P2 P2B P2E P2EB STB

* enable gating
* CLK meets only a nand2 and a nor3 held by EN, so a running clock costs no supply current while EN is low
xenable EN VSS VSS VDD VDD enable_n sky130_fd_sc_hd__inv_1
xrequest1 CLK EN VSS VSS VDD VDD request1_n sky130_fd_sc_hd__nand2_1

* non-overlap gates
* each phase waits for the late true output of the other one, which is the last of its four lines to turn off
xgate1 request1_n P2 VSS VSS VDD VDD gate1 sky130_fd_sc_hd__nor2_1
xgate2 P1 enable_n CLK VSS VSS VDD VDD gate2 sky130_fd_sc_hd__nor3_1

* phase 1 gap delay
* The resistor sits in the discharge path alone, so a phase waits for the gap on its way on and starts
* to turn off at once. An RC delay keeps the gap from shrinking at the fast corners as gates do.
xgap1_p slow1 gate1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ recharges the cap, so the phase starts to turn off within a nanosecond
xgap1_n drop1 gate1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few kohm beside the resistor
xgap1_r slow1 drop1 VSS sky130_fd_pr__res_high_po w=0.35 l=40 $ 38 kohm with the cap sets a gap of 6 to 7 ns at ss, 3 at ff
xgap1_c slow1 VSS sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xearly1_n early1 slow1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ soft edge from the slow node, so no driver hangs on it
xearly1_p early1 slow1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xearly1b_n early1_n early1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ fanout of four into a driver
xearly1b_p early1_n early1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xearly1p_n early1_p early1_n VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xearly1p_p early1_p early1_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* phase 1 early to late delay
* the resistor sits in the charge path alone, so only the turn-off of the late lines waits
xlead1_p rise1 early1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlead1_r rise1 hold1 VSS sky130_fd_pr__res_high_po w=0.35 l=24 $ 23 kohm with the cap leads by about 2 ns at ss, 1 at ff
xlead1_n hold1 early1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlead1_c hold1 VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xlate1_n late1 hold1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ fanout of four into a driver
xlate1_p late1 hold1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlate1b_n late1_n late1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xlate1b_p late1_n late1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* phase 1 drivers
* the pmos devices are high-threshold as in the kit's cells, since standard ones leak about 60 nA per um at ff_hot with EN low
xout1e_n P1E early1_n VSS VSS sky130_fd_pr__nfet_01v8 w=5.2 l=0.15 nf=4 ad=0.754 as=1.131 pd=6.36 ps=9.54 $ 0.5 pF of switch gates and wire, the widths of the kit's inv_8
xout1e_p P1E early1_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xout1eb_n P1EB early1_p VSS VSS sky130_fd_pr__nfet_01v8 w=5.2 l=0.15 nf=4 ad=0.754 as=1.131 pd=6.36 ps=9.54
xout1eb_p P1EB early1_p VDD VDD sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xout1_n P1 late1_n VSS VSS sky130_fd_pr__nfet_01v8 w=5.2 l=0.15 nf=4 ad=0.754 as=1.131 pd=6.36 ps=9.54
xout1_p P1 late1_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xout1b_n P1B late1 VSS VSS sky130_fd_pr__nfet_01v8 w=5.2 l=0.15 nf=4 ad=0.754 as=1.131 pd=6.36 ps=9.54
xout1b_p P1B late1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

* phase 2 gap delay
xgap2_p slow2 gate2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgap2_n drop2 gate2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgap2_r slow2 drop2 VSS sky130_fd_pr__res_high_po w=0.35 l=40
xgap2_c slow2 VSS sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xearly2_n early2 slow2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xearly2_p early2 slow2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xearly2b_n early2_n early2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xearly2b_p early2_n early2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xearly2p_n early2_p early2_n VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xearly2p_p early2_p early2_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* phase 2 early to late delay
xlead2_p rise2 early2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlead2_r rise2 hold2 VSS sky130_fd_pr__res_high_po w=0.35 l=24
xlead2_n hold2 early2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlead2_c hold2 VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xlate2_n late2 hold2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xlate2_p late2 hold2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlate2b_n late2_n late2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xlate2b_p late2_n late2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* phase 2 drivers
xout2e_n P2E early2_n VSS VSS sky130_fd_pr__nfet_01v8 w=5.2 l=0.15 nf=4 ad=0.754 as=1.131 pd=6.36 ps=9.54
xout2e_p P2E early2_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xout2eb_n P2EB early2_p VSS VSS sky130_fd_pr__nfet_01v8 w=5.2 l=0.15 nf=4 ad=0.754 as=1.131 pd=6.36 ps=9.54
xout2eb_p P2EB early2_p VDD VDD sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xout2_n P2 late2_n VSS VSS sky130_fd_pr__nfet_01v8 w=5.2 l=0.15 nf=4 ad=0.754 as=1.131 pd=6.36 ps=9.54
xout2_p P2 late2_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xout2b_n P2B late2 VSS VSS sky130_fd_pr__nfet_01v8 w=5.2 l=0.15 nf=4 ad=0.754 as=1.131 pd=6.36 ps=9.54
xout2b_p P2B late2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

* comparator strobe
* rises once P1E has fallen with CLK low, falls straight from the CLK rising edge
* READY is the wake counter's second stage, high from the second counted clock, so the first decision
* after EN follows a complete phase 2 and a complete phase 1 wherever EN rises in the clock
xready READY EN VSS VSS VDD VDD ready_n sky130_fd_sc_hd__nand2_1
xstrobe P1E ready_n CLK VSS VSS VDD VDD strobe sky130_fd_sc_hd__nor3_1
xdrivestb strobe VSS VSS VDD VDD strobe_n sky130_fd_sc_hd__inv_2
xoutstb strobe_n VSS VSS VDD VDD STB sky130_fd_sc_hd__inv_2

.ends
