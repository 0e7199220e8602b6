.subckt dacdrv VDD VSS UP DN P2 P2B DUP DUPB DDN DDNB DZ DZB

* decision decode
xup_n UP VSS VSS VDD VDD up_n sky130_fd_sc_hd__inv_2
xdown_n DN VSS VSS VDD VDD down_n sky130_fd_sc_hd__inv_2
xup_only UP down_n VSS VSS VDD VDD up_only_n sky130_fd_sc_hd__nand2_1
xdown_only DN up_n VSS VSS VDD VDD down_only_n sky130_fd_sc_hd__nand2_1
xup_only_p up_only_n VSS VSS VDD VDD up_only sky130_fd_sc_hd__inv_2
xdown_only_p down_only_n VSS VSS VDD VDD down_only sky130_fd_sc_hd__inv_2

* phase 2 requests
* the zero request is taken from the same nodes one gate earlier, so it drops before a reference request rises
xrequest_up P2 up_only VSS VSS VDD VDD request_up_n sky130_fd_sc_hd__nand2_1
xrequest_down P2 down_only VSS VSS VDD VDD request_down_n sky130_fd_sc_hd__nand2_1
xrequest_zero P2 up_only_n down_only_n VSS VSS VDD VDD request_zero_n sky130_fd_sc_hd__nand3_1

* break before make
* each output waits until the true outputs of the other two are low
xlock_up request_up_n DDN DZ VSS VSS VDD VDD on_up sky130_fd_sc_hd__nor3_1
xlock_down request_down_n DUP DZ VSS VSS VDD VDD on_down sky130_fd_sc_hd__nor3_1
xlock_zero request_zero_n DUP DDN VSS VSS VDD VDD on_zero sky130_fd_sc_hd__nor3_1

* gate drivers
* each true output is driven from its own complement, so it turns on after and off after the pmos gate, and the interlock sees the last edge
* the pmos devices are high-threshold as in the kit's cells, to keep the leakage with EN low
xdrive_up_n1 on_up_n on_up VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ the nor3 sees one small gate
xdrive_up_p1 on_up_n on_up VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrive_up_n2 on_up_p on_up_n VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ fanout of four into a driver
xdrive_up_p2 on_up_p on_up_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xout_upb_n DUPB on_up_p VSS VSS sky130_fd_pr__nfet_01v8 w=5.2 l=0.15 nf=4 ad=0.754 as=1.131 pd=6.36 ps=9.54 $ 0.3 pF of pmos switch gates and wire
xout_upb_p DUPB on_up_p VDD VDD sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xout_up_n DUP DUPB VSS VSS sky130_fd_pr__nfet_01v8 w=5.2 l=0.15 nf=4 ad=0.754 as=1.131 pd=6.36 ps=9.54 $ 0.1 pF of nmos gates and wire, sized as the complement to keep the interlock edge sharp
xout_up_p DUP DUPB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

xdrive_down_n1 on_down_n on_down VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xdrive_down_p1 on_down_n on_down VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrive_down_n2 on_down_p on_down_n VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xdrive_down_p2 on_down_p on_down_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xout_downb_n DDNB on_down_p VSS VSS sky130_fd_pr__nfet_01v8 w=5.2 l=0.15 nf=4 ad=0.754 as=1.131 pd=6.36 ps=9.54
xout_downb_p DDNB on_down_p VDD VDD sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xout_down_n DDN DDNB VSS VSS sky130_fd_pr__nfet_01v8 w=5.2 l=0.15 nf=4 ad=0.754 as=1.131 pd=6.36 ps=9.54
xout_down_p DDN DDNB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

xdrive_zero_n1 on_zero_n on_zero VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xdrive_zero_p1 on_zero_n on_zero VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrive_zero_n2 on_zero_p on_zero_n VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xdrive_zero_p2 on_zero_p on_zero_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xout_zerob_n DZB on_zero_p VSS VSS sky130_fd_pr__nfet_01v8 w=5.2 l=0.15 nf=4 ad=0.754 as=1.131 pd=6.36 ps=9.54
xout_zerob_p DZB on_zero_p VDD VDD sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xout_zero_n DZ DZB VSS VSS sky130_fd_pr__nfet_01v8 w=5.2 l=0.15 nf=4 ad=0.754 as=1.131 pd=6.36 ps=9.54
xout_zero_p DZ DZB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

.ends
