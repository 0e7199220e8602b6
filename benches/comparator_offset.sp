comparator input offset from a slow differential ramp
.param tclk = 195.3125n
.param span = 0.12
.param nclk = 600
.param tstop = {(nclk + 1)*tclk}
.csparam tclk = {tclk}
.csparam span = {span}
.csparam tstop = {tstop}
.csparam vhalf = {vdd/2}

* supply and enable
vsup vdd 0 {vdd}
ven en 0 {vdd}

* strobe as clkgen gives it, high in phase 2
vstb stb_s 0 pulse(0 {vdd} {tclk/2} 1n 1n {tclk/2 - 1n} {tclk})
rstb stb_s stb 50

* ramp from -span/2 to +span/2 differential around 0.9 V
* The adder output is a capacitive node, so each input is a capacitor fed through 10 kOhm to let kickback decay.
vinp inp_s 0 pwl(0 {0.9 - span/4} {tstop} {0.9 + span/4})
vinn inn_s 0 pwl(0 {0.9 + span/4} {tstop} {0.9 - span/4})
rinp inp_s inp 10k
rinn inn_s inn 10k
cinp inp 0 1p
cinn inn 0 1p

xcmp vdd 0 en inp inn stb q comparator
xload q 0 0 vdd vdd qb sky130_fd_sc_hd__inv_2

.save v(q) v(inp) v(inn)
* At the default charge tolerance the latch can settle either way for inputs under about 15 mV,
* because ngspice steps over the start of regeneration. A charge tolerance of 1e-16 C resolves it.
.option method=gear chgtol=1e-16
.tran {tclk/100} {tstop} 0 {tclk/50}

* offset is the differential input at the first high decision
.control
run
meas tran tfirst when v(q)=$&vhalf rise=1
let offset_mv = 1e3*(span*tfirst/tstop - span/2)
echo "offset_mv = $&offset_mv"
.endc
.end
