* Stand-ins for the closed-loop readout bench's own arithmetic: no devices.
* The column's sample is 2 V less 0.8 of the photodiode's drop under VDD, so a full-signal pixel
* on INN gives a lines' difference of 0.8 V.
.subckt pixel_column VDD VSS PD0 PD1 RSTB0 RSTB1 RS0 RS1 COL SMP SAMP IBIAS
ESMP smp 0 vol = '2 - 0.8 * (v(vdd) - v(pd0))'
RCOL col 0 1Meg
RIB ibias 0 1k
.ends pixel_column
* A discrete-time integrator: S follows (1 + gain_error) (INP - INN) + offset in PH1, X_HELD
* follows X in PH1, and in PH2 X settles to X_HELD + S less the DAC's value, (n - 8)/8 of
* REFP - REFN for n bits high; RST holds X at zero. OTAP and OTAN carry X about VCMO.
.subckt integrator VDD VSS INP INN REFP REFN VCMI VCMO IBIAS PH1 PH1E PH2 PH2E RST D0 D1 D2 D3 D4 D5
+ D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 OTAP OTAN OUTP OUTN SUMP SUMN
.param offset=0 gain_error=0
BS 0 s I = 1m * v(ph1) / v(vdd) * ((1 + gain_error) * (v(inp) - v(inn)) + offset - v(s))
CS s 0 1p
BHELD 0 held I = 1m * v(ph1) / v(vdd) * (v(x) - v(held))
CHELD held 0 1p
BDAC dac 0 V = ((v(d0) + v(d1) + v(d2) + v(d3) + v(d4) + v(d5) + v(d6) + v(d7) + v(d8) + v(d9) +
+ v(d10) + v(d11) + v(d12) + v(d13) + v(d14) + v(d15)) / v(vdd) - 8) / 8 * (v(refp) - v(refn))
BX 0 x I = 1m * v(ph2) / v(vdd) * (1 - v(rst) / v(vdd)) * (v(held) + v(s) - v(dac) - v(x)) - 1m * v(rst) / v(vdd) * v(x)
CX x 0 1p
RX x 0 1T
EP otap 0 vol = 'v(vcmo) + v(x) / 2'
EN otan 0 vol = 'v(vcmo) - v(x) / 2'
RSP sump vcmi 1k
RSN sumn vcmi 1k
RIB ibias 0 1k
.ends integrator
