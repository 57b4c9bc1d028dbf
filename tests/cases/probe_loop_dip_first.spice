* Stand-in integrator for the probe bench's tests, with probe_loop_parts.spice:
* T = 1000/((1 + s/p1)(1 + s/p2)) with p1 = 2 pi 1 kHz and p2 = 2 pi 50 MHz, times a notch at
* 300 kHz (zeros at damping 0.05, poles at 0.5) deep enough to take the gain under 1. The gain
* falls through 1 at 264 kHz, where the margin is least (35.7 deg), rises through it at 361 kHz
* and falls again at 943 kHz (106.4 deg)
.subckt integrator VDD VSS INP INN REFP REFN VCMI VCMO IBIAS PH1 PH1E PH2 PH2E RST D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 OTAP OTAN OUTP OUTN SUMP SUMN
XOTA IBIAS VSS guesses
* side P
XAP OUTP A1P pole f=1e3
XBP A1P A2P pole f=50e6
XCP A2P A3P biquad f=300e3 za=0.05 zb=0.5
EGP GP 0 A3P 0 -1000
RDP GP OTAP 1
RLP OUTP 0 1Meg
* side N
XAN OUTN A1N pole f=1e3
XBN A1N A2N pole f=50e6
XCN A2N A3N biquad f=300e3 za=0.05 zb=0.5
EGN GN 0 A3N 0 -1000
RDN GN OTAN 1
RLN OUTN 0 1Meg
.ends integrator
