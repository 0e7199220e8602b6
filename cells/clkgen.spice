.subckt clkgen VDD VSS CLK EN P1 P1B P1E P1EB P2 P2B P2E P2EB STB

* enable gating
* CLK meets only a nand2 and a nor3 held by EN, so a running clock costs no supply current while EN is low
xenable EN VSS VSS VDD VDD enable_n sky130_fd_sc_hd__inv_2
xrequest1 CLK EN VSS VSS VDD VDD request1_n sky130_fd_sc_hd__nand2_1

* non-overlap gates
* each phase waits for the late output of the other one, complements included by their own skew
xgate1 request1_n P2 VSS VSS VDD VDD gate1 sky130_fd_sc_hd__nor2_1
xgate2 P1 enable_n CLK VSS VSS VDD VDD gate2 sky130_fd_sc_hd__nor3_1

* phase 1 gap delay
xgap1_1 gate1 VSS VSS VDD VDD gap1_1 sky130_fd_sc_hd__clkdlybuf4s50_1
xgap1_2 gap1_1 VSS VSS VDD VDD gap1_2 sky130_fd_sc_hd__clkdlybuf4s50_1
xgap1_3 gap1_2 VSS VSS VDD VDD gap1_3 sky130_fd_sc_hd__clkdlybuf4s50_1
xgap1_4 gap1_3 VSS VSS VDD VDD gap1_4 sky130_fd_sc_hd__clkdlybuf4s50_1
xgap1_5 gap1_4 VSS VSS VDD VDD gap1_5 sky130_fd_sc_hd__clkdlybuf4s50_1
xgap1_6 gap1_5 VSS VSS VDD VDD gap1_6 sky130_fd_sc_hd__clkdlybuf4s50_1
xgap1_7 gap1_6 VSS VSS VDD VDD early1 sky130_fd_sc_hd__clkdlybuf4s50_1

* phase 1 early to late delay
xlead1_1 early1 VSS VSS VDD VDD lead1_1 sky130_fd_sc_hd__clkdlybuf4s50_1
xlead1_2 lead1_1 VSS VSS VDD VDD lead1_2 sky130_fd_sc_hd__clkdlybuf4s50_1
xlead1_3 lead1_2 VSS VSS VDD VDD late1 sky130_fd_sc_hd__clkdlybuf4s50_1

* phase 2 gap delay
xgap2_1 gate2 VSS VSS VDD VDD gap2_1 sky130_fd_sc_hd__clkdlybuf4s50_1
xgap2_2 gap2_1 VSS VSS VDD VDD gap2_2 sky130_fd_sc_hd__clkdlybuf4s50_1
xgap2_3 gap2_2 VSS VSS VDD VDD gap2_3 sky130_fd_sc_hd__clkdlybuf4s50_1
xgap2_4 gap2_3 VSS VSS VDD VDD gap2_4 sky130_fd_sc_hd__clkdlybuf4s50_1
xgap2_5 gap2_4 VSS VSS VDD VDD gap2_5 sky130_fd_sc_hd__clkdlybuf4s50_1
xgap2_6 gap2_5 VSS VSS VDD VDD gap2_6 sky130_fd_sc_hd__clkdlybuf4s50_1
xgap2_7 gap2_6 VSS VSS VDD VDD early2 sky130_fd_sc_hd__clkdlybuf4s50_1

* phase 2 early to late delay
xlead2_1 early2 VSS VSS VDD VDD lead2_1 sky130_fd_sc_hd__clkdlybuf4s50_1
xlead2_2 lead2_1 VSS VSS VDD VDD lead2_2 sky130_fd_sc_hd__clkdlybuf4s50_1
xlead2_3 lead2_2 VSS VSS VDD VDD late2 sky130_fd_sc_hd__clkdlybuf4s50_1

* phase drivers
xdrive1e early1 VSS VSS VDD VDD early1_n sky130_fd_sc_hd__inv_2
xout1e early1_n VSS VSS VDD VDD P1E sky130_fd_sc_hd__inv_8
xdrive1eb early1_n VSS VSS VDD VDD early1_p sky130_fd_sc_hd__inv_2
xout1eb early1_p VSS VSS VDD VDD P1EB sky130_fd_sc_hd__inv_8

xdrive1 late1 VSS VSS VDD VDD late1_n sky130_fd_sc_hd__inv_2
xout1 late1_n VSS VSS VDD VDD P1 sky130_fd_sc_hd__inv_8
xdrive1b late1_n VSS VSS VDD VDD late1_p sky130_fd_sc_hd__inv_2
xout1b late1_p VSS VSS VDD VDD P1B sky130_fd_sc_hd__inv_8

xdrive2e early2 VSS VSS VDD VDD early2_n sky130_fd_sc_hd__inv_2
xout2e early2_n VSS VSS VDD VDD P2E sky130_fd_sc_hd__inv_8
xdrive2eb early2_n VSS VSS VDD VDD early2_p sky130_fd_sc_hd__inv_2
xout2eb early2_p VSS VSS VDD VDD P2EB sky130_fd_sc_hd__inv_8

xdrive2 late2 VSS VSS VDD VDD late2_n sky130_fd_sc_hd__inv_2
xout2 late2_n VSS VSS VDD VDD P2 sky130_fd_sc_hd__inv_8
xdrive2b late2_n VSS VSS VDD VDD late2_p sky130_fd_sc_hd__inv_2
xout2b late2_p VSS VSS VDD VDD P2B sky130_fd_sc_hd__inv_8

* comparator strobe
* rises once P1E has fallen with CLK low, falls straight from the CLK rising edge
xstrobe P1E enable_n CLK VSS VSS VDD VDD strobe sky130_fd_sc_hd__nor3_1
xdrivestb strobe VSS VSS VDD VDD strobe_n sky130_fd_sc_hd__inv_2
xoutstb strobe_n VSS VSS VDD VDD STB sky130_fd_sc_hd__inv_2

.ends
