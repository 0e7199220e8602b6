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
xdrive_up_n on_up VSS VSS VDD VDD on_up_n sky130_fd_sc_hd__inv_2
xdrive_up on_up_n VSS VSS VDD VDD on_up_p sky130_fd_sc_hd__inv_2
xout_upb on_up_p VSS VSS VDD VDD DUPB sky130_fd_sc_hd__inv_8
xout_up DUPB VSS VSS VDD VDD DUP sky130_fd_sc_hd__inv_8

xdrive_down_n on_down VSS VSS VDD VDD on_down_n sky130_fd_sc_hd__inv_2
xdrive_down on_down_n VSS VSS VDD VDD on_down_p sky130_fd_sc_hd__inv_2
xout_downb on_down_p VSS VSS VDD VDD DDNB sky130_fd_sc_hd__inv_8
xout_down DDNB VSS VSS VDD VDD DDN sky130_fd_sc_hd__inv_8

xdrive_zero_n on_zero VSS VSS VDD VDD on_zero_n sky130_fd_sc_hd__inv_2
xdrive_zero on_zero_n VSS VSS VDD VDD on_zero_p sky130_fd_sc_hd__inv_2
xout_zerob on_zero_p VSS VSS VDD VDD DZB sky130_fd_sc_hd__inv_8
xout_zero DZB VSS VSS VDD VDD DZ sky130_fd_sc_hd__inv_8

.ends
