* small flat netlist as Magic writes it, p and n halves with known capacitance
.subckt int1 VSS sp sn OUTP OUTN
X0 sp OUTP sky130_fd_pr__cap_mim_m3_1 l=17.53 w=17.53
Cw0 sp sn 1e-15
Cw1 sp VSS 2e-15
Cw2 sn VSS 2.5e-15
Cw3 OUTP xota_vctrl 3e-15
Cw4 OUTN xota_vctrl 3.5e-15
Cw5 OUTP VSS 4e-15
Cw6 OUTN VSS 4e-15
Cw7 xota_fp VSS 1.5f
Cw8 xota_fn VSS 1.5f
Cw9 xota_ap VSS 1e-15
Cw10 xota_an VSS 1e-15
Cw11 xota_bp VSS 1e-15
Cw12 xota_bn VSS 1e-15
Cw13 xota_rtp xota_rbp 2e-15
Cw14 xota_rtn VSS 2e-15
Cw15 xota_rbp VSS 1e-15
Cw17 xota_vctrl VSS 5e-15
.ends int1
