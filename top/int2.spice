.subckt int2 VDD VSS X1P X1N VCM VCMI VBCM OUTP OUTN RST RSTB P1 P1B P1E P1EB P2 P2B P2E P2EB IB

xsc VDD VSS X1P X1N VCM VCMI sp sn OUTP OUTN P1 P1B P1E P1EB P2 P2B P2E P2EB sc2

* the p path feeds back from outp, so its summing node is the inverting input
xota VDD VSS sn sp OUTP OUTN VCM VCMI VBCM RST RSTB P1 P1B P2 P2B IB ota2

* wire loads
csp sp VSS 10f
csn sn VSS 10f
cop OUTP VSS 30f
con OUTN VSS 30f
.ends int2
