* Stand-in integrator for the probe bench's tests, with probe_loop_parts.spice:
* the two-pole loop of probe_loop_notch.spice with its driver left off OTAP, so that the
* voltage run finds OUTP at 0 V and the loop gain cannot be formed
.subckt integrator VDD VSS INP INN REFP REFN VCMI VCMO IBIAS PH1 PH1E PH2 PH2E RST D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 OTAP OTAN OUTP OUTN SUMP SUMN
XOTA IBIAS VSS guesses
* side P
XAP OUTP A1P pole f=10e3
XBP A1P A2P pole f=30e6
EGP GP 0 A2P 0 -1e4
RDP GP 0 1
RLP OUTP 0 1Meg
* side N
XAN OUTN A1N pole f=10e3
XBN A1N A2N pole f=30e6
EGN GN 0 A2N 0 -1e4
RDN GN 0 1
RLN OUTN 0 1Meg
.ends integrator
