waltz supply current with enable low and the clock running, both speeds
.param tfast = 195.3125n
.param tslow = 781.25n
.param tstop = {10*tslow}
.include top/int1.spice
.include top/int2.spice
.include top/waltz.spice

* one modulator for each speed, each on its own supply
vfast vddf 0 {vdd}
vslow vdds 0 {vdd}
vss vss 0 0
vlogic vddl 0 {vdd}
vrefp refp_s 0 1.35
rrefp refp_s refp 50
vrefn refn_s 0 0.45
rrefn refn_s refn 50
vcm cm_s 0 0.9
rcm cm_s cm 50
vinp inp_s 0 1.125
rinp inp_s inp 50
vinn inn_s 0 0.675
rinn inn_s inn 50
ven en_s 0 0
ren en_s en 50

vclkf clkf_s 0 pulse(0 {vdd} {tfast/2} 1n 1n {tfast/2 - 1n} {tfast})
rclkf clkf_s clkf 50
vclks clks_s 0 pulse(0 {vdd} {tslow/2} 1n 1n {tslow/2 - 1n} {tslow})
rclks clks_s clks 50
vecof ecof_s 0 0
recof ecof_s ecof 50
vecos ecos_s 0 {vdd}
recos ecos_s ecos 50

xfast vddf vss inp inn refp refn cm clkf en ecof upf dnf waltz
xslow vdds vss inp inn refp refn cm clks en ecos ups dns waltz
* decimator flip-flops on a supply of their own
xffupf clkf upf vss vss vddl vddl qupf sky130_fd_sc_hd__dfxtp_1
xffdnf clkf dnf vss vss vddl vddl qdnf sky130_fd_sc_hd__dfxtp_1
xffups clks ups vss vss vddl vddl qups sky130_fd_sc_hd__dfxtp_1
xffdns clks dns vss vss vddl vddl qdns sky130_fd_sc_hd__dfxtp_1

.save i(vfast) i(vslow)

* gear and klu, as in the modulator deck
.option method=gear klu
.tran {tfast/100} {tstop} 0 {tfast/50}

* averaged over the last four slow clocks, so both speeds see whole periods
.control
run
let t1 = 6*781.25e-9
let t2 = 10*781.25e-9
meas tran ifast avg i(vfast) from=$&t1 to=$&t2
meas tran islow avg i(vslow) from=$&t1 to=$&t2
let ipd_fast = -ifast*1e9
let ipd_slow = -islow*1e9
echo "ipd_na = $&ipd_fast"
echo "ipd_na = $&ipd_slow"
.endc
.end
