* Stand-in integrator for the probe bench's tests, with probe_loop_parts.spice:
* T = 1e7 L(s)^2/((1 + s/p1)^3 (1 + s/p2)) with L(s) = (1 + s/z)/(1 + s/pl), p1 = 2 pi 1 kHz,
* z = 2 pi 100 kHz, pl = 2 pi 100 MHz and p2 = 2 pi 50 MHz. Its phase reaches -242.1 deg near
* 10 kHz, where the gain is far above 1, and comes back to -103.5 deg at the one crossing
* (1.01 MHz), so the crossing alone would read 76.5 deg
.subckt integrator VDD VSS INP INN REFP REFN VCMI VCMO IBIAS PH1 PH1E PH2 PH2E RST D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 OTAP OTAN OUTP OUTN SUMP SUMN
XOTA IBIAS VSS guesses
* side P
XAP OUTP A1P pole f=1e3
XBP A1P A2P pole f=1e3
XCP A2P A3P pole f=1e3
XDP A3P A4P pole f=50e6
XEP A4P A5P lead z=100e3 pl=100e6
XFP A5P A6P lead z=100e3 pl=100e6
EGP GP 0 A6P 0 -1e7
RDP GP OTAP 1
RLP OUTP 0 1Meg
* side N
XAN OUTN A1N pole f=1e3
XBN A1N A2N pole f=1e3
XCN A2N A3N pole f=1e3
XDN A3N A4N pole f=50e6
XEN A4N A5N lead z=100e3 pl=100e6
XFN A5N A6N lead z=100e3 pl=100e6
EGN GN 0 A6N 0 -1e7
RDN GN OTAN 1
RLN OUTN 0 1Meg
.ends integrator
