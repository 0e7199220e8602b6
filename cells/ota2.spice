.subckt ota2 VDD VSS INP INN OUTP OUTN VCM VCMI VBCM RST RSTB P1 P1B P2 P2B IB

* bias from the diode at IB
xmb0 IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=1 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ 12 uA at 0.5 uA/um
xmtail TAIL IB VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=1 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38 $ 40 uA, low vdsat for vcmi headroom
xmpbn VBN IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmnbn VBNQ VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink density 2 uA/um
xmnbq VBN VCN VBNQ VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gives the reference the sink vds
xmpcn VCN IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmcn2 VCN VCN YCN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode replica
xmcn1 YCN VCN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.27 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sets sink vds near 0.2 V

* input pair in its own well
xm1p FP INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=10 l=1.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 2 uA/um keeps gm ratio under 2.5 in economy
xm1n FN INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=10 l=1.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* folding sinks and cascodes
xmsp FP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48 $ 40 uA
xmsn FN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48
xmcp BP VCN FP VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ 20 uA
xmcnn BN VCN FN VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74

* top sources, half fixed and half under cmfb control
xmtfp AP IB VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=1 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ 12 uA
xmtfn AN IB VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=1 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
xmtcp AP VPC VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74 $ 8 uA at balance
xmtcn AN VPC VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
xmcd VPC VPC VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=1 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ ratio 1.33 centres the output cm between ss_cold and ff_hot
xmcm VPC VCTRL VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=1 nf=3 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ 6 uA, 1 um fingers as the vbcm replica

* floating class-ab control, pmos in its own well
xmfpp BP VFP AP AP sky130_fd_pr__pfet_01v8_lvt w=13.33 l=1 nf=5 ad=2.319 as=2.319 pd=17.74 ps=17.74 $ 10 uA
xmfpn BN VFP AN AN sky130_fd_pr__pfet_01v8_lvt w=13.33 l=1 nf=5 ad=2.319 as=2.319 pd=17.74 ps=17.74
xmfnp AP VFN BP VSS sky130_fd_pr__nfet_01v8_lvt w=6.67 l=1 nf=5 ad=1.161 as=1.161 pd=9.744 ps=9.744 $ 10 uA
xmfnn AN VFN BN VSS sky130_fd_pr__nfet_01v8_lvt w=6.67 l=1 nf=5 ad=1.161 as=1.161 pd=9.744 ps=9.744

* replica bias of the floating devices
xmrp1 RP RP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=1 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ output pmos / 7
xmrp2 VFP VFP RP RP sky130_fd_pr__pfet_01v8_lvt w=5.33 l=1 nf=2 ad=0.7728 as=1.546 pd=5.91 ps=11.82 $ floating pmos / 2.5
xmrps VFP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 uA
xmrns VFN IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 4 uA
xmrn2 VFN VFN RN VSS sky130_fd_pr__nfet_01v8_lvt w=2.67 l=1 nf=2 ad=0.3871 as=0.7743 pd=3.25 ps=6.5 $ floating nmos / 2.5
xmrn1 RN RN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output nmos / 7

* class-ab output
xmopp OUTP AP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=42 l=1 nf=14 ad=6.09 as=6.96 pd=46.06 ps=52.64 $ 30 uA quiescent
xmopn OUTN AN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=42 l=1 nf=14 ad=6.09 as=6.96 pd=46.06 ps=52.64
xmonp OUTP BP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=14 l=1 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32
xmonn OUTN BN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=14 l=1 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32

* miller compensation with nulling resistors
xccap ZAP OUTP sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66
xccbp ZBP OUTP sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66
xccan ZAN OUTN sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66
xccbn ZBN OUTN sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66
xrzap ZAP AP VSS sky130_fd_pr__res_high_po w=1.41 l=60
xrzbp ZBP BP VSS sky130_fd_pr__res_high_po w=1.41 l=60
xrzan ZAN AN VSS sky130_fd_pr__res_high_po w=1.41 l=60
xrzbn ZBN BN VSS sky130_fd_pr__res_high_po w=1.41 l=60
cbotp OUTP VSS 8f
cbotn OUTN VSS 8f

* switched-capacitor cmfb, sensing caps
xcsp VCTRL OUTP sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ 100 fF, so switch charge moves the output cm little
xcsn VCTRL OUTN sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07

* cmfb refresh caps, on the outputs in phase 2 and on vcm, vbcm in phase 1
xcrp RTP RBP sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ equal to sensing, so a start-up error halves each clock
xcrn RTN RBN sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
cbrp RBP VSS 1.5f
cbrn RBN VSS 1.5f
xs1a RBP P2 OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs1b RBP P2B OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs1c RTP P2 VCTRL VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs1d RTP P2B VCTRL VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs1e RBN P2 OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs1f RBN P2B OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs1g RTN P2 VCTRL VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs1h RTN P2B VCTRL VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs2a RBP P1 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs2b RBP P1B VCM VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs2c RTP P1 VBCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs2d RTP P1B VBCM VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs2e RBN P1 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs2f RBN P1B VCM VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs2g RTN P1 VBCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs2h RTN P1B VBCM VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* reset, inputs to vcmi and outputs to vcm
xrinpn INP RST VCMI VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrinpp INP RSTB VCMI VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrinnn INN RST VCMI VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrinnp INN RSTB VCMI VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xroutpn OUTP RST VCM VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ holds the output cm within 8 mV at ss_hot
xroutpp OUTP RSTB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xroutnn OUTN RST VCM VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xroutnp OUTN RSTB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* reset, output gates to their replica levels and cmfb control to vbcm
* This keeps the output stage at its quiescent point while the outputs are held, and
* precharges the miller and sensing caps to their running values.
xrapn AP RST RP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrapp AP RSTB RP VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrann AN RST RP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xranp AN RSTB RP VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrbpn BP RST RN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrbpp BP RSTB RN VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrbnn BN RST RN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrbnp BN RSTB RN VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset, replica levels made stiff in both directions by a 3x matched boost
xrpx RPX RP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=18 l=1 nf=6 ad=2.61 as=3.48 pd=19.74 ps=26.32
xrpxs RPX VBN RPXS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16
xrpxe RPXS RST VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrpxn RPX RST RP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrpxp RPX RSTB RP VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrnx RNX RN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=1 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16
xrnxs RNX IB RNXS VDD sky130_fd_pr__pfet_01v8 w=24 l=1 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
xrnxe RNXS RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrnxn RNX RST RN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrnxp RNX RSTB RN VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrcn VCTRL RST VBCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrcp VCTRL RSTB VBCM VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down, detected from the sink bias, parks the output stage off
xpdn PD VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA in economy, five times the pull-up
xpdp1 PD VSS PDU VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, 0.4 uA
xpdp2 PDU VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdin PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xpdip PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdrp RP PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdfp VFP PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdrn RN PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdfn VFN PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends
