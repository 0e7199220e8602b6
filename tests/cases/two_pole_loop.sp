two-pole differential loop with a known loop gain, for benches/double_injection.inc
* The amplifier's input is the gate node drivep/driven, 1 pF and 1 Mohm to ground; gm 1 mS into
* 100 kohm and 10 pF, then a buffered 1 kohm, 1 pF pole. The returned signal is inverted and
* reaches the summing-node side through 20 kohm, so the gate side loads it heavily and a voltage
* ratio alone misreads the margin. Loop gain: T = G Zg / (Za + Zg), with G the amplifier's gain,
* Zg the gate impedance and Za = 20 kohm.
vdd vdd 0 1.8
vdac dac 0 0
vbreakp drivep sn dc 0 ac 0
vbreakn driven sp dc 0 ac 0
iinjp 0 drivep dc 0 ac 0
iinjn 0 driven dc 0 ac 0
cgp drivep 0 1p
cgn driven 0 1p
rgp drivep 0 1meg
rgn driven 0 1meg
gp 0 o1p drivep 0 1m
gn 0 o1n driven 0 1m
r1p o1p 0 100k
r1n o1n 0 100k
c1p o1p 0 10p
c1n o1n 0 10p
e2p o2p 0 o1p 0 1
e2n o2n 0 o1n 0 1
r2p o2p x1p 1k
r2n o2n x1n 1k
c2p x1p 0 1p
c2n x1n 0 1p
erp rp 0 x1p 0 -1
ern rn 0 x1n 0 -1
rap rp sn 20k
ran rn sp 20k
.control
op
.include benches/double_injection.inc
.endc
.end
