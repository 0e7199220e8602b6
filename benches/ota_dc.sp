ota1 and ota2 operating point under their own cmfb
.param tclk=195.3125n th={tclk/2}
.csparam tclk={tclk}

* supply, references and controls
vdd vdd 0 {vdd}
ven ens 0 {vdd}
ren ens en 50
veco ecos 0 0
reco ecos eco 50
vcm vcms 0 0.9
rcm vcms vcm 50

* phases with 3 ns gaps and reset for the first four clocks
vp1 p1s 0 pulse(0 {vdd} 3n 1n 1n {th-5n} {tclk})
vp1b p1bs 0 pulse({vdd} 0 3n 1n 1n {th-5n} {tclk})
vp2 p2s 0 pulse(0 {vdd} {th+3n} 1n 1n {th-5n} {tclk})
vp2b p2bs 0 pulse({vdd} 0 {th+3n} 1n 1n {th-5n} {tclk})
vrst rsts 0 pwl(0 {vdd} {4*tclk} {vdd} {4*tclk+1n} 0)
vrstb rstbs 0 pwl(0 0 {4*tclk} 0 {4*tclk+1n} {vdd})
rp1 p1s p1 50
rp1b p1bs p1b 50
rp2 p2s p2 50
rp2b p2bs p2b 50
rrst rsts rst 50
rrstb rstbs rstb 50

xbias vdd 0 en eco ib1 ib2 vcmi vbcm bias

* ota1 in its integrating configuration, sampling capacitors on vcm
xota1 vdd 0 inp1 inn1 outp1 outn1 vcm vcmi vbcm rst rstb p1 p1b p2 p2b ib1 ota1
ci1p inn1 outp1 5p
ci1n inp1 outn1 5p
cs1p inn1 vcm 2.5p
cs1n inp1 vcm 2.5p
cl1p outp1 0 0.55p
cl1n outn1 0 0.55p

* ota2 in its integrating configuration
xota2 vdd 0 inp2 inn2 outp2 outn2 vcm vcmi vbcm rst rstb p1 p1b p2 p2b ib2 ota2
ci2p inn2 outp2 1p
ci2n inp2 outn2 1p
cs2p inn2 vcm 0.5p
cs2n inp2 vcm 0.5p
cl2p outp2 0 0.4p
cl2n outn2 0 0.4p

.save v(vcmi) v(vcm) v(outp1) v(outn1) v(inp1) v(inn1) v(outp2) v(outn2) v(inp2) v(inn2)
.save @m.xota1.xmopp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xota2.xmopp.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xota1.xmtail.msky130_fd_pr__pfet_01v8[id] @m.xota2.xmtail.msky130_fd_pr__pfet_01v8[id]
.save @m.xota1.xmfpp.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xota2.xmfpp.msky130_fd_pr__pfet_01v8_lvt[vds]
.save @m.xota1.xmfnp.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xota2.xmfnp.msky130_fd_pr__nfet_01v8_lvt[vds]
.save @m.xota1.xmsp.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xota1.xmsp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xota1.xmsn.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xota1.xmsn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xota1.xmcp.msky130_fd_pr__nfet_01v8[vds] @m.xota1.xmcp.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xota1.xmcnn.msky130_fd_pr__nfet_01v8[vds] @m.xota1.xmcnn.msky130_fd_pr__nfet_01v8[vdsat]
.tran 0.2n {24*tclk} 0 {tclk/200}

* averages over the last clock, twenty clocks after reset
.control
run
let t0 = 23*tclk
let t1 = 24*tclk

let ota1_iq = 1e6*@m.xota1.xmopp.msky130_fd_pr__pfet_01v8_lvt[id]
let ota1_tail = 1e6*@m.xota1.xmtail.msky130_fd_pr__pfet_01v8[id]
let ota1_fp = @m.xota1.xmfpp.msky130_fd_pr__pfet_01v8_lvt[vds]
let ota1_fn = @m.xota1.xmfnp.msky130_fd_pr__nfet_01v8_lvt[vds]
let ota1_ocm = 1e3*((v(outp1) + v(outn1))/2 - v(vcm))
let ota1_icm = 1e3*((v(inp1) + v(inn1))/2 - v(vcmi))
meas tran ota1_iq_ua avg ota1_iq from=$&t0 to=$&t1
meas tran ota1_float_p_vds avg ota1_fp from=$&t0 to=$&t1
meas tran ota1_float_n_vds avg ota1_fn from=$&t0 to=$&t1
meas tran ota1_tail_ua avg ota1_tail from=$&t0 to=$&t1
meas tran ota1_out_cm_mv avg ota1_ocm from=$&t0 to=$&t1
meas tran ota1_in_cm_mv avg ota1_icm from=$&t0 to=$&t1

* saturation margins of the folding sinks and cascodes, the lower side of each pair
let ota1_sp = 1e3*(@m.xota1.xmsp.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xota1.xmsp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let ota1_sn = 1e3*(@m.xota1.xmsn.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xota1.xmsn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let ota1_cp = 1e3*(@m.xota1.xmcp.msky130_fd_pr__nfet_01v8[vds] - @m.xota1.xmcp.msky130_fd_pr__nfet_01v8[vdsat])
let ota1_cn = 1e3*(@m.xota1.xmcnn.msky130_fd_pr__nfet_01v8[vds] - @m.xota1.xmcnn.msky130_fd_pr__nfet_01v8[vdsat])
meas tran ota1_sp_mv avg ota1_sp from=$&t0 to=$&t1
meas tran ota1_sn_mv avg ota1_sn from=$&t0 to=$&t1
meas tran ota1_cp_mv avg ota1_cp from=$&t0 to=$&t1
meas tran ota1_cn_mv avg ota1_cn from=$&t0 to=$&t1
let ota1_sink_margin_mv = (ota1_sp_mv + ota1_sn_mv)/2 - abs(ota1_sp_mv - ota1_sn_mv)/2
let ota1_cascode_margin_mv = (ota1_cp_mv + ota1_cn_mv)/2 - abs(ota1_cp_mv - ota1_cn_mv)/2
echo "ota1_sink_margin_mv = $&ota1_sink_margin_mv"
echo "ota1_cascode_margin_mv = $&ota1_cascode_margin_mv"

let ota2_iq = 1e6*@m.xota2.xmopp.msky130_fd_pr__pfet_01v8_lvt[id]
let ota2_tail = 1e6*@m.xota2.xmtail.msky130_fd_pr__pfet_01v8[id]
let ota2_fp = @m.xota2.xmfpp.msky130_fd_pr__pfet_01v8_lvt[vds]
let ota2_fn = @m.xota2.xmfnp.msky130_fd_pr__nfet_01v8_lvt[vds]
let ota2_ocm = 1e3*((v(outp2) + v(outn2))/2 - v(vcm))
let ota2_icm = 1e3*((v(inp2) + v(inn2))/2 - v(vcmi))
meas tran ota2_iq_ua avg ota2_iq from=$&t0 to=$&t1
meas tran ota2_float_p_vds avg ota2_fp from=$&t0 to=$&t1
meas tran ota2_float_n_vds avg ota2_fn from=$&t0 to=$&t1
meas tran ota2_tail_ua avg ota2_tail from=$&t0 to=$&t1
meas tran ota2_out_cm_mv avg ota2_ocm from=$&t0 to=$&t1
meas tran ota2_in_cm_mv avg ota2_icm from=$&t0 to=$&t1

meas tran vcmi_v avg v(vcmi) from=$&t0 to=$&t1
.endc
.end
