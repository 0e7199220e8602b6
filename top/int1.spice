.subckt int1 VDD VSS VINP VINN VREFP VREFN VCM VCMI VBCM OUTP OUTN RST RSTB P1 P1B P1E P1EB P2 P2B P2E P2EB
+ DUP DUPB DDN DDNB DZ DZB IB

xsc VDD VSS VINP VINN VREFP VREFN VCM VCMI sp sn OUTP OUTN P1 P1B P1E P1EB P2E P2EB DUP DUPB DDN DDNB DZ DZB sc1

* the p path feeds back from outp, so its summing node is the inverting input
xota VDD VSS sn sp OUTP OUTN VCM VCMI VBCM RST RSTB P1 P1B P2 P2B IB ota1

.ends int1
