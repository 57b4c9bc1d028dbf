* Stand-in integrator for the settling bench's own measurement: no devices, the differential
* output steps at tstep by -stepped for each LSB that D6 to D9 add to the balanced code (D8 and
* D9 rising lower it, D6 and D7 falling raise it) with an initial error of k steps and a time
* constant that depends on the step's sense and the sign of INcm - REFcm (tau_high and tau_low
* for the falling step above and below zero, rise_high and rise_low for the rising one).
.subckt integrator VDD VSS INP INN REFP REFN VCMI VCMO IBIAS PH1 PH1E PH2 PH2E RST D0 D1 D2 D3 D4 D5
+ D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 OTAP OTAN OUTP OUTN SUMP SUMN
.param k=1.7 tau_high=4.85n tau_low=5n rise_high=4.8n rise_low=4.9n stepped=0.125
BLSB lsb 0 v = (v(d6) + v(d7) + v(d8) + v(d9)) / v(vdd) - 2
BD d 0 v = time < {tstep} ? 0 : -{stepped} * v(lsb) * (1 - {k} * exp(-(time - {tstep}) /
+ (v(lsb) > 0 ? (v(inp) - (v(refp) + v(refn)) / 2 > 0 ? {tau_high} : {tau_low})
+ : (v(inp) - (v(refp) + v(refn)) / 2 > 0 ? {rise_high} : {rise_low}))))
BP otap 0 v = v(vcmo) + v(d) / 2
BN otan 0 v = v(vcmo) - v(d) / 2
RS sump vcmi 1k
RT sumn vcmi 1k
.ends integrator
