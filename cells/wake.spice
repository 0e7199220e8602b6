.subckt wake VDD VSS CLK EN RST RSTB READY

* clock gate
* a static and of CLK, EN and RST: RST only falls while CLK is high and only rises with EN low, so the gated clock never gets an extra rising edge
xgate CLK EN RST VSS VSS VDD VDD count_clock_n sky130_fd_sc_hd__nand3_1
xcount_clock count_clock_n VSS VSS VDD VDD count_clock sky130_fd_sc_hd__inv_2

* reset release
* Release the counter a little after the gate opens, so a CLK pulse cut short by EN rising is not counted.
* The resistor sits in the discharge path alone, so the counter is released late and cleared at once.
xrelease_p release_slow EN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrelease_n release_drop EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrelease_r release_slow release_drop VSS sky130_fd_pr__res_high_po w=0.35 l=20 $ 19 kohm with the cap, 1 to 2.4 ns after EN
xrelease_c release_slow VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xrelease_out_n release release_slow VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ four reset inputs
xrelease_out_p release release_slow VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* four stage count
* the second stage enables the comparator strobe in clkgen
xcount_1 count_clock VDD release VSS VSS VDD VDD count_1 sky130_fd_sc_hd__dfrtp_1
xcount_2 count_clock count_1 release VSS VSS VDD VDD READY sky130_fd_sc_hd__dfrtp_1
xcount_3 count_clock READY release VSS VSS VDD VDD count_3 sky130_fd_sc_hd__dfrtp_1
xcount_4 count_clock count_3 release VSS VSS VDD VDD done sky130_fd_sc_hd__dfrtp_1

* reset drivers
* the pmos devices are high-threshold as in the kit's cells, to keep the leakage with EN low
xrst_n RST done VSS VSS sky130_fd_pr__nfet_01v8 w=5.2 l=0.15 nf=4 ad=0.754 as=1.131 pd=6.36 ps=9.54 $ 0.3 pF of switch gates and wire
xrst_p RST done VDD VDD sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xrstb_n RSTB RST VSS VSS sky130_fd_pr__nfet_01v8 w=5.2 l=0.15 nf=4 ad=0.754 as=1.131 pd=6.36 ps=9.54 $ 0.4 pF of switch gates and wire
xrstb_p RSTB RST VDD VDD sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

.ends
