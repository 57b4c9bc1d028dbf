* Stand-in integrator for the probe bench's tests, with probe_loop_parts.spice:
* T = K/(1 + s/p)^3 with p = 2 pi 1 MHz, whose K the clock and reset levels set, so that each
* static state has a margin of its own: K = 2 in PH2, 4 in PH1 hold (with or without the load,
* which 1 ohm drives), 6 in reset. The product's linearisation takes the gain from the levels
* and no signal from them.
.subckt integrator VDD VSS INP INN REFP REFN VCMI VCMO IBIAS PH1 PH1E PH2 PH2E RST D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 OTAP OTAN OUTP OUTN SUMP SUMN
XOTA IBIAS VSS guesses
* side P
XAP OUTP A1P pole f=1e6
XBP A1P A2P pole f=1e6
XCP A2P A3P pole f=1e6
BGP GP 0 V = -v(A3P) * (2 * v(PH2) + 4 * v(PH1) + 2 * v(RST)) / v(VDD)
RDP GP OTAP 1
RLP OUTP 0 1Meg
* side N
XAN OUTN A1N pole f=1e6
XBN A1N A2N pole f=1e6
XCN A2N A3N pole f=1e6
BGN GN 0 V = -v(A3N) * (2 * v(PH2) + 4 * v(PH1) + 2 * v(RST)) / v(VDD)
RDN GN OTAN 1
RLN OUTN 0 1Meg
.ends integrator
