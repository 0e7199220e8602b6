waltz first integrator loop gain in its integrating phase
* phase 2 held: cs1 on the summing nodes with its plates on the DAC level, cs2 tracking x1

* supply, references, controls
vsup vdd 0 {vdd}
vss vss 0 0
vrefp refp_s 0 1.35
rrefp refp_s refp 50
vrefn refn_s 0 0.45
rrefn refn_s refn 50
vcm cm_s 0 0.9
rcm cm_s cm 50
vinp inp_s 0 0.9
rinp inp_s inp 50
vinn inn_s 0 0.9
rinn inn_s inn 50
vhigh high_s 0 {vdd}
rhigh high_s high 50
vlow low_s 0 0
rlow low_s low 50
veco eco_s 0 {eco*vdd}
reco eco_s eco 50

xbias vdd vss high eco ib1 ib2 vcmi vbcm bias

* integrator, loop broken at the amplifier inputs
xsc vdd vss inp inn refp refn cm vcmi sp sn x1p x1n low high low high high low
+ dup dupb ddn ddnb dz dzb sc1
xota vdd vss drivep driven x1p x1n cm vcmi vbcm low high low high high low ib1 ota1
vbreakp drivep sn dc 0 ac 0
vbreakn driven sp dc 0 ac 0
iinjp vss drivep dc 0 ac 0
iinjn vss driven dc 0 ac 0

* DAC level held in phase 2: vdac at 0, 1 or -1 puts Cs1's plates on vcm, on vrefp and vrefn,
* or on vrefn and vrefp
vdac dac 0 0
bdup dup 0 v = v(dac) > 0.5 ? v(high) : v(low)
bdupb dupb 0 v = v(dac) > 0.5 ? v(low) : v(high)
bddn ddn 0 v = v(dac) < -0.5 ? v(high) : v(low)
bddnb ddnb 0 v = v(dac) < -0.5 ? v(low) : v(high)
bdz dz 0 v = abs(v(dac)) < 0.5 ? v(high) : v(low)
bdzb dzb 0 v = abs(v(dac)) < 0.5 ? v(low) : v(high)
csp sp vss 15f
csn sn vss 15f

* dc closure: 1 tohm with vcm - vcmi across each ci, and the cmfb's steady charge
* Junction leakage at 85 C is a few pA on the cmfb control node, so its closure is 1 gohm. The node
* only carries common mode, which the differential loop gain does not see.
rclosep x1p closep 1T
eclosep closep sp cm vcmi 1
rclosen x1n closen 1T
eclosen closen sn cm vcmi 1
rclosec xota.vctrl closec 1G
bclosec closec 0 v = (v(x1p) + v(x1n))/2 - v(cm) + v(vbcm)

* load: cs2 tracking, adders reset, wires
xsc2 vdd vss x1p x1n cm vcmi s2p s2n x2p x2n low high low high high low high low sc2
rs2p s2p vcmi 1T
rs2n s2n vcmi 1T
rx2p x2p cm 1T
rx2n x2n cm 1T
xaddh vdd vss inp inn x1p x1n x2p x2n refp refn cm low high high low sumhp sumhn adder
xaddl vdd vss inp inn x1p x1n x2p x2n refn refp cm low high high low sumlp sumln adder
csumhp sumhp vss 10f
csumhn sumhn vss 10f
csumlp sumlp vss 10f
csumln sumln vss 10f
cx1p x1p vss 70f
cx1n x1n vss 70f

* The off switches' default gmin (1 pS each) outweighs the 1 Tohm closures and
* drags the summing nodes and the cmfb control away from their operating point.
.option gmin=1e-15

.control
* The bias is read in the bias cell, because the drawn ota1 is flat and its devices are renamed.
save v(sp) v(sn) v(drivep) v(driven) v(x1p) v(x1n) i(vbreakp) i(vbreakn) v(vcmi) v(vbcm)
+ @m.xbias.xib10.msky130_fd_pr__nfet_01v8[id] @m.xbias.xib11.msky130_fd_pr__nfet_01v8[id]
+ @m.xbias.xib12.msky130_fd_pr__nfet_01v8[id] @m.xbias.xib13.msky130_fd_pr__nfet_01v8[id]
op
let in_cm_mv = ((v(sp) + v(sn))/2 - v(vcmi))*1e3
let ib_ua = 1e6*(@m.xbias.xib10.msky130_fd_pr__nfet_01v8[id] + @m.xbias.xib11.msky130_fd_pr__nfet_01v8[id]
+ + @m.xbias.xib12.msky130_fd_pr__nfet_01v8[id] + @m.xbias.xib13.msky130_fd_pr__nfet_01v8[id])
echo "in_cm_mv = $&in_cm_mv"
let vcmi_v = v(vcmi)
let vbcm_v = v(vbcm)
echo "ib_ua = $&ib_ua"
echo "vcmi_v = $&vcmi_v"
echo "vbcm_v = $&vbcm_v"

.include benches/double_injection.inc
.endc
.end
