* Stand-in integrator for the probe bench's tests, with probe_loop_parts.spice:
* T = 1e4/((1 + s/p1)(1 + s/p2)) with p1 = 2 pi 10 kHz and p2 = 2 pi 30 MHz, times a notch
* at 1 MHz (zeros at damping 0.05, poles at 0.5) that leaves the gain at 10 there; one crossing,
* at 50.8 MHz with 31.6 deg of margin
.subckt integrator VDD VSS INP INN REFP REFN VCMI VCMO IBIAS PH1 PH1E PH2 PH2E RST D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 OTAP OTAN OUTP OUTN SUMP SUMN
XOTA IBIAS VSS guesses
* side P
XAP OUTP A1P pole f=10e3
XBP A1P A2P pole f=30e6
XCP A2P A3P biquad f=1e6 za=0.05 zb=0.5
EGP GP 0 A3P 0 -1e4
RDP GP OTAP 1
RLP OUTP 0 1Meg
* side N
XAN OUTN A1N pole f=10e3
XBN A1N A2N pole f=30e6
XCN A2N A3N biquad f=1e6 za=0.05 zb=0.5
EGN GN 0 A3N 0 -1e4
RDN GN OTAN 1
RLN OUTN 0 1Meg
.ends integrator
