.subckt wake VDD VSS CLK EN RST RSTB

* clock gate
* a static and of CLK, EN and RST: RST only falls while CLK is high and only rises with EN low, so the gated clock never gets an extra rising edge
xgate CLK EN RST VSS VSS VDD VDD count_clock_n sky130_fd_sc_hd__nand3_1
xcount_clock count_clock_n VSS VSS VDD VDD count_clock sky130_fd_sc_hd__inv_2

* reset release
* release the counter a little after the gate opens, so a CLK pulse cut short by EN rising is not counted
xrelease_1 EN VSS VSS VDD VDD release_1 sky130_fd_sc_hd__clkdlybuf4s50_1
xrelease_2 release_1 VSS VSS VDD VDD release sky130_fd_sc_hd__clkdlybuf4s50_1

* four stage count
xcount_1 count_clock VDD release VSS VSS VDD VDD count_1 sky130_fd_sc_hd__dfrtp_1
xcount_2 count_clock count_1 release VSS VSS VDD VDD count_2 sky130_fd_sc_hd__dfrtp_1
xcount_3 count_clock count_2 release VSS VSS VDD VDD count_3 sky130_fd_sc_hd__dfrtp_1
xcount_4 count_clock count_3 release VSS VSS VDD VDD done sky130_fd_sc_hd__dfrtp_1

* reset drivers
xrst done VSS VSS VDD VDD RST sky130_fd_sc_hd__inv_8
xrstb RST VSS VSS VDD VDD RSTB sky130_fd_sc_hd__inv_8

.ends
