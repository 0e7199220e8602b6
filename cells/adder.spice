.subckt adder VDD VSS INP INN X1P X1N X2P X2N VREFP VREFN VCM P1 P1B P2 P2B OUTP OUTN

* input branches
* Every bottom plate tracks its input in phase 1 and returns to VCM in phase 2. The pmos wells stay
* on VDD because each plate moves between its input and VCM.
xtrack_u_p_n u_p P1 INP VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 27 kohm worst, ss_cold at 0.78 V
xtrack_u_p_p u_p P1B INP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum nmos, pmos for mid-rail
xreset_u_p_n u_p P2 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreset_u_p_p u_p P2B VCM VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrack_x1_p_n x1_p P1 X1P VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrack_x1_p_p x1_p P1B X1P VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreset_x1_p_n x1_p P2 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreset_x1_p_p x1_p P2B VCM VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrack_x2_p_n x2_p P1 X2P VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrack_x2_p_p x2_p P1B X2P VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreset_x2_p_n x2_p P2 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreset_x2_p_p x2_p P2B VCM VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrack_u_n_n u_n P1 INN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrack_u_n_p u_n P1B INN VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreset_u_n_n u_n P2 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreset_u_n_p u_n P2B VCM VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrack_x1_n_n x1_n P1 X1N VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrack_x1_n_p x1_n P1B X1N VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreset_x1_n_n x1_n P2 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreset_x1_n_p x1_n P2B VCM VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrack_x2_n_n x2_n P1 X2N VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrack_x2_n_p x2_n P1B X2N VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreset_x2_n_n x2_n P2 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreset_x2_n_p x2_n P2B VCM VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* threshold branches
* Each threshold plate swings the whole reference, VREFP to VREFN on the p side and back on the n side.
xhold_threshold_p_n threshold_p P2 VREFP VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_threshold_p_p threshold_p P2B VREFP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswing_threshold_p_n threshold_p P1 VREFN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswing_threshold_p_p threshold_p P1B VREFN VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhold_threshold_n_n threshold_n P2 VREFN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_threshold_n_p threshold_n P2B VREFN VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswing_threshold_n_n threshold_n P1 VREFP VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswing_threshold_n_p threshold_n P1B VREFP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output reset
xclear_p_n OUTP P2 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 11 kohm worst, clears the sum within phase 2
xclear_p_p OUTP P2B VCM VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xclear_n_n OUTN P2 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclear_n_p OUTN P2B VCM VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* capacitors
* Units are 50 fF with one width. The x1 and x2 units are stretched in length to 50.93 fF and 47.2 fF,
* so the weights 1 : 1.528 : 1.888 come from six and eight units against four with little edge error.
xcu_p1 OUTP u_p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcu_p2 OUTP u_p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcu_p3 OUTP u_p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcu_p4 OUTP u_p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcx1_p1 OUTP x1_p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.943
xcx1_p2 OUTP x1_p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.943
xcx1_p3 OUTP x1_p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.943
xcx1_p4 OUTP x1_p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.943
xcx1_p5 OUTP x1_p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.943
xcx1_p6 OUTP x1_p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.943
xcx2_p1 OUTP x2_p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.57
xcx2_p2 OUTP x2_p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.57
xcx2_p3 OUTP x2_p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.57
xcx2_p4 OUTP x2_p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.57
xcx2_p5 OUTP x2_p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.57
xcx2_p6 OUTP x2_p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.57
xcx2_p7 OUTP x2_p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.57
xcx2_p8 OUTP x2_p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.57
xct_p OUTP threshold_p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ a quarter of u, swung by 2 Vref
xcu_n1 OUTN u_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcu_n2 OUTN u_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcu_n3 OUTN u_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcu_n4 OUTN u_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcx1_n1 OUTN x1_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.943
xcx1_n2 OUTN x1_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.943
xcx1_n3 OUTN x1_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.943
xcx1_n4 OUTN x1_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.943
xcx1_n5 OUTN x1_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.943
xcx1_n6 OUTN x1_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.943
xcx2_n1 OUTN x2_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.57
xcx2_n2 OUTN x2_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.57
xcx2_n3 OUTN x2_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.57
xcx2_n4 OUTN x2_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.57
xcx2_n5 OUTN x2_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.57
xcx2_n6 OUTN x2_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.57
xcx2_n7 OUTN x2_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.57
xcx2_n8 OUTN x2_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.57
xct_n OUTN threshold_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* bottom-plate parasitics, about 1% of the mim capacitance
cbottom_u_p u_p VSS 2f
cbottom_x1_p x1_p VSS 3f
cbottom_x2_p x2_p VSS 4f
cbottom_threshold_p threshold_p VSS 0.5f
cbottom_u_n u_n VSS 2f
cbottom_x1_n x1_n VSS 3f
cbottom_x2_n x2_n VSS 4f
cbottom_threshold_n threshold_n VSS 0.5f

* wire loads
coutput_p OUTP VSS 5f
coutput_n OUTN VSS 5f

.ends adder
