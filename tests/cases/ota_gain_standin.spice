* Stand-in OTA for the tests of the input-range and swing benches: its differential gain, in dB,
* is a piecewise-linear table of the inputs' common mode, 60.05 dB from 0.5 V to 1.4 V and 59.95 dB
* at 0.4 V and 1.5 V, and holds at any output swing; the outputs sit at VCMO plus and minus half
* the gain times the input difference. The resistors give the benches the OTA's nets that they
* seed with guesses, and IBIAS a load.
.subckt ota VDD VSS INP INN OUTP OUTN SENP SENN VCMO IBIAS
BG G 0 V = pwl((v(INP) + v(INN)) / 2, -1, 40, 0.35, 40, 0.4, 59.95, 0.5, 60.05, 1.4, 60.05, 1.5, 59.95, 1.55, 40, 4, 40)
BOP OUTP 0 V = v(VCMO) + 0.5 * (v(INP) - v(INN)) * pow(10, v(G) / 20)
BON OUTN 0 V = v(VCMO) - 0.5 * (v(INP) - v(INN)) * pow(10, v(G) / 20)
RB IBIAS VSS 100k
R1 tail 0 1k
R2 x1 0 1k
R3 x2 0 1k
R4 y1 0 1k
R5 y2 0 1k
R6 cmfb 0 1k
R7 ct1 0 1k
R8 ct2 0 1k
R9 cx 0 1k
R10 nb 0 1k
R11 vbnc 0 1k
R12 vbpc 0 1k
R13 vbp 0 1k
R14 yb 0 1k
R15 nb6 0 1k
.ends ota
