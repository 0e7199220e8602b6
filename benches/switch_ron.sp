switch on-resistance of sc1, sc2 and adder

* Every switch of a kind is closed together with a twin of the same size, so a 1 mV step across
* the pair reads twice the on-resistance of one switch at the swept level.

vdd vdd 0 {vdd}
vsweep sweep 0 0.9

* phases, all closed except the dac levels
vp1 p1 0 {vdd}
vp1b p1b 0 0
vp2 p2 0 {vdd}
vp2b p2b 0 0
vdup dup 0 0
vdupb dupb 0 {vdd}
vddn ddn 0 0
vddnb ddnb 0 {vdd}

* sc1: input and zero switches in series, top-plate switches in series
vstep_inp1 drive_inp1 sweep 1m
rinp1 drive_inp1 inp1 50
vstep_inn1 drive_inn1 sweep 1m
rinn1 drive_inn1 inn1 50
rcm1 sweep cm1 50
rrefp1 sweep refp1 50
rrefn1 sweep refn1 50
vstep_cmi1 drive_cmi1 sweep 1m
rcmi1 drive_cmi1 cmi1 50
vsense_sump1 sense_sump1 sweep 0
rsump1 sense_sump1 sump1 50
vsense_sumn1 sense_sumn1 sweep 0
rsumn1 sense_sumn1 sumn1 50
routp1 sweep outp1 1k
routn1 sweep outn1 1k
xsc1 vdd 0 inp1 inn1 refp1 refn1 cm1 cmi1 sump1 sumn1 outp1 outn1 p1 p1b p1 p1b p2 p2b dup dupb ddn ddnb p1 p1b sc1

* sc2: track and common-mode switches in series, top-plate switches in series
vstep_x1p2 drive_x1p2 sweep 1m
rx1p2 drive_x1p2 x1p2 50
vstep_x1n2 drive_x1n2 sweep 1m
rx1n2 drive_x1n2 x1n2 50
rcm2 sweep cm2 50
vstep_cmi2 drive_cmi2 sweep 1m
rcmi2 drive_cmi2 cmi2 50
vsense_sump2 sense_sump2 sweep 0
rsump2 sense_sump2 sump2 50
vsense_sumn2 sense_sumn2 sweep 0
rsumn2 sense_sumn2 sumn2 50
routp2 sweep outp2 1k
routn2 sweep outn2 1k
xsc2 vdd 0 x1p2 x1n2 cm2 cmi2 sump2 sumn2 outp2 outn2 p1 p1b p1 p1b p2 p2b p2 p2b sc2

* adder: track and reset switches in series, threshold pair, output reset alone
vstep_inp3 drive_inp3 sweep 1m
rinp3 drive_inp3 inp3 50
vstep_inn3 drive_inn3 sweep 1m
rinn3 drive_inn3 inn3 50
vstep_x1p3 drive_x1p3 sweep 1m
rx1p3 drive_x1p3 x1p3 50
vstep_x1n3 drive_x1n3 sweep 1m
rx1n3 drive_x1n3 x1n3 50
vstep_x2p3 drive_x2p3 sweep 1m
rx2p3 drive_x2p3 x2p3 50
vstep_x2n3 drive_x2n3 sweep 1m
rx2n3 drive_x2n3 x2n3 50
vstep_refp3 drive_refp3 sweep 1m
rrefp3 drive_refp3 refp3 50
rrefn3 sweep refn3 50
rcm3 sweep cm3 50
vstep_outp3 drive_outp3 sweep 1m
routp3 drive_outp3 outp3 50
vstep_outn3 drive_outn3 sweep 1m
routn3 drive_outn3 outn3 50
xadder vdd 0 inp3 inn3 x1p3 x1n3 x2p3 x2n3 refp3 refn3 cm3 p1 p1b p2 p2b outp3 outn3 adder

.save v(sweep) v(inp1) v(inn1) v(cm1) v(cmi1) v(sump1) v(sumn1)
.save v(x1p2) v(x1n2) v(cm2) v(cmi2) v(sump2) v(sumn2)
.save v(inp3) v(inn3) v(x1p3) v(x1n3) v(x2p3) v(x2n3) v(refp3) v(refn3) v(cm3) v(outp3) v(outn3)
.save i(vstep_inp1) i(vstep_inn1) i(vsense_sump1) i(vsense_sumn1) i(vstep_x1p2) i(vstep_x1n2)
.save i(vsense_sump2) i(vsense_sumn2) i(vstep_inp3) i(vstep_inn3) i(vstep_x1p3) i(vstep_x1n3)
.save i(vstep_x2p3) i(vstep_x2n3) i(vstep_refp3) i(vstep_outp3) i(vstep_outn3)

.control
dc vsweep 0.3 1.35 0.01

* one switch from each pair
let cs1_p = (v(inp1) - v(cm1)) / abs(2 * i(vstep_inp1))
let cs1_n = (v(inn1) - v(cm1)) / abs(2 * i(vstep_inn1))
let cs1 = (cs1_p + cs1_n + abs(cs1_p - cs1_n)) / 2
let top1_p = (v(cmi1) - v(sump1)) / abs(2 * i(vsense_sump1))
let top1_n = (v(cmi1) - v(sumn1)) / abs(2 * i(vsense_sumn1))
let top1 = (top1_p + top1_n + abs(top1_p - top1_n)) / 2
let cs2_p = (v(x1p2) - v(cm2)) / abs(2 * i(vstep_x1p2))
let cs2_n = (v(x1n2) - v(cm2)) / abs(2 * i(vstep_x1n2))
let cs2 = (cs2_p + cs2_n + abs(cs2_p - cs2_n)) / 2
let top2_p = (v(cmi2) - v(sump2)) / abs(2 * i(vsense_sump2))
let top2_n = (v(cmi2) - v(sumn2)) / abs(2 * i(vsense_sumn2))
let top2 = (top2_p + top2_n + abs(top2_p - top2_n)) / 2

* the threshold pairs run in parallel, so their pair reads one switch
let add_up = (v(inp3) - v(cm3)) / abs(2 * i(vstep_inp3))
let add_un = (v(inn3) - v(cm3)) / abs(2 * i(vstep_inn3))
let add_u = (add_up + add_un + abs(add_up - add_un)) / 2
let add_x1p = (v(x1p3) - v(cm3)) / abs(2 * i(vstep_x1p3))
let add_x1n = (v(x1n3) - v(cm3)) / abs(2 * i(vstep_x1n3))
let add_x1 = (add_x1p + add_x1n + abs(add_x1p - add_x1n)) / 2
let add_x2p = (v(x2p3) - v(cm3)) / abs(2 * i(vstep_x2p3))
let add_x2n = (v(x2n3) - v(cm3)) / abs(2 * i(vstep_x2n3))
let add_x2 = (add_x2p + add_x2n + abs(add_x2p - add_x2n)) / 2
let add_threshold = (v(refp3) - v(refn3)) / abs(i(vstep_refp3))
let add_a = (add_u + add_x1 + abs(add_u - add_x1)) / 2
let add_b = (add_x2 + add_threshold + abs(add_x2 - add_threshold)) / 2
let adder = (add_a + add_b + abs(add_a - add_b)) / 2
let clear_p = (v(outp3) - v(cm3)) / abs(i(vstep_outp3))
let clear_n = (v(outn3) - v(cm3)) / abs(i(vstep_outn3))
let clear = (clear_p + clear_n + abs(clear_p - clear_n)) / 2

* worst case of each kind over its range
* The top-plate switches only ever see VCMI and the summing node, so they are held to 0.3 to 0.7 V.
let level = v(sweep)
let count = length(level)
let cs1_max = 0
let cs1_at = 0
let top1_max = 0
let top1_at = 0
let cs2_max = 0
let cs2_at = 0
let top2_max = 0
let top2_at = 0
let adder_max = 0
let adder_at = 0
let clear_max = 0
let clear_at = 0
let k = 0
while k < count
  if level[k] > 0.4499 & level[k] < 1.3501
    if cs1[k] > cs1_max
      let cs1_max = cs1[k]
      let cs1_at = level[k]
    end
    if cs2[k] > cs2_max
      let cs2_max = cs2[k]
      let cs2_at = level[k]
    end
    if adder[k] > adder_max
      let adder_max = adder[k]
      let adder_at = level[k]
    end
    if clear[k] > clear_max
      let clear_max = clear[k]
      let clear_at = level[k]
    end
  end
  if level[k] > 0.2999 & level[k] < 0.7001
    if top1[k] > top1_max
      let top1_max = top1[k]
      let top1_at = level[k]
    end
    if top2[k] > top2_max
      let top2_max = top2[k]
      let top2_at = level[k]
    end
  end
  let k = k + 1
end

echo "ron_cs1_max_ohm = $&cs1_max"
echo "ron_cs1_at_v = $&cs1_at"
echo "ron_cs1_top_max_ohm = $&top1_max"
echo "ron_cs1_top_at_v = $&top1_at"
echo "ron_cs2_max_ohm = $&cs2_max"
echo "ron_cs2_at_v = $&cs2_at"
echo "ron_cs2_top_max_ohm = $&top2_max"
echo "ron_cs2_top_at_v = $&top2_at"
echo "ron_adder_max_ohm = $&adder_max"
echo "ron_adder_at_v = $&adder_at"
echo "ron_adder_clear_max_ohm = $&clear_max"
echo "ron_adder_clear_at_v = $&clear_at"
.endc

.end
