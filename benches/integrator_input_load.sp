Load of the integrator's inputs on the column in PH1
* The integrator static in PH1 with RST low (PH1 and PH1E high, a balanced code), both inputs at
* the column's reset level. One volt of AC at 1 MHz on INP, then on INN, with the other input
* held; cin_p_pf and cin_n_pf are the capacitance that each input presents, the imaginary part of
* its source's current over 2 pi f.
.param ibias=5u ac_p=1 ac_n=0
.param refcm={col_rst - col_swing/4}
.csparam freq=1e6
* gmin under the DC path's conductance, and a 1 T shunt at every node (as the probe bench)
.option gmin=1e-15 rshunt=1e12 klu

VDD vdd 0 {vdd}
VIB vref 0 {vdd}
IB vref ib {ibias}
VCMI cmi 0 {vcmi}
VCMO cmo 0 {vcmo}
VINP inp 0 {col_rst} ac {ac_p}
VINN inn 0 {col_rst} ac {ac_n}
VRP refp 0 {refcm + 0.5}
VRN refn 0 {refcm - 0.5}
VPH1 ph1 0 {vdd}
VPH1E ph1e 0 {vdd}
VPH2 ph2 0 0
VPH2E ph2e 0 0
VRST rst 0 0
XDUT vdd 0 inp inn refp refn cmi cmo ib ph1 ph1e ph2 ph2e rst
+ vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 0
+ outp outn outp outn sump sumn integrator
* DC path to the summing nodes, 10:1, as in the probe bench
RFP outp sump 10Meg ac=10T noisy=0
RSP sump cmi 1Meg ac=1T noisy=0
RFN outn sumn 10Meg ac=10T noisy=0
RSN sumn cmi 1Meg ac=1T noisy=0

.control
let cin_p_pf = 0
let cin_n_pf = 0
foreach side 1 2
  if $side = 1
    alterparam ac_p = 1
    alterparam ac_n = 0
  else
    alterparam ac_p = 0
    alterparam ac_n = 1
  end
  reset
  ac lin 1 $&freq $&freq
  if $side = 1
    let const.cin_p_pf = -imag(i(vinp)) / (2 * pi * const.freq) * 1e12
  else
    let const.cin_n_pf = -imag(i(vinn)) / (2 * pi * const.freq) * 1e12
  end
end
setplot const
print cin_p_pf cin_n_pf
.endc
.end
