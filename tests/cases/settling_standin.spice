* Stand-in integrator for the settling bench's own measurement: no devices, the differential
* output steps by -0.25 V at tstep with an initial error of k steps and a time constant that
* depends on the sign of INcm - REFcm (tau_high above zero, tau_low below).
.subckt integrator VDD VSS INP INN REFP REFN VCMI VCMO IBIAS PH1 PH1E PH2 PH2E RST D0 D1 D2 D3 D4 D5
+ D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 OTAP OTAN OUTP OUTN SUMP SUMN
.param k=1.7 tau_high=4.85n tau_low=5n stepped=0.25
BD d 0 v = time < {tstep} ? 0 : -{stepped} * (1 - {k} * exp(-(time - {tstep}) /
+ (v(inp) - (v(refp) + v(refn)) / 2 > 0 ? {tau_high} : {tau_low})))
BP otap 0 v = v(vcmo) + v(d) / 2
BN otan 0 v = v(vcmo) - v(d) / 2
RS sump vcmi 1k
RT sumn vcmi 1k
.ends integrator
