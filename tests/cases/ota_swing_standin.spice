* Stand-in OTA for the tests of the swing bench's common-mode figures: its differential output is
* 1 V tanh(3162 vd / 1 V), whose incremental gain, 70 dB at zero, falls to 60 dB at 0.827 V, and
* its outputs' common mode sits at VCMO plus K times the square of the differential output. The
* resistors give the bench the OTA's nets that it seeds with guesses and reads (CMFB), and IBIAS
* a load.
.subckt ota VDD VSS INP INN OUTP OUTN SENP SENN VCMO IBIAS
.param k=-0.1183
BD D 0 V = tanh(3162.28 * (v(INP) - v(INN)))
BOP OUTP 0 V = v(VCMO) + k * v(D) * v(D) + 0.5 * v(D)
BON OUTN 0 V = v(VCMO) + k * v(D) * v(D) - 0.5 * v(D)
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
