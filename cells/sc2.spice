.subckt sc2 VDD VSS X1P X1N VCM VCMI SP SN OUTP OUTN P1 P1B P1E P1EB P2 P2B P2E P2EB

* bottom-plate switches
* The pmos wells stay on VDD because the plate moves between x1 and VCM.
xtrackp_n bottom_p P2 X1P VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 3.4 kohm worst, ss_cold at 0.85 V
xtrackp_p bottom_p P2B X1P VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtrackn_n bottom_n P2 X1N VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtrackn_p bottom_n P2B X1N VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcmp_n bottom_p P1 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmp_p bottom_p P1B VCM VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcmn_n bottom_n P1 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmn_p bottom_n P1B VCM VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* top-plate switches, pmos well on the top plate
xcmip_n top_p P2E VCMI VSS sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 4.1 kohm worst up to 0.7 V, ss_cold
xcmip_p top_p P2EB VCMI top_p sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, offsets nmos injection
xcmin_n top_n P2E VCMI VSS sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcmin_p top_n P2EB VCMI top_n sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsump_n SP P1E top_p VSS sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xsump_p SP P1EB top_p top_p sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsumn_n SN P1E top_n VSS sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xsumn_p SN P1EB top_n top_n sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Cs2, two 250 fF units a side
xcsp1 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsp2 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsn1 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsn2 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* Ci2, four units a side, bottom plate on the ota output
xcip1 SP OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip2 SP OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip3 SP OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip4 SP OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin1 SN OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin2 SN OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin3 SN OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin4 SN OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* bottom-plate parasitics, about 1% of the mim capacitance
cbottom_p bottom_p VSS 5f
cbottom_n bottom_n VSS 5f
coutput_p OUTP VSS 10f
coutput_n OUTN VSS 10f

* wire loads
ctop_p top_p VSS 3f
ctop_n top_n VSS 3f
csum_p SP VSS 5f
csum_n SN VSS 5f

* charge-cancelling dummies, half width, turned on as the switch beside them turns off
xdump top_p P2EB top_p VSS sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xdumn top_n P2EB top_n VSS sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xdusp SP P1EB SP VSS sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xdusn SN P1EB SN VSS sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78

.ends sc2
