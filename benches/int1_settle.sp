waltz first integrator settling, full-scale dac step and half-scale input
.param stretch = 4
.param tclk = {stretch*(eco > 0.5 ? 781.25n : 195.3125n)}
.param tstop = {6.5*tclk}
.csparam tclk = {tclk}
.csparam vdd_half = {vdd/2}
.include top/int1.spice
.include top/int2.spice

* supply and references
vsup vdd 0 {vdd}
vss vss 0 0
vrefp refp_s 0 1.35
rrefp refp_s refp 50
vrefn refn_s 0 0.45
rrefn refn_s refn 50
vcm cm_s 0 0.9
rcm cm_s cm 50

* input zero, then half scale from the middle of clock 5 phase 2
vinp inp_s 0 pwl(0 0.9 {5.25*tclk} 0.9 {5.25*tclk + 1n} 1.125)
rinp inp_s inp 50
vinn inn_s 0 pwl(0 0.9 {5.25*tclk} 0.9 {5.25*tclk + 1n} 0.675)
rinn inn_s inn 50

* clock, enable, speed
vclk clk_s 0 pulse(0 {vdd} {tclk/2} 1n 1n {tclk/2 - 1n} {tclk})
rclk clk_s clk 50
ven en_s 0 pwl(0 0 {tclk/4} 0 {tclk/4 + 1n} {vdd})
ren en_s en 50
veco eco_s 0 {eco*vdd}
reco eco_s eco 50

* decisions: up for clock 5 alone, as a comparator would give them
vup up_s 0 pwl(0 0 {5*tclk + 1n} 0 {5*tclk + 2n} {vdd} {6*tclk + 1n} {vdd} {6*tclk + 2n} 0)
rup up_s up 50
vdn dn_s 0 0
rdn dn_s dn 50

xbias vdd vss en eco ib1 ib2 vcmi vbcm bias
xclock vdd vss clk en ready p1 p1b p1e p1eb p2 p2b p2e p2eb stb clkgen
xwake vdd vss clk en rst rstb ready wake
xdac vdd vss up dn p2 p2b dup dupb ddn ddnb dz dzb dacdrv
xint1 vdd vss inp inn refp refn cm vcmi vbcm x1p x1n rst rstb p1 p1b p1e p1eb p2 p2b p2e p2eb
+ dup dupb ddn ddnb dz dzb ib1 int1

* next stage as load
xint2 vdd vss x1p x1n cm vcmi vbcm x2p x2n rst rstb p1 p1b p1e p1eb p2 p2b p2e p2eb ib2 int2
xaddh vdd vss inp inn x1p x1n x2p x2n refp refn cm p1 p1b p2 p2b sumhp sumhn adder
xaddl vdd vss inp inn x1p x1n x2p x2n refn refp cm p1 p1b p2 p2b sumlp sumln adder
xcmph vdd vss en sumhp sumhn stb cmph comparator
xcmpl vdd vss en sumln sumlp stb cmpl comparator
cx1p x1p vss 40f
cx1n x1n vss 40f

.save v(x1p) v(x1n) v(dup) v(dz)
.option klu
.tran {tclk/2000} {tstop} 0 {tclk/1000}

* Settling is timed from the dac control edge to the last exit from the band about the value that the
* same step reaches in a phase four times longer, which the first run gives. A step still outside the
* band at the end of its phase reads as the whole phase.

.control
run
let x1 = v(x1p) - v(x1n)
let vmid = vdd_half
let t5 = 5*tclk
let t5end = 5.5*tclk - 0.5e-9
let t6 = 6*tclk
let t6end = 6.5*tclk - 0.5e-9
meas tran full_final find x1 at=$&t5end
meas tran half_final find x1 at=$&t6end
set full_ref = $&full_final
set half_ref = $&half_final

alterparam stretch = 1
reset
run
let x1 = v(x1p) - v(x1n)
let vmid = vdd_half
let full_final = $full_ref
let half_final = $half_ref
let t5 = 5*tclk
let t5end = 5.5*tclk - 0.5e-9
let t6 = 6*tclk
let t6end = 6.5*tclk - 0.5e-9

meas tran tfull when v(dup)=$&vmid rise=1 from=$&t5
meas tran full_start find x1 at=$&tfull
meas tran full_end find x1 at=$&t5end
let band = 5e-4*abs(full_final - full_start)
let error = abs(x1 - full_final)
meas tran full_error_end find error at=$&t5end
meas tran tfull_last when error=$&band cross=last from=$&tfull to=$&t5end
let settle_ns = (tfull_last - tfull)*1e9
if full_error_end > band
  let settle_ns = (t5end - tfull)*1e9
end
let settle_error_pct = 100*full_error_end/abs(full_final - full_start)
let step_full_mv = (full_final - full_start)*1e3

meas tran thalf when v(dz)=$&vmid rise=1 from=$&t6
meas tran half_start find x1 at=$&thalf
meas tran half_end find x1 at=$&t6end
let band = 5e-4*abs(half_final - half_start)
let error = abs(x1 - half_final)
meas tran half_error_end find error at=$&t6end
meas tran thalf_last when error=$&band cross=last from=$&thalf to=$&t6end
let settle_half_ns = (thalf_last - thalf)*1e9
if half_error_end > band
  let settle_half_ns = (t6end - thalf)*1e9
end
let settle_half_error_pct = 100*half_error_end/abs(half_final - half_start)
let step_half_mv = (half_final - half_start)*1e3

echo "settle_ns = $&settle_ns"
echo "settle_error_pct = $&settle_error_pct"
echo "settle_half_ns = $&settle_half_ns"
echo "settle_half_error_pct = $&settle_half_error_pct"
echo "step_full_mv = $&step_full_mv"
echo "step_half_mv = $&step_half_mv"
.endc
.end
