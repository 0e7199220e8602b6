bias start-up from a supply ramp
.param tramp={ramp_us*1u} tend={1.2*ramp_us*1u + 10u}
.csparam tramp={tramp}
.csparam tend={tend}

* supply ramp from zero with en tied to it, economy off
vsup vdd 0 pwl(0 0 {tramp} {vdd})
ren vdd en 50
reco eco 0 50
vcm vcms 0 pwl(0 0 {tramp} 0.9)
rcm vcms vcm 50

xbias vdd 0 en eco ib1 ib2 vcmi vbcm bias

* both amplifiers load their bias inputs, held in reset with the clocks stopped
xota1 vdd 0 vcmi vcmi outp1 outn1 vcm vcmi vbcm vdd 0 0 vdd 0 vdd ib1 ota1
xota2 vdd 0 vcmi vcmi outp2 outn2 vcm vcmi vbcm vdd 0 0 vdd 0 vdd ib2 ota2
cl1p outp1 0 0.5p
cl1n outn1 0 0.5p
cl2p outp2 0 0.4p
cl2n outn2 0 0.4p

.save v(vdd) v(vcmi) v(vbcm) @m.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
.save @m.xbias.xib10.msky130_fd_pr__nfet_01v8[id] @m.xbias.xib11.msky130_fd_pr__nfet_01v8[id]
.save @m.xbias.xib12.msky130_fd_pr__nfet_01v8[id] @m.xbias.xib13.msky130_fd_pr__nfet_01v8[id]
.save @m.xbias.xib20.msky130_fd_pr__nfet_01v8[id] @m.xbias.xib21.msky130_fd_pr__nfet_01v8[id]
.save @m.xbias.xib22.msky130_fd_pr__nfet_01v8[id] @m.xbias.xib23.msky130_fd_pr__nfet_01v8[id]
.tran {tramp/500} {tend} 0 {tramp/500}

.control
run
let ref = 1e6*@m.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
* the amplifier currents are read at the bias sinks, because the drawn ota1 is flat and renamed
let ib1 = 1e6*(@m.xbias.xib10.msky130_fd_pr__nfet_01v8[id] + @m.xbias.xib11.msky130_fd_pr__nfet_01v8[id]
+ + @m.xbias.xib12.msky130_fd_pr__nfet_01v8[id] + @m.xbias.xib13.msky130_fd_pr__nfet_01v8[id])
let ib2 = 1e6*(@m.xbias.xib20.msky130_fd_pr__nfet_01v8[id] + @m.xbias.xib21.msky130_fd_pr__nfet_01v8[id]
+ + @m.xbias.xib22.msky130_fd_pr__nfet_01v8[id] + @m.xbias.xib23.msky130_fd_pr__nfet_01v8[id])
let t0 = tend - 2u
meas tran ibias_ua avg ref from=$&t0 to=$&tend
meas tran ib1_ua avg ib1 from=$&t0 to=$&tend
meas tran ib2_ua avg ib2 from=$&t0 to=$&tend
meas tran vcmi_v avg v(vcmi) from=$&t0 to=$&tend
meas tran vbcm_v avg v(vbcm) from=$&t0 to=$&tend
let half = 0.5*ibias_ua
meas tran startup_s when ref=$&half rise=1
.endc
.end
