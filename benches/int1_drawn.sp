waltz drawn first integrator loop gain, ota1 and sc1 alone
* phase 2 held: cs1 on the summing nodes with its plates on the DAC level, cs2 tracking x1

* bias as the bias cell gives it, from signoff sim signoff/waltz.toml ota1_loop at each corner
* The corners differ in temperature, so the table is keyed on it: ss_cold -40 C, tt 27 C, ff_hot 85 C.
.param ib_fast = 11.825u ib_economy = 2.9812u vcmi_level = 0.43166 vbcm_fast = 0.70982 vbcm_economy = 0.62207
.param ib_fast_cold = 7.8666u ib_economy_cold = 1.9858u vcmi_cold = 0.32194 vbcm_fast_cold = 0.74646 vbcm_economy_cold = 0.67564
.param ib_fast_hot = 16.768u ib_economy_hot = 4.2241u vcmi_hot = 0.54014 vbcm_fast_hot = 0.6878 vbcm_economy_hot = 0.58428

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

* bias from the bench
bib ib vss i = eco > 0.5 ? (temper < 0 ? ib_economy_cold : temper > 50 ? ib_economy_hot : ib_economy)
+ : (temper < 0 ? ib_fast_cold : temper > 50 ? ib_fast_hot : ib_fast)
bvcmi vcmi_s 0 v = temper < 0 ? vcmi_cold : temper > 50 ? vcmi_hot : vcmi_level
rvcmi vcmi_s vcmi 50
bvbcm vbcm_s 0 v = eco > 0.5 ? (temper < 0 ? vbcm_economy_cold : temper > 50 ? vbcm_economy_hot : vbcm_economy)
+ : (temper < 0 ? vbcm_fast_cold : temper > 50 ? vbcm_fast_hot : vbcm_fast)
rvbcm vbcm_s vbcm 50

* integrator, loop broken at the amplifier inputs
xsc vdd vss inp inn refp refn cm vcmi sp sn x1p x1n low high low high high low
+ dup dupb ddn ddnb dz dzb sc1
xota vdd vss drivep driven x1p x1n cm vcmi vbcm low high low high high low ib ota1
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

* dc closure: 1 tohm with vcm - vcmi across each ci, and the cmfb's steady charge
* The cmfb control node closes through 1 gohm, as in ota1_loop, because of junction leakage at 85 C.
rclosep x1p closep 1T
eclosep closep sp cm vcmi 1
rclosen x1n closen 1T
eclosen closen sn cm vcmi 1
rclosec xota.vctrl closec 1G
bclosec closec 0 v = (v(x1p) + v(x1n))/2 - v(cm) + v(vbcm)

* next stage: cs2 tracking x1 with its top plates on vcmi, and the x1 wire
xloadp x1p vcmi sky130_fd_pr__cap_mim_m3_1 w=16.88 l=16.88
xloadn x1n vcmi sky130_fd_pr__cap_mim_m3_1 w=16.88 l=16.88

.option gmin=1e-15

.control
save v(sp) v(sn) v(drivep) v(driven) v(x1p) v(x1n) i(vbreakp) i(vbreakn) v(vcmi)
op
let in_cm_mv = ((v(sp) + v(sn))/2 - v(vcmi))*1e3
echo "in_cm_mv = $&in_cm_mv"

.include benches/double_injection.inc
.endc
.end
