waltz integrator steps and drift for the loop model
.param tclk = {eco > 0.5 ? 781.25n : 195.3125n}
.param tstop = {17*tclk}
.csparam tclk = {tclk}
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

* input at zero
vinp inp_s 0 0.9
rinp inp_s inp 50
vinn inn_s 0 0.9
rinn inn_s inn 50

* clock: clocks 1 to 13 at the clock period, then phase 2 of clock 13 and
* phase 1 of clock 14 four times as long, so each step settles out in the
* same run in which its drift and its slope are read
vclk clk_s 0 pwl(0 0 {0.5*tclk} 0 {0.5*tclk+1n} {vdd} {1*tclk} {vdd} {1*tclk+1n} 0 {1.5*tclk} 0 {1.5*tclk+1n}
+ {vdd} {2*tclk} {vdd} {2*tclk+1n} 0 {2.5*tclk} 0 {2.5*tclk+1n} {vdd} {3*tclk} {vdd} {3*tclk+1n} 0 {3.5*tclk}
+ 0 {3.5*tclk+1n} {vdd} {4*tclk} {vdd} {4*tclk+1n} 0 {4.5*tclk} 0 {4.5*tclk+1n} {vdd} {5*tclk} {vdd}
+ {5*tclk+1n} 0 {5.5*tclk} 0 {5.5*tclk+1n} {vdd} {6*tclk} {vdd} {6*tclk+1n} 0 {6.5*tclk} 0 {6.5*tclk+1n} {vdd}
+ {7*tclk} {vdd} {7*tclk+1n} 0 {7.5*tclk} 0 {7.5*tclk+1n} {vdd} {8*tclk} {vdd} {8*tclk+1n} 0 {8.5*tclk} 0
+ {8.5*tclk+1n} {vdd} {9*tclk} {vdd} {9*tclk+1n} 0 {9.5*tclk} 0 {9.5*tclk+1n} {vdd} {10*tclk} {vdd}
+ {10*tclk+1n} 0 {10.5*tclk} 0 {10.5*tclk+1n} {vdd} {11*tclk} {vdd} {11*tclk+1n} 0 {11.5*tclk} 0
+ {11.5*tclk+1n} {vdd} {12*tclk} {vdd} {12*tclk+1n} 0 {12.5*tclk} 0 {12.5*tclk+1n} {vdd} {13*tclk} {vdd}
+ {13*tclk+1n} 0 {15*tclk} 0 {15*tclk+1n} {vdd})
rclk clk_s clk 50
ven en_s 0 pwl(0 0 {tclk/4} 0 {tclk/4 + 1n} {vdd})
ren en_s en 50
veco eco_s 0 {eco*vdd}
reco eco_s eco 50

* decisions: zero level up to clock 12, then up for clock 13, a full-scale dac step
vup up_s 0 pwl(0 0 {13*tclk + 1n} 0 {13*tclk + 2n} {vdd})
rup up_s up 50
vdn dn_s 0 0
rdn dn_s dn 50

xbias vdd vss en eco ib1 ib2 vcmi vbcm bias
xclock vdd vss clk en ready p1 p1b p1e p1eb p2 p2b p2e p2eb stb clkgen
xwake vdd vss clk en rst rstb ready wake
xdac vdd vss up dn p2 p2b dup dupb ddn ddnb dz dzb dacdrv
xint1 vdd vss inp inn refp refn cm vcmi vbcm x1p x1n rst rstb p1 p1b p1e p1eb p2 p2b p2e p2eb
+ dup dupb ddn ddnb dz dzb ib1 int1
xint2 vdd vss x1p x1n cm vcmi vbcm x2p x2n rst rstb p1 p1b p1e p1eb p2 p2b p2e p2eb ib2 int2

* next stage as load
xaddh vdd vss inp inn x1p x1n x2p x2n refp refn cm p1 p1b p2 p2b sumhp sumhn adder
xaddl vdd vss inp inn x1p x1n x2p x2n refn refp cm p1 p1b p2 p2b sumlp sumln adder
xcmph vdd vss en sumhp sumhn stb cmph comparator
xcmpl vdd vss en sumln sumlp stb cmpl comparator
cx1p x1p vss 40f
cx1n x1n vss 40f
cx2p x2p vss 30f
cx2n x2n vss 30f

.save v(clk) v(p1) v(dup) v(x1p) v(x1n) v(x2p) v(x2n)
.option klu
.tran {tclk/2000} {tstop} 0 {tclk/400}

.control
run
let x1 = v(x1p) - v(x1n)
let x2 = v(x2p) - v(x2n)
let clock = v(clk)
let p1 = v(p1)
let dup = v(dup)
set wr_singlescale
set wr_vecnames
wrdata steps.dat clock p1 dup x1 x2
.endc
.end
