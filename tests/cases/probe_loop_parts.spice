* Sections of the stand-in loops for the probe bench's tests (probe_loop_*.spice), built from
* bench elements. Each side of a stand-in senses OUTP, runs it through buffered sections and
* drives OTAP inverted through 1 ohm; 1 Meg on OUTP keeps the loading under 1e-6.

* 1/(1 + s/(2 pi f))
.subckt pole in out f=1
E1 b 0 in 0 1
R1 b out 1k
C1 out 0 {1/(6.283185307179586*f*1k)}
.ends

* (s^2 + 2 za w s + w^2)/(s^2 + 2 zb w s + w^2) with w = 2 pi f, as 1 + k BP with BP the series
* RLC's resistor voltage 2 zb w s/(s^2 + 2 zb w s + w^2) and k = (za - zb)/zb
.subckt biquad in out f=1 za=1 zb=1
E1 b 0 in 0 1
L1 b m 1u
C1 m r {1/((6.283185307179586*f)^2*1u)}
R1 r 0 {2*zb*6.283185307179586*f*1u}
B1 out 0 v=v(in) + {(za - zb)/zb}*v(r)
.ends

* (1 + s/(2 pi z))/(1 + s/(2 pi pl)) from a divider whose upper resistor carries a capacitor
.subckt lead in out z=1 pl=1
E1 b 0 in 0 {pl/z}
R1 b out 1k
C1 b out {1/(6.283185307179586*z*1k)}
R2 out 0 {1k/(pl/z - 1)}
.ends

* the OTA's nets that the probe bench seeds with starting guesses, and a load for IBIAS
.subckt guesses ibias vss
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
RB ibias vss 100k
.ends
