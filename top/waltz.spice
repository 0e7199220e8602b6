.subckt waltz VDD VSS VINP VINN VREFP VREFN VCM CLK EN ECO UP DN

xbias VDD VSS EN ECO ib1 ib2 vcmi vbcm bias
xclock VDD VSS CLK EN ready p1 p1b p1e p1eb p2 p2b p2e p2eb stb clkgen
xwake VDD VSS CLK EN rst rstb ready wake

* loop filter
xint1 VDD VSS VINP VINN VREFP VREFN VCM vcmi vbcm x1p x1n rst rstb p1 p1b p1e p1eb p2 p2b p2e p2eb
+ dup dupb ddn ddnb dz dzb ib1 int1
xint2 VDD VSS x1p x1n VCM vcmi vbcm x2p x2n rst rstb p1 p1b p1e p1eb p2 p2b p2e p2eb ib2 int2

* tri-level quantizer: the lower adder has its references swapped
xaddh VDD VSS VINP VINN x1p x1n x2p x2n VREFP VREFN VCM p1 p1b p2 p2b sumhp sumhn adder
xaddl VDD VSS VINP VINN x1p x1n x2p x2n VREFN VREFP VCM p1 p1b p2 p2b sumlp sumln adder
xcmph VDD VSS EN sumhp sumhn stb UP comparator
xcmpl VDD VSS EN sumln sumlp stb DN comparator
xdac VDD VSS UP DN p2 p2b dup dupb ddn ddnb dz dzb dacdrv

* wire loads
cp1 p1 VSS 60f
cp1b p1b VSS 60f
cp1e p1e VSS 60f
cp1eb p1eb VSS 60f
cp2 p2 VSS 60f
cp2b p2b VSS 60f
cp2e p2e VSS 60f
cp2eb p2eb VSS 60f
cstb stb VSS 20f
crst rst VSS 40f
crstb rstb VSS 40f
cdup dup VSS 40f
cdupb dupb VSS 40f
cddn ddn VSS 40f
cddnb ddnb VSS 40f
cdz dz VSS 40f
cdzb dzb VSS 40f
cx1p x1p VSS 40f
cx1n x1n VSS 40f
cx2p x2p VSS 30f
cx2n x2n VSS 30f
cup UP VSS 30f
cdn DN VSS 30f
cvcmi vcmi VSS 50f
cib1 ib1 VSS 30f
cib2 ib2 VSS 30f
.ends waltz
