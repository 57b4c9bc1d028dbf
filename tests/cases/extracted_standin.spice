* Stand-in of Magic's extracted netlist, written for the reduction's tests: nets in pieces
* NET__PIECE joined by resistors on both sides of the 100 Ohm limit, a bulk tied to VSS through a
* well's 0.5 MOhm, a capacitor within one net and two between nets, and two devices.
.subckt cell IN OUT VDD VSS
R1 IN IN__a_1_1t0 0.5
R2 IN__a_1_1t0 IN__a_1_1t1 99.9
R3 mid mid__a_2_2t0 100.1
R4 VSS VSS__label1xt3 5e5
R5 VDD__label2xt0 VDD 250
C1 IN__a_1_1t0 IN__a_1_1t1 1e-16
C2 IN__a_1_1t1 mid__a_2_2t0 2e-16
C3 OUT VSS__label1xt3 3e-16
X1 mid IN__a_1_1t1 VSS VSS__label1xt3 sg13_hv_nmos w=1u l=0.45u
X2 mid__a_2_2t0 mid OUT VDD__label2xt0 sg13_hv_pmos ad=0.34p w=1u l=0.45u
.ends cell
