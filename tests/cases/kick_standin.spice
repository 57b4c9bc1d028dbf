* Stand-in integrator for the kick bench's own measurement: no devices, a parallel L, C and
* conductance from each output to VCMO, a second-order resonance of damping zeta whose free
* ringing has the period given; a negative zeta grows.
.subckt integrator VDD VSS INP INN REFP REFN VCMI VCMO IBIAS PH1 PH1E PH2 PH2E RST D0 D1 D2 D3 D4 D5
+ D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 OTAP OTAN OUTP OUTN SUMP SUMN
.param zeta=0.05 period=17n capacitance=100f
.param natural={6.283185307179586 / (period * sqrt(1 - zeta * zeta))}
.param inductance={1 / (natural * natural * capacitance)}
.param conductance={2 * zeta * natural * capacitance}
CP outp vcmo {capacitance}
LP outp vcmo {inductance}
GP outp vcmo outp vcmo {conductance}
CN outn vcmo {capacitance}
LN outn vcmo {inductance}
GN outn vcmo outn vcmo {conductance}
.ends integrator
