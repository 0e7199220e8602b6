logic check: clkgen, wake, dacdrv and comparators
.param tclk={tclk_ns*1e-9}
.param ton={3.25*tclk} toff={15.25*tclk} tend={17*tclk}
.csparam tc={tclk}
.csparam vh={vdd/2}
.csparam vq={vdd/4}
.csparam v10={vdd/10}
.csparam v90={vdd*0.9}

* supply, clock and enable
vdd vdd 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
rclk clk_source clk 50
ven en_source 0 pwl(0 0 {ton} 0 {ton+1n} {vdd} {toff} {vdd} {toff+1n} 0)
ren en_source en 50

* enables 2 ns before a rising and a falling CLK edge
ven_rise en_rise_source 0 pwl(0 0 {3.5*tclk-2n} 0 {3.5*tclk-1n} {vdd})
ren_rise en_rise_source en_rise 50
ven_fall en_fall_source 0 pwl(0 0 {4*tclk-2n} 0 {4*tclk-1n} {vdd})
ren_fall en_fall_source en_fall 50

* blocks under test
xclkgen vdd 0 clk en ready p1 p1b p1e p1eb p2 p2b p2e p2eb stb clkgen
xwake vdd 0 clk en rst rstb ready wake
xcompare_up vdd 0 en in_up_p in_up_n stb up comparator
xcompare_down vdd 0 en in_down_p in_down_n stb down comparator
xdac vdd 0 up down p2 p2b dup dupb ddn ddnb dz dzb dacdrv

* strobe enable with EN next to a CLK edge
xclkgen_rise vdd 0 clk en_rise ready_rise p1_rise p1b_rise p1e_rise p1eb_rise p2_rise p2b_rise p2e_rise p2eb_rise
+ stb_rise clkgen
xwake_rise vdd 0 clk en_rise rst_rise rstb_rise ready_rise wake
xclkgen_fall vdd 0 clk en_fall ready_fall p1_fall p1b_fall p1e_fall p1eb_fall p2_fall p2b_fall p2e_fall p2eb_fall
+ stb_fall clkgen
xwake_fall vdd 0 clk en_fall rst_fall rstb_fall ready_fall wake
cstb_rise stb_rise 0 20f
cstb_fall stb_fall 0 20f

* comparator inputs
* up input flips sign every two clocks at 2 mV, down every clock at 1 mV, both well away from the strobe
vin_up_p in_up_p_source 0 pulse(0.901 0.899 {tclk/2+5n} 1n 1n {2*tclk-1n} {4*tclk})
vin_up_n in_up_n_source 0 pulse(0.899 0.901 {tclk/2+5n} 1n 1n {2*tclk-1n} {4*tclk})
vin_down_p in_down_p_source 0 pulse(0.9005 0.8995 {tclk/2+5n} 1n 1n {tclk-1n} {2*tclk})
vin_down_n in_down_n_source 0 pulse(0.8995 0.9005 {tclk/2+5n} 1n 1n {tclk-1n} {2*tclk})
rin_up_p in_up_p_source in_up_p 50
rin_up_n in_up_n_source in_up_n 50
rin_down_p in_down_p_source in_down_p 50
rin_down_n in_down_n_source in_down_n 50
cin_up_p in_up_p 0 100f
cin_up_n in_up_n 0 100f
cin_down_p in_down_p 0 100f
cin_down_n in_down_n 0 100f

* dac drivers with decisions changing inside phase 2
* each steps through all four decision pairs, the second with DN leading UP by 0.3 ns
vstress_up_a stress_up_a_source 0 pulse(0 {vdd} {4.25*tclk} 1n 1n {tclk-1n} {2*tclk})
vstress_down_a stress_down_a_source 0 pulse(0 {vdd} {5.25*tclk} 1n 1n {2*tclk-1n} {4*tclk})
vstress_up_b stress_up_b_source 0 pulse(0 {vdd} {5.25*tclk} 1n 1n {2*tclk-1n} {4*tclk})
vstress_down_b stress_down_b_source 0 pulse(0 {vdd} {4.25*tclk-0.3n} 1n 1n {tclk-1n} {2*tclk})
rstress_up_a stress_up_a_source stress_up_a 50
rstress_down_a stress_down_a_source stress_down_a 50
rstress_up_b stress_up_b_source stress_up_b 50
rstress_down_b stress_down_b_source stress_down_b 50
xdac_a vdd 0 stress_up_a stress_down_a p2 p2b dup_a dupb_a ddn_a ddnb_a dz_a dzb_a dacdrv
xdac_b vdd 0 stress_up_b stress_down_b p2 p2b dup_b dupb_b ddn_b ddnb_b dz_b dzb_b dacdrv

* loads
cp1 p1 0 500f
cp1b p1b 0 500f
cp1e p1e 0 500f
cp1eb p1eb 0 500f
cp2 p2 0 400f
cp2b p2b 0 400f
cp2e p2e 0 500f
cp2eb p2eb 0 500f
cstb stb 0 20f
crst rst 0 100f
crstb rstb 0 100f
xsample_up clk up vdd 0 0 vdd vdd up_sampled sky130_fd_sc_hd__dfrtp_1
xsample_down clk down vdd 0 0 vdd vdd down_sampled sky130_fd_sc_hd__dfrtp_1
cup up 0 30f
cdown down 0 30f
cdup dup 0 200f
cdupb dupb 0 200f
cddn ddn 0 200f
cddnb ddnb 0 200f
cdz dz 0 200f
cdzb dzb 0 200f
cdup_a dup_a 0 200f
cdupb_a dupb_a 0 200f
cddn_a ddn_a 0 200f
cddnb_a ddnb_a 0 200f
cdz_a dz_a 0 200f
cdzb_a dzb_a 0 200f
cdup_b dup_b 0 200f
cdupb_b dupb_b 0 200f
cddn_b ddn_b 0 200f
cddnb_b ddnb_b 0 200f
cdz_b dz_b 0 200f
cdzb_b dzb_b 0 200f

* phase activity, complements included
bphase1 phase1 0 v=max(max(v(p1),v(p1e)),max({vdd}-v(p1b),{vdd}-v(p1eb)))
bphase2 phase2 0 v=max(max(v(p2),v(p2e)),max({vdd}-v(p2b),{vdd}-v(p2eb)))

* dac gate activity and pairwise overlap
bup up_on 0 v=max(v(dup),{vdd}-v(dupb))
bdown down_on 0 v=max(v(ddn),{vdd}-v(ddnb))
bzero zero_on 0 v=max(v(dz),{vdd}-v(dzb))
bup_a up_on_a 0 v=max(v(dup_a),{vdd}-v(dupb_a))
bdown_a down_on_a 0 v=max(v(ddn_a),{vdd}-v(ddnb_a))
bzero_a zero_on_a 0 v=max(v(dz_a),{vdd}-v(dzb_a))
bup_b up_on_b 0 v=max(v(dup_b),{vdd}-v(dupb_b))
bdown_b down_on_b 0 v=max(v(ddn_b),{vdd}-v(ddnb_b))
bzero_b zero_on_b 0 v=max(v(dz_b),{vdd}-v(dzb_b))
boverlap overlap 0 v=max(max(max(min(v(up_on),v(down_on)),min(v(up_on),v(zero_on))),min(v(down_on),v(zero_on))),
+ max(max(max(min(v(up_on_a),v(down_on_a)),min(v(up_on_a),v(zero_on_a))),min(v(down_on_a),v(zero_on_a))),
+ max(max(min(v(up_on_b),v(down_on_b)),min(v(up_on_b),v(zero_on_b))),min(v(down_on_b),v(zero_on_b)))))

.save i(vdd) clk en p1 p1e p2 p2e stb rst rstb up down phase1 phase2 overlap
.save in_up_p in_up_n in_down_p in_down_n
.save p1b p1eb p2b p2eb dup dupb ddn ddnb dz dzb en_rise en_fall stb_rise stb_fall

* trapezoidal steps of a nanosecond can resolve a strongarm latch the wrong way round
* Gear steps of half a nanosecond still flip 1 mV decisions at ss_cold once no other edge shortens them,
* so the maximum step is held to a tenth of a nanosecond
.option method=gear klu
.tran {tclk/2000} {tend} 0 {tclk/2000}

.control
run

* power-down current over two clocks with EN low
meas tran supply avg i(vdd) from=$&tc to=$&{3*tc} > /dev/null
let ipd_na = -supply*1e9
print ipd_na

* supply current while running, loads included
let t1 = 8*tc
let t2 = 14*tc
meas tran running avg i(vdd) from=$&t1 to=$&t2 > /dev/null
let idd_run_ua = -running*1e6
print idd_run_ua

* phase timing at each clock edge after EN
* a measure that finds no edge keeps its preset, which shows as a huge negative figure
* the strobe starts at clock 5, after the complete phase 2 and phase 1 that follow EN at clock 3.25
let first = 5
let gap_min_ns = 1e3
let early_lead_ns = 1e3
let strobe_margin_ns = 1e3
let strobe_delay_ns = 0
let k = 4
while k le 14
  let tf = k*tc
  let tr = (k+0.5)*tc
  let a = 1e3
  let b = -1e3
  meas tran a when v(phase1)=$&vh fall=1 td=$&tf > /dev/null
  meas tran b when v(phase2)=$&vh rise=1 td=$&tf > /dev/null
  let g = (b-a)*1e9
  if g lt gap_min_ns
    let gap_min_ns = g
  end
  let a = 1e3
  let b = -1e3
  meas tran a when v(phase2)=$&vh fall=1 td=$&tr > /dev/null
  meas tran b when v(phase1)=$&vh rise=1 td=$&tr > /dev/null
  let g = (b-a)*1e9
  if g lt gap_min_ns
    let gap_min_ns = g
  end
  let a = 1e3
  let b = -1e3
  meas tran a when v(p1e)=$&vh fall=1 td=$&tf > /dev/null
  meas tran b when v(p1)=$&vh fall=1 td=$&tf > /dev/null
  let g = (b-a)*1e9
  if g lt early_lead_ns
    let early_lead_ns = g
  end
  if k ge first
    let c = -1e3
    meas tran c when v(stb)=$&vh rise=1 td=$&tf > /dev/null
    let g = (c-a)*1e9
    if g lt strobe_margin_ns
      let strobe_margin_ns = g
    end
    let b = -1e3
    meas tran b when v(p2e)=$&vh rise=1 td=$&tf > /dev/null
    let g = (b-c)*1e9
    if g lt strobe_margin_ns
      let strobe_margin_ns = g
    end
  end
  let a = 1e3
  let b = -1e3
  meas tran a when v(p2e)=$&vh fall=1 td=$&tr > /dev/null
  meas tran b when v(p2)=$&vh fall=1 td=$&tr > /dev/null
  let g = (b-a)*1e9
  if g lt early_lead_ns
    let early_lead_ns = g
  end
  if k ge first
    let a = 1e3
    let b = -1e3
    meas tran a when v(clk)=$&vh rise=1 td=$&tf > /dev/null
    meas tran b when v(stb)=$&vh fall=1 td=$&tf > /dev/null
    let g = (b-a)*1e9
    if g gt strobe_delay_ns
      let strobe_delay_ns = g
    end
    if g lt 0
      let strobe_delay_ns = 1e3
    end
  end
  let k = k+1
end
print gap_min_ns early_lead_ns strobe_margin_ns strobe_delay_ns

* gap between each pair of phase lines, both transitions, on levels with complements turned over
let full = 2*vh
let on_p1 = v(p1)
let on_p1e = v(p1e)
let on_p1b = full-v(p1b)
let on_p1eb = full-v(p1eb)
let on_p2 = v(p2)
let on_p2e = v(p2e)
let on_p2b = full-v(p2b)
let on_p2eb = full-v(p2eb)
foreach one p1 p1b p1e p1eb
  foreach two p2 p2b p2e p2eb
    let gap_{$one}_{$two}_ns = 1e3
  end
end
let k = 4
while k le 14
  let tf = k*tc
  let tr = (k+0.5)*tc
  foreach line p1 p1b p1e p1eb p2 p2b p2e p2eb
    set level = on_{$line}
    let t = 1e3
    meas tran t when $level=$&vh fall=1 td=$&tf > /dev/null
    let off_{$line}_fall = t
    let t = -1e3
    meas tran t when $level=$&vh rise=1 td=$&tf > /dev/null
    let on_{$line}_fall = t
    let t = 1e3
    meas tran t when $level=$&vh fall=1 td=$&tr > /dev/null
    let off_{$line}_rise = t
    let t = -1e3
    meas tran t when $level=$&vh rise=1 td=$&tr > /dev/null
    let on_{$line}_rise = t
  end
  foreach one p1 p1b p1e p1eb
    foreach two p2 p2b p2e p2eb
      set gap = gap_{$one}_{$two}_ns
      set one_on = on_{$one}_rise
      set one_off = off_{$one}_fall
      set two_on = on_{$two}_fall
      set two_off = off_{$two}_rise
      let g = ($two_on - $one_off)*1e9
      if g lt $gap
        let $gap = g
      end
      let g = ($one_on - $two_off)*1e9
      if g lt $gap
        let $gap = g
      end
    end
  end
  let k = k+1
end
foreach one p1 p1b p1e p1eb
  foreach two p2 p2b p2e p2eb
    print gap_{$one}_{$two}_ns
  end
end

* slowest 10 to 90% edges of each line from EN on
foreach line p1 p1b p1e p1eb p2 p2b p2e p2eb stb rst rstb dup dupb ddn ddnb dz dzb
  set rise = rise_{$line}_ns
  set fall = fall_{$line}_ns
  let $rise = 0
  let $fall = 0
  let k = 3
  while k le 16
    let tf = k*tc
    let t = -1
    meas tran t trig v($line) val=$&v10 rise=1 td=$&tf targ v($line) val=$&v90 rise=1 td=$&tf > /dev/null
    if t*1e9 gt $rise
      let $rise = t*1e9
    end
    let t = -1
    meas tran t trig v($line) val=$&v90 fall=1 td=$&tf targ v($line) val=$&v10 fall=1 td=$&tf > /dev/null
    if t*1e9 gt $fall
      let $fall = t*1e9
    end
    let k = k+1
  end
  print $rise $fall
end

* first strobe after EN, in clocks from the first CLK fall after EN
* one clock or more means a complete phase 2 and a complete phase 1 came before the first decision
let en_mid = v(en)
let stb_mid = v(stb)
let strobe_wait_clocks = 1e3
foreach case mid rise fall
  let te = 1e3
  let tf = 1e3
  let ts = -1e3
  set enable = en_{$case}
  set strobe = stb_{$case}
  meas tran te when $enable=$&vh rise=1 > /dev/null
  meas tran tf when v(clk)=$&vh fall=1 td=$&te > /dev/null
  meas tran ts when $strobe=$&vh rise=1 > /dev/null
  let w = (ts-tf)/tc
  if w lt strobe_wait_clocks
    let strobe_wait_clocks = w
  end
end
print strobe_wait_clocks

* wake count: rising edges with RST high after EN
let rst_clocks = 0
let k = 4
while k le 15
  let tr = (k-0.5)*tc
  meas tran r find v(rst) at=$&tr > /dev/null
  if r gt vh
    let rst_clocks = rst_clocks+1
  end
  let k = k+1
end
print rst_clocks

* decisions: sign at the strobe against Q at the next rising edge
* a decision counts as right only when Q is near a rail on the side of the input sign
* the delay is timed only where the down decision changes, the cleared latch counting as low
let decision_errors = 0
let decision_delay_ns = 0
let down_last = 0
let k = first
while k le 14
  let ts = k*tc+2n
  let tq = (k+0.5)*tc
  let up_p = 0
  let up_n = 0
  let down_p = 0
  let down_n = 0
  let up_q = vh
  let down_q = vh
  meas tran up_p find v(in_up_p) at=$&ts > /dev/null
  meas tran up_n find v(in_up_n) at=$&ts > /dev/null
  meas tran down_p find v(in_down_p) at=$&ts > /dev/null
  meas tran down_n find v(in_down_n) at=$&ts > /dev/null
  meas tran up_q find v(up) at=$&tq > /dev/null
  meas tran down_q find v(down) at=$&tq > /dev/null
  let right = ((up_q gt 1.6*vh) and (up_p gt up_n)) or ((up_q lt 0.4*vh) and (up_p lt up_n))
  if right eq 0
    let decision_errors = decision_errors+1
  end
  let right = ((down_q gt 1.6*vh) and (down_p gt down_n)) or ((down_q lt 0.4*vh) and (down_p lt down_n))
  if right eq 0
    let decision_errors = decision_errors+1
  end
  let down_sign = down_p gt down_n
  if down_sign ne down_last
    let tf = k*tc
    let a = 1e3
    let b = -1e3
    meas tran a when v(stb)=$&vh rise=1 td=$&tf > /dev/null
    meas tran b when v(down)=$&vh cross=1 td=$&tf > /dev/null
    let g = (b-a)*1e9
    if g gt decision_delay_ns
      let decision_delay_ns = g
    end
    if g lt 0
      let decision_delay_ns = 1e3
    end
  end
  let down_last = down_sign
  let k = k+1
end
print decision_errors decision_delay_ns

* dac overlap events, each gate counted on within a quarter supply of its on level
let on = v(overlap) gt vq
let n = length(on)
let rising = on[1,n-1] - on[0,n-2]
let overlap_dac = mean(rising gt 0.5)*(n-1)
print overlap_dac

* cleared state after EN falls
let te = 16.9*tc
let clear_errors = 0
meas tran c1 find v(up) at=$&te > /dev/null
meas tran c2 find v(down) at=$&te > /dev/null
meas tran c3 find v(phase1) at=$&te > /dev/null
meas tran c4 find v(phase2) at=$&te > /dev/null
meas tran c5 find v(stb) at=$&te > /dev/null
meas tran c6 find v(rst) at=$&te > /dev/null
if c1 gt vq
  let clear_errors = clear_errors+1
end
if c2 gt vq
  let clear_errors = clear_errors+1
end
if c3 gt vq
  let clear_errors = clear_errors+1
end
if c4 gt vq
  let clear_errors = clear_errors+1
end
if c5 gt vq
  let clear_errors = clear_errors+1
end
if c6 lt 3*vq
  let clear_errors = clear_errors+1
end
print clear_errors
.endc
.end
