adder weights of u, x1, x2 and the threshold

* Each clock puts one input step on the adders while the others sit at VCM. The first adder has the
* upper threshold and the second, with VREFP and VREFN swapped, the lower one.

.param period = 195.3125n
.param half = {period / 2}
.param gap = 3n
.param edge = 1n
.param width = {half - gap - 2 * edge}
.param step = 0.3
.param vcm = 0.9
.param vrefp = 1.35
.param vrefn = 0.45

vdd vdd 0 {vdd}

* references through 50 ohm
vrefp drive_refp 0 {vrefp}
rrefp drive_refp refp 50
vrefn drive_refn 0 {vrefn}
rrefn drive_refn refn 50
vcm drive_cm 0 {vcm}
rcm drive_cm cm 50

* phases, phase 2 first
vp2 p2 0 pulse(0 {vdd} 0 {edge} {edge} {width} {period})
vp2b p2b 0 pulse({vdd} 0 0 {edge} {edge} {width} {period})
vp1 p1 0 pulse(0 {vdd} {half} {edge} {edge} {width} {period})
vp1b p1b 0 pulse({vdd} 0 {half} {edge} {edge} {width} {period})

* input steps, changed early in phase 2 of clocks 2 (u), 3 (x1) and 4 (x2)
vinp drive_inp 0 pwl(0 {vcm} {2*period+10n} {vcm} {2*period+11n} {vcm+step/2} {3*period+10n} {vcm+step/2} {3*period+11n} {vcm})
vinn drive_inn 0 pwl(0 {vcm} {2*period+10n} {vcm} {2*period+11n} {vcm-step/2} {3*period+10n} {vcm-step/2} {3*period+11n} {vcm})
vx1p drive_x1p 0 pwl(0 {vcm} {3*period+10n} {vcm} {3*period+11n} {vcm+step/2} {4*period+10n} {vcm+step/2} {4*period+11n} {vcm})
vx1n drive_x1n 0 pwl(0 {vcm} {3*period+10n} {vcm} {3*period+11n} {vcm-step/2} {4*period+10n} {vcm-step/2} {4*period+11n} {vcm})
vx2p drive_x2p 0 pwl(0 {vcm} {4*period+10n} {vcm} {4*period+11n} {vcm+step/2} {5*period+10n} {vcm+step/2} {5*period+11n} {vcm})
vx2n drive_x2n 0 pwl(0 {vcm} {4*period+10n} {vcm} {4*period+11n} {vcm-step/2} {5*period+10n} {vcm-step/2} {5*period+11n} {vcm})
rinp drive_inp inp 50
rinn drive_inn inn 50
rx1p drive_x1p x1p 50
rx1n drive_x1n x1n 50
rx2p drive_x2p x2p 50
rx2n drive_x2n x2n 50

* adders with comparator loads
xupper vdd 0 inp inn x1p x1n x2p x2n refp refn cm p1 p1b p2 p2b outp_upper outn_upper adder
xlower vdd 0 inp inn x1p x1n x2p x2n refn refp cm p1 p1b p2 p2b outp_lower outn_lower adder
cloadp_upper outp_upper 0 10f
cloadn_upper outn_upper 0 10f
cloadp_lower outp_lower 0 10f
cloadn_lower outn_lower 0 10f

.csparam period = {period}
.csparam edge = {edge}
.save v(outp_upper) v(outn_upper) v(outp_lower) v(outn_lower)
.save v(inp) v(inn) v(x1p) v(x1n) v(x2p) v(x2n) v(refp) v(refn)

.control
tran 0.2n 1.18u 0 1n

* sums and inputs shortly before phase 1 ends
let upper = v(outp_upper) - v(outn_upper)
let lower = v(outp_lower) - v(outn_lower)
let common = (v(outp_upper) + v(outn_upper)) / 2
let u_in = v(inp) - v(inn)
let x1_in = v(x1p) - v(x1n)
let x2_in = v(x2p) - v(x2n)
let reference = v(refp) - v(refn)
let zero_time = 2 * period - 6 * edge
let u_time = 3 * period - 6 * edge
let x1_time = 4 * period - 6 * edge
let x2_time = 5 * period - 6 * edge
let after_time = 6 * period - 6 * edge
meas tran zero_upper find upper at=$&zero_time
meas tran zero_lower find lower at=$&zero_time
meas tran zero_reference find reference at=$&zero_time
meas tran common_upper find common at=$&zero_time
meas tran u_upper find upper at=$&u_time
meas tran u_lower find lower at=$&u_time
meas tran u_step find u_in at=$&u_time
meas tran x1_upper find upper at=$&x1_time
meas tran x1_step find x1_in at=$&x1_time
meas tran x2_upper find upper at=$&x2_time
meas tran x2_step find x2_in at=$&x2_time
meas tran after_upper find upper at=$&after_time

* weights against u, threshold in units of Vref
* The lower adder uses the same sign convention, so its threshold reads -0.5.
let w_u = (u_upper - zero_upper) / u_step
let w_x1 = (x1_upper - zero_upper) / (x1_step * w_u)
let w_x2 = (x2_upper - zero_upper) / (x2_step * w_u)
let w_threshold = -zero_upper / (zero_reference * w_u)
let w_u_lower = (u_lower - zero_lower) / u_step
let w_threshold_lower = -zero_lower / (zero_reference * w_u_lower)
let residual = (after_upper - zero_upper) / (x2_upper - zero_upper)
echo "w_u_volts_per_volt = $&w_u"
echo "w_x1 = $&w_x1"
echo "w_x2 = $&w_x2"
echo "w_threshold = $&w_threshold"
echo "w_u_lower_volts_per_volt = $&w_u_lower"
echo "w_threshold_lower = $&w_threshold_lower"
echo "reset_residual = $&residual"
echo "output_common_mode_v = $&common_upper"
.endc

.end
