.subckt ota1 VDD VSS INP INN OUTP OUTN VCM VCMI VBCM RST RSTB P1 P1B P2 P2B IB

* bias from the diode at IB
xmb0 IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=1 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ 12 uA at 0.5 uA/um
xmtail TAIL IB VDD VDD sky130_fd_pr__pfet_01v8 w=240 l=1 nf=40 ad=34.8 as=36.54 pd=251.6 ps=264.2 $ 120 uA, low vdsat for vcmi headroom
xmpbn VBN IB VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=1 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xmnbn VBNQ VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ sink density 2 uA/um
xmnbq VBN VCN VBNQ VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ gives the reference the sink vds
xmpcn VCN IB VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=1 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xmcn2 VCN VCN YCN VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ cascode replica
xmcn1 YCN VCN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets sink vds near 0.2 V

* input pair in its own well
xm1p FP INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=30 l=1.5 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74 $ 2 uA/um keeps gm ratio under 2.5 in economy
xm1n FN INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=30 l=1.5 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74

* folding sinks and cascodes
* The sinks and every device on vbn are lvt for their lower flicker. A larger sink gate would
* lower it further, but vbn then charges too slowly to settle before reset ends at ss_cold.
xmsp FP VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=10 ad=8.7 as=10.44 pd=62.9 ps=75.48 $ 120 uA, lvt for flicker
xmsn FN VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=10 ad=8.7 as=10.44 pd=62.9 ps=75.48
xmcp BP VCN FP VSS sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=5 ad=5.22 as=5.22 pd=37.74 ps=37.74 $ 60 uA
xmcnn BN VCN FN VSS sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=5 ad=5.22 as=5.22 pd=37.74 ps=37.74

* top sources, half fixed and half under cmfb control
xmtfp AP IB VDD VDD sky130_fd_pr__pfet_01v8 w=72 l=1 nf=12 ad=10.44 as=12.18 pd=75.48 ps=88.06 $ 36 uA
xmtfn AN IB VDD VDD sky130_fd_pr__pfet_01v8 w=72 l=1 nf=12 ad=10.44 as=12.18 pd=75.48 ps=88.06
xmtcp AP VPC VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=1 nf=10 ad=8.7 as=10.44 pd=62.9 ps=75.48 $ 30 uA at balance
xmtcn AN VPC VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=1 nf=10 ad=8.7 as=10.44 pd=62.9 ps=75.48
xmcd VPC VPC VDD VDD sky130_fd_pr__pfet_01v8 w=36 l=1 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32
xmcm VPC VCTRL VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=1 nf=9 ad=1.45 as=1.45 pd=12.9 ps=12.9 $ 18 uA, 1 um fingers as the vbcm replica

* floating class-ab control, pmos in its own well
xmfpp BP VFP AP AP sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74 $ 30 uA
xmfpn BN VFP AN AN sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74
xmfnp AP VFN BP VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74 $ 30 uA
xmfnn AN VFN BN VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74

* replica bias of the floating devices
xmrp1 RP RP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=18 l=1 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16 $ output pmos / 7
xmrp2 VFP VFP RP RP sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ floating pmos / 2.5
xmrps VFP VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 12 uA
xmrns VFN IB VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=1 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ 12 uA
xmrn2 VFN VFN RN VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ floating nmos / 2.5
xmrn1 RN RN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ output nmos / 7

* class-ab output
xmopp OUTP AP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=126 l=1 nf=14 ad=18.27 as=20.88 pd=130.1 ps=148.6 $ 84 uA quiescent
xmopn OUTN AN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=126 l=1 nf=14 ad=18.27 as=20.88 pd=130.1 ps=148.6
xmonp OUTP BP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=42 l=1 nf=7 ad=6.96 as=6.96 pd=50.32 ps=50.32
xmonn OUTN BN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=42 l=1 nf=7 ad=6.96 as=6.96 pd=50.32 ps=50.32

* miller compensation with nulling resistors
xccap ZAP OUTP sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xccbp ZBP OUTP sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xccan ZAN OUTN sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xccbn ZBN OUTN sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xrzap ZAP AP VSS sky130_fd_pr__res_high_po w=1.41 l=20
xrzbp ZBP BP VSS sky130_fd_pr__res_high_po w=1.41 l=20
xrzan ZAN AN VSS sky130_fd_pr__res_high_po w=1.41 l=20
xrzbn ZBN BN VSS sky130_fd_pr__res_high_po w=1.41 l=20

* switched-capacitor cmfb, sensing caps
xcsp VCTRL OUTP sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ 100 fF
xcsn VCTRL OUTN sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07

* cmfb refresh caps, on the outputs in phase 1 and on vcm, vbcm in phase 2
xcrp RTP RBP sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ equal to sensing, so a start-up error halves each clock
xcrn RTN RBN sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xs1a RBP P1 OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1b RBP P1B OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1c RTP P1 VCTRL VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1d RTP P1B VCTRL VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1e RBN P1 OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1f RBN P1B OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1g RTN P1 VCTRL VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1h RTN P1B VCTRL VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2a RBP P2 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2b RBP P2B VCM VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2c RTP P2 VBCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2d RTP P2B VBCM VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2e RBN P2 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2f RBN P2B VCM VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2g RTN P2 VBCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2h RTN P2B VBCM VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset, inputs to vcmi and outputs to vcm
xrinpn INP RST VCMI VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrinpp INP RSTB VCMI VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrinnn INN RST VCMI VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrinnp INN RSTB VCMI VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xroutpn OUTP RST VCM VSS sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74 $ wide, output stage imbalance at ss_cold
xroutpp OUTP RSTB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74
xroutnn OUTN RST VCM VSS sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74
xroutnp OUTN RSTB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74

* reset, output gates to their replica levels and cmfb control to vbcm
* This keeps the output stage at its quiescent point while the outputs are held, and
* precharges the miller and sensing caps to their running values.
xrapn AP RST RP VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mid-rail at ss_cold, a drop here unbalances the output stage
xrapp AP RSTB RP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrann AN RST RP VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xranp AN RSTB RP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrbpn BP RST RN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrbpp BP RSTB RN VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrbnn BN RST RN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrbnp BN RSTB RN VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reset, replica levels made stiff in both directions by a 3x matched boost
xrpx RPX RP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=54 l=1 nf=6 ad=7.83 as=10.44 pd=55.74 ps=74.32
xrpxs RPX VBN RPXS VSS sky130_fd_pr__nfet_01v8_lvt w=18 l=1 nf=3 ad=3.48 as=3.48 pd=25.16 ps=25.16
xrpxe RPXS RST VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrpxn RPX RST RP VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrpxp RPX RSTB RP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrnx RNX RN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=18 l=1 nf=3 ad=3.48 as=3.48 pd=25.16 ps=25.16
xrnxs RNX IB RNXS VDD sky130_fd_pr__pfet_01v8 w=72 l=1 nf=12 ad=10.44 as=12.18 pd=75.48 ps=88.06
xrnxe RNXS RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrnxn RNX RST RN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrnxp RNX RSTB RN VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrcn VCTRL RST VBCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrcp VCTRL RSTB VBCM VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down, detected from the sink bias, parks the output stage off
xpdn PD VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA in economy, five times the pull-up
xpdp1 PD VSS PDU VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, 0.4 uA
xpdp2 PDU VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdin PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xpdip PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdrp RP PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdfp VFP PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdrn RN PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdfn VFN PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends
