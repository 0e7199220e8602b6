.subckt sc1 VDD VSS VINP VINN VREFP VREFN VCM VCMI SP SN OUTP OUTN P1 P1B P1E P1EB P2E P2EB DUP DUPB DDN DDNB DZ DZB

* bottom-plate switches
* Every bottom-plate switch keeps its pmos well on VDD. A well tied to either terminal is forward
* biased by up to 0.9 V once the plate moves between VREFN and VREFP, so width pays for the body effect.
xinp_n bottom_p P1 VINP VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 781 ohm worst, ss_cold at 0.86 V
xinp_p bottom_p P1B VINP VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ carries the upper half
xinn_n bottom_n P1 VINN VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xinn_p bottom_n P1B VINN VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

* dac, up
xuppos_n bottom_p DUP VREFP VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ same as the input switch
xuppos_p bottom_p DUPB VREFP VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xupneg_n bottom_n DUP VREFN VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xupneg_p bottom_n DUPB VREFN VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

* dac, down
xdnpos_n bottom_p DDN VREFN VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xdnpos_p bottom_p DDNB VREFN VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xdnneg_n bottom_n DDN VREFP VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xdnneg_p bottom_n DDNB VREFP VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

* dac, zero
xzeropos_n bottom_p DZ VCM VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ mid-rail, the hardest level
xzeropos_p bottom_p DZB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xzeroneg_n bottom_n DZ VCM VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xzeroneg_p bottom_n DZB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

* top-plate switches
* These only see VCMI and the summing node, so they are nmos-heavy and their pmos shares one well with
* the top plate. The early phases open them first.
xcmip_n top_p P1E VCMI VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ 635 ohm worst up to 0.7 V, ss_cold
xcmip_p top_p P1EB VCMI top_p sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, offsets nmos injection
xcmin_n top_n P1E VCMI VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xcmin_p top_n P1EB VCMI top_n sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsump_n SP P2E top_p VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ shared strip on the summing node
xsump_p SP P2EB top_p top_p sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsumn_n SN P2E top_n VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xsumn_p SN P2EB top_n top_n sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Cs1, four 625 fF units a side
xcsp1 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=17.53 l=17.53
xcsp2 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=17.53 l=17.53
xcsp3 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=17.53 l=17.53
xcsp4 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=17.53 l=17.53
xcsn1 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=17.53 l=17.53
xcsn2 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=17.53 l=17.53
xcsn3 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=17.53 l=17.53
xcsn4 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=17.53 l=17.53

* Ci1, eight units a side, bottom plate on the ota output
xcip1 SP OUTP sky130_fd_pr__cap_mim_m3_1 w=17.53 l=17.53
xcip2 SP OUTP sky130_fd_pr__cap_mim_m3_1 w=17.53 l=17.53
xcip3 SP OUTP sky130_fd_pr__cap_mim_m3_1 w=17.53 l=17.53
xcip4 SP OUTP sky130_fd_pr__cap_mim_m3_1 w=17.53 l=17.53
xcip5 SP OUTP sky130_fd_pr__cap_mim_m3_1 w=17.53 l=17.53
xcip6 SP OUTP sky130_fd_pr__cap_mim_m3_1 w=17.53 l=17.53
xcip7 SP OUTP sky130_fd_pr__cap_mim_m3_1 w=17.53 l=17.53
xcip8 SP OUTP sky130_fd_pr__cap_mim_m3_1 w=17.53 l=17.53
xcin1 SN OUTN sky130_fd_pr__cap_mim_m3_1 w=17.53 l=17.53
xcin2 SN OUTN sky130_fd_pr__cap_mim_m3_1 w=17.53 l=17.53
xcin3 SN OUTN sky130_fd_pr__cap_mim_m3_1 w=17.53 l=17.53
xcin4 SN OUTN sky130_fd_pr__cap_mim_m3_1 w=17.53 l=17.53
xcin5 SN OUTN sky130_fd_pr__cap_mim_m3_1 w=17.53 l=17.53
xcin6 SN OUTN sky130_fd_pr__cap_mim_m3_1 w=17.53 l=17.53
xcin7 SN OUTN sky130_fd_pr__cap_mim_m3_1 w=17.53 l=17.53
xcin8 SN OUTN sky130_fd_pr__cap_mim_m3_1 w=17.53 l=17.53

.ends sc1
