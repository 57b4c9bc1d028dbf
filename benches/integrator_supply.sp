Integrator quiescent current, static in PH2
* The resistors give the summing nodes a DC path: 100 GOhm across each Cf and 10 GOhm to VCMI.
* The 10 TOhm and 1 TOhm of the design description leave ngspice without an operating point.
.param ibias=5u
* the column's reset level at the corner (levels.spice, leash.pixel.sizing)
.param vrst={col_rst}
.param refcm={vrst - col_swing/4}
* Starting guesses for the operating point, as in the probe bench: every net of the OTA and its
* ports at the typical corner's PH2 operating point, the nets near VDD following it. They take the
* operating point from about 900 iterations of gmin stepping to about 70.
.param guess_outp={vcmo} guess_outn={vcmo} guess_sump={vcmi + (vcmo - vcmi)/11}
+ guess_sumn={vcmi + (vcmo - vcmi)/11} guess_ib=0.74 guess_tail=0.46 guess_x1=0.87 guess_x2=0.87
+ guess_y1={vdd - 0.34} guess_y2={vdd - 0.34} guess_cmfb={vdd - 0.91} guess_ct1=0.47 guess_ct2=0.47
+ guess_cx={vdd - 0.92} guess_nb=0.75 guess_vbnc=1.77 guess_vbpc={vdd - 1.27}
+ guess_vbp={vdd - 1.07} guess_yb={vdd - 0.34} guess_nb6=0.91
.nodeset v(outp)={guess_outp} v(outn)={guess_outn} v(sump)={guess_sump} v(sumn)={guess_sumn}
+ v(ib)={guess_ib} v(xdut.xota.tail)={guess_tail} v(xdut.xota.x1)={guess_x1}
+ v(xdut.xota.x2)={guess_x2} v(xdut.xota.y1)={guess_y1} v(xdut.xota.y2)={guess_y2}
+ v(xdut.xota.cmfb)={guess_cmfb} v(xdut.xota.ct1)={guess_ct1} v(xdut.xota.ct2)={guess_ct2}
+ v(xdut.xota.cx)={guess_cx} v(xdut.xota.nb)={guess_nb} v(xdut.xota.vbnc)={guess_vbnc}
+ v(xdut.xota.vbpc)={guess_vbpc} v(xdut.xota.vbp)={guess_vbp} v(xdut.xota.yb)={guess_yb}
+ v(xdut.xota.nb6)={guess_nb6}

VDD vdd 0 {vdd}
VIB vref 0 {vdd}
IB vref ib {ibias}
VCMI cmi 0 {vcmi}
VCMO cmo 0 {vcmo}
VINP inp 0 {vrst}
VINN inn 0 {vrst}
VRP refp 0 {refcm + 0.5}
VRN refn 0 {refcm - 0.5}
VPH1 ph1 0 0
VPH1E ph1e 0 0
VPH2 ph2 0 {vdd}
VPH2E ph2e 0 {vdd}
VRST rst 0 0
VHI dhi 0 {vdd}
VLO dlo 0 0
XDUT vdd 0 inp inn refp refn cmi cmo ib ph1 ph1e ph2 ph2e rst
+ dhi dhi dhi dhi dhi dhi dhi dhi dlo dlo dlo dlo dlo dlo dlo dlo
+ outp outn outp outn sump sumn integrator
* DC path to the summing nodes, as the probe's
RFP outp sump 10Meg noisy=0
RFN outn sumn 10Meg noisy=0
RSP sump cmi 1Meg noisy=0
RSN sumn cmi 1Meg noisy=0
.option gmin=1e-15 rshunt=1e12 klu

.control
op
let iq_ua = (-i(vdd) - i(vib)) * 1e6
print iq_ua
.endc
.end
