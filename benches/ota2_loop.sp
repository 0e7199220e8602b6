waltz second integrator loop gain in its integrating phase
* phase 1 held: cs2 on the summing nodes with its bottom plates on vcm, adders tracking x2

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
xsc vdd vss cm cm cm vcmi sp sn x2p x2n high low high low low high low high sc2
xota vdd vss drivep driven x2p x2n cm vcmi vbcm low high high low low high ib2 ota2
vbreakp drivep sn dc 0 ac 0.5
vbreakn driven sp dc 0 ac -0.5
csp sp vss 10f
csn sn vss 10f

* dc closure: 1 tohm with vcm - vcmi across each ci2, and the cmfb's steady charge
rclosep x2p closep 1T
eclosep closep sp cm vcmi 1
rclosen x2n closen 1T
eclosen closen sn cm vcmi 1
rclosec xota.vctrl closec 1G
bclosec closec 0 v = (v(x2p) + v(x2n))/2 - v(cm) + v(vbcm)

* load: adders tracking, wires
xaddh vdd vss inp inn cm cm x2p x2n refp refn cm high low low high sumhp sumhn adder
xaddl vdd vss inp inn cm cm x2p x2n refn refp cm high low low high sumlp sumln adder
csumhp sumhp vss 10f
csumhn sumhn vss 10f
csumlp sumlp vss 10f
csumln sumln vss 10f
cx2p x2p vss 60f
cx2n x2n vss 60f

* The off switches' default gmin (1 pS each) outweighs the 1 Tohm closures and
* drags the summing nodes and the cmfb control away from their operating point.
.option gmin=1e-15

.control
save v(sp) v(sn) v(drivep) v(driven) v(x2p) v(x2n) v(vcmi) @m.xota.xmtail.msky130_fd_pr__pfet_01v8[id]
op
let in_cm_mv = ((v(sp) + v(sn))/2 - v(vcmi))*1e3
let tail_ua = abs(@m.xota.xmtail.msky130_fd_pr__pfet_01v8[id])*1e6
echo "in_cm_mv = $&in_cm_mv"
echo "tail_ua = $&tail_ua"

ac dec 20 1 10G
let loop = -(v(sn) - v(sp))/(v(drivep) - v(driven))
let open = (v(x2p) - v(x2n))/(v(drivep) - v(driven))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let open_db = db(open)
meas ac gain_db find open_db at=10
meas ac ugf_hz when loop_db=0 fall=1
meas ac phase_deg find loop_deg at=$&ugf_hz
let pm_deg = 180 + phase_deg
echo "pm_deg = $&pm_deg"
.endc
.end
