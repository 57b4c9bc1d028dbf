OTA quiescent current
.param ibias=5u
VDD vdd 0 {vdd}
VIB vref 0 {vdd}
IB vref ib {ibias}
XDUT vdd 0 inp inn outp outn outp outn cmo ib ota
VCMO cmo 0 {vcmo}

* offset servo, so that a mismatch sample keeps its outputs in range
GS 0 s value={1e-6*(0-v(outp,outn))}
CS s 0 1
RS s 0 1e9
EP inp cmi value={v(s)/2}
EN inn cmi value={-v(s)/2}
VCMI cmi 0 {vcmi}

.control
op
let iq_ua = (-i(vdd) - i(vib)) * 1e6
print iq_ua
.endc
.end
