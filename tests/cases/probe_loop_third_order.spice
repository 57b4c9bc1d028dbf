* Stand-in integrator for the probe bench's tests, with probe_loop_parts.spice:
* T = K/(1 + s/p)^3 with p = 2 pi 1 MHz and K = 8.4: the phase reaches -180 deg where the gain is
* K/8, so it crosses unity just past -180 deg (-1.6 deg of margin); the tests set K = 7.6 for the
* case just inside (+1.7 deg)
.subckt integrator VDD VSS INP INN REFP REFN VCMI VCMO IBIAS PH1 PH1E PH2 PH2E RST D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 OTAP OTAN OUTP OUTN SUMP SUMN
XOTA IBIAS VSS guesses
* side P
XAP OUTP A1P pole f=1e6
XBP A1P A2P pole f=1e6
XCP A2P A3P pole f=1e6
EGP GP 0 A3P 0 -8.4
RDP GP OTAP 1
RLP OUTP 0 1Meg
* side N
XAN OUTN A1N pole f=1e6
XBN A1N A2N pole f=1e6
XCN A2N A3N pole f=1e6
EGN GN 0 A3N 0 -8.4
RDN GN OTAN 1
RLN OUTN 0 1Meg
.ends integrator
