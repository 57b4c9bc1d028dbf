* Stand-in of an extracted OTA in the form that Magic gives: devices renamed,
* the pair, cascodes and tail split into fingers, some fingers with drain and source the other
* way round, nets in pieces NET__PIECE joined by resistors, and a dummy finger on VSS.
.subckt ota VDD VSS INP INN OUTP OUTN SENP SENN VCMO IBIAS
X0 x1__a_10_20t0 INP__label3xt0 tail__a_5_5t1 VSS__label0xt3 sg13_hv_nmos ad=4.15p pd=25.1u
+ as=4.15p ps=25.1u w=12.21u l=0.6u pre_layout=0
X1 VSS__label0xt9 VSS__label0xt10 VSS__label0xt11 VSS__label0xt12 sg13_hv_nmos w=12.21u l=0.6u pre_layout=0
X2 x2 INN__label4xt0 tail__a_5_5t3 VSS__label0xt3 sg13_hv_nmos w=12.21u l=0.6u pre_layout=0
X3 VBPC__a_7_7t0 IBIAS__label1xt2 VSS__label0xt6 VSS__label0xt6 sg13_hv_nmos w=2u l=2u pre_layout=0
X4 OUTN__label5xt0 vbnc__a_1_1t0 x1__a_10_20t1 VSS__label0xt5 sg13_hv_nmos w=4.805u l=0.6u pre_layout=0
X5 OUTP__label6xt0 vbnc__a_1_1t1 x2__a_12_20t0 VSS__label0xt5 sg13_hv_nmos w=9.61u l=0.6u pre_layout=0
X6 OUTN__label5xt2 vbpc__a_7_7t1 y1 VDD__label2xt0 sg13_hv_pmos w=5u l=0.6u pre_layout=0
X7 tail__a_5_5t2 INP__label3xt1 x1 VSS__label0xt4 sg13_hv_nmos w=12.21u l=0.6u pre_layout=0
X8 OUTP__label6xt1 vbpc y2__a_9_9t0 VDD__label2xt0 sg13_hv_pmos w=10u l=0.6u pre_layout=0
X9 y1__a_3_3t1 cmfb__a_788_15208t3 VDD__label2xt1 VDD__label2xt0 sg13_hv_pmos w=10u l=2u pre_layout=0
X10 y2 cmfb VDD__label2xt2 VDD__label2xt0 sg13_hv_pmos w=10u l=2u pre_layout=0
X11 tail INN__label4xt1 x2__a_12_20t1 VSS__label0xt7 sg13_hv_nmos w=12.21u l=0.6u pre_layout=0
X12 x1__a_10_20t2 vbnc OUTN__label5xt1 VSS__label0xt8 sg13_hv_nmos w=4.805u l=0.6u pre_layout=0
X13 y1__a_3_3t0 vbpc__a_7_7t2 OUTN__label5xt3 VDD__label2xt0 sg13_hv_pmos w=5u l=0.6u pre_layout=0
X14 tail__a_5_5t4 IBIAS__label1xt7 VSS__label0xt30 VSS__label0xt27 sg13_hv_nmos w=2u l=2u pre_layout=0
X15 VSS__label0xt31 IBIAS__label1xt6 tail__a_5_5t5 VSS__label0xt27 sg13_hv_nmos w=2u l=2u pre_layout=0
X16 tail IBIAS VSS VSS sg13_hv_nmos w=16u l=2u pre_layout=0
X17 ct1__a_432_662t1 IBIAS__label1xt4 VSS__label0xt36 VSS__label0xt35 sg13_hv_nmos w=2u l=2u pre_layout=0
X18 cx__a_684_17020t0 SENP__label7xt0 ct1__a_432_662t0 VSS__label0xt7 sg13_hv_nmos w=4u l=1u pre_layout=0
X19 cmfb__a_788_15208t4 VCMO__label8xt1 ct1 VSS__label0xt49 sg13_hv_nmos w=4u l=1u pre_layout=0
X20 VBPC__a_7_7t3 vbpc VDD__label2xt13 VDD__label2xt0 sg13_hv_pmos w=2u l=6u pre_layout=0
Rw0 INP INP__label3xt0 12.5
Rw1 INP__label3xt0 INP__label3xt1 30.2
Rw2 tail tail__a_5_5t1 4.1
Rw3 tail__a_5_5t1 tail__a_5_5t2 3.3
C0 tail__a_5_5t1 VSS 1.2f
C1 x1 VSS__label0xt3 0.8f
.ends ota
