waltz modulator from enable to clock 176
.param tclk = {eco > 0.5 ? 781.25n : 195.3125n}
.param enable_ns = 0
.param ten = {enable_ns > 0 ? enable_ns*1n : 2.25*tclk}
.param tstop = {178*tclk}
.csparam tclk = {tclk}
.include top/int1.spice
.include top/int2.spice
.include top/waltz.spice

* supply and references
vsup vdd 0 {vdd}
vss vss 0 0
vlogic vddl 0 {vdd}
vrefp refp_s 0 1.35
rrefp refp_s refp 50
vrefn refn_s 0 0.45
rrefn refn_s refn 50
vcm cm_s 0 0.9
rcm cm_s cm 50

* dc input, din of full scale
vinp inp_s 0 {0.9 + 0.45*din}
rinp inp_s inp 50
vinn inn_s 0 {0.9 - 0.45*din}
rinn inn_s inn 50

* controls
vclk clk_s 0 pulse(0 {vdd} {tclk/2} 1n 1n {tclk/2 - 1n} {tclk})
rclk clk_s clk 50
ven en_s 0 pwl(0 0 {ten} 0 {ten + 1n} {vdd})
ren en_s en 50
veco eco_s 0 {eco*vdd}
reco eco_s eco 50

* fine steps through each strobe
* The comparator latch regenerates in about 50 ps, and a step of a nanosecond can resolve it the wrong
* way. This source only sets time breakpoints every 0.5 ns for 10 ns after each falling CLK edge,
* where the strobe comes, so the simulator takes short steps there and long ones elsewhere.
vfine fine 0 pwl(0 0 0.5n 0.001 1n 0 1.5n 0.001 2n 0 2.5n 0.001 3n 0 3.5n 0.001 4n 0 4.5n 0.001 5n 0 5.5n 0.001 6n 0 6.5n 0.001 7n 0 7.5n 0.001 8n 0 8.5n 0.001 9n 0 9.5n 0.001 10n 0 {tclk} 0) r=0
rfine fine 0 1meg

xdut vdd vss inp inn refp refn cm clk en eco up dn waltz

* decimator input flip-flops, on a supply of their own
xffup clk up vss vss vddl vddl qup sky130_fd_sc_hd__dfxtp_1
xffdn clk dn vss vss vddl vddl qdn sky130_fd_sc_hd__dfxtp_1

.save v(clk) v(en) v(up) v(dn) v(cm) i(vsup)
+ v(xdut.xint1.sp) v(xdut.xint1.sn) v(xdut.x1p) v(xdut.x1n)
+ v(xdut.xint2.sp) v(xdut.xint2.sn) v(xdut.x2p) v(xdut.x2n) v(xdut.vcmi)
+ @m.xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]

* The relative tolerance is loosened to 0.2% to shorten the run. The maximum step is that of the fast
* clock in both speeds, because steps of 15 ns in economy set UP and DN together in one clock.
.option method=gear klu reltol=2e-3
.tran 0.5n {tstop} 0 3.90625n

.control
run
let clk = v(clk)
let en = v(en)
let up = v(up)
let dn = v(dn)
let idd = -i(vsup)
let vcmi = v(xdut.vcmi)
let ota1_in_cm = (v(xdut.xint1.sp) + v(xdut.xint1.sn))/2 - vcmi
let ota1_out_cm = (v(xdut.x1p) + v(xdut.x1n))/2 - v(cm)
let ota2_in_cm = (v(xdut.xint2.sp) + v(xdut.xint2.sn))/2 - vcmi
let ota2_out_cm = (v(xdut.x2p) + v(xdut.x2n))/2 - v(cm)
let bias = @m.xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
let x1 = v(xdut.x1p) - v(xdut.x1n)
let x2 = v(xdut.x2p) - v(xdut.x2n)
set wr_singlescale
set wr_vecnames
wrdata modulator.dat clk en up dn idd ota1_in_cm ota1_out_cm ota2_in_cm ota2_out_cm bias x1 x2
.endc
.end
