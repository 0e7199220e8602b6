.subckt bias VDD VSS EN ECO IB1 IB2 VCMI VBCM

* enable and mode
xinven EN VSS VSS VDD VDD ENB sky130_fd_sc_hd__inv_1
xinveco ECO VSS VSS VDD VDD ECOB sky130_fd_sc_hd__inv_1

* constant-gm core
xmp3 VP VP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=2 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ low density for headroom at ss_cold
xmp4 VN VP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=2 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xmn1 VN VN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=2 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ 6 uA unit reference
xmn2 VP VN VS VSS sky130_fd_pr__nfet_01v8 w=48 l=2 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ k = 4
xrs VS VSS VSS sky130_fd_pr__res_high_po w=1.41 l=40

* start-up
xmw1 X ENB XW VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, about 0.2 uA
xmw2 XW ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmx X VN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xms VP X VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the pmos gates down, so the mirrors feed VN

* power-down clamps
xpdvp VP EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdvn VN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdx X ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdib1 IB1 EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdib2 IB2 EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdgf VGF ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdcmi VCMI ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdbcm VBCM ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* economy gating of three of four units
xtnn VN ECOB VNU VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtnp VN ECO VNU VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xecn VNU ECO VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtgn VGF ECOB VGU VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtgp VGF ECO VGU VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xecg VGU ECO VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtpn VP ECOB VPU VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtpp VP ECO VPU VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xecp VPU ECOB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ota1 bias sink, 4 x 3 uA
xib10 IB1 VN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xib11 IB1 VNU VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xib12 IB1 VNU VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xib13 IB1 VNU VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* ota2 bias sink, 4 x 3 uA
xib20 IB2 VN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xib21 IB2 VNU VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xib22 IB2 VNU VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xib23 IB2 VNU VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* input common mode reference
xmpv VGF VP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=2 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xmnr VGF VGF VR VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ follower replica, same body bias
xrv VR VSS VSS sky130_fd_pr__res_high_po w=0.69 l=185

* input common mode follower, 4 x 12 uA
xmf0 VDD VGF VCMI VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmf1 VDD VGU VCMI VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmf2 VDD VGU VCMI VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmf3 VDD VGU VCMI VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xms0 VCMI VN VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=2 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ 12 uA, sinks the top-plate charge within a phase
xms1 VCMI VNU VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=2 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xms2 VCMI VNU VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=2 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xms3 VCMI VNU VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=2 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xccmi VCMI VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* cmfb reference, 4 x 3 uA into a density replica of the cmfb device
xpb0 VBCM VP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ one core finger each
xpb1 VBCM VPU VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpb2 VBCM VPU VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpb3 VBCM VPU VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnb VBCM VBCM VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 nf=6 ad=0.87 as=1.16 pd=7.74 ps=10.32 $ 1 um fingers as in the cmfb device
xcbcm VBCM VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16

.ends
