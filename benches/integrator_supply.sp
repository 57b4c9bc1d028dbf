Integrator quiescent current, static in PH2
* The resistors give the summing nodes a DC path: 100 GOhm across each Cf and 10 GOhm to VCMI.
* The 10 TOhm and 1 TOhm of the design description leave ngspice without an operating point.
.param vcmi=1.1 vcmo=1.6 ibias=5u
* column reset level per corner: an estimate of the sizing (NMOS follower, pixel reset to VDD),
* picked by the corner's supply, until the pixel column exists
.param vrst={vdd < 3.15 ? 1.873 : (vdd < 3.45 ? 2.173 : 2.482)}
.param refcm={vrst - 0.25}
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
RFP outp sump 100G noisy=0
RFN outn sumn 100G noisy=0
RSP sump cmi 10G noisy=0
RSN sumn cmi 10G noisy=0
.option gmin=1e-15

.control
op
let iq_ua = (-i(vdd) - i(vib)) * 1e6
print iq_ua
.endc
.end
