OTA open-loop DC gain
* The servo integrates the differential output error into the input, so the DC operating
* point holds the outputs together whatever the offset, and opens far below 1 Hz. The gain is
* taken at both ends of the summing nodes' common mode, the sizing's VCMI plus and minus a
* quarter of the 1 V signal swing, and the lower one is the figure.
.param ibias=5u offset=0
VDD vdd 0 {vdd}
VIB vref 0 {vdd}
IB vref ib {ibias}
XDUT vdd 0 inp inn outp outn outp outn cmo ib ota
VCMO cmo 0 {vcmo}

* offset servo
GS 0 s value={1e-6*(0-v(outp,outn))}
CS s 0 1
RS s 0 1e9
VAC a 0 0 ac 1
EP inp cmi value={(v(s)+v(a))/2}
EN inn cmi value={-(v(s)+v(a))/2}
VCMI cmi 0 {vcmi + offset}

.control
let dc_gain_low_db = 0
let dc_gain_high_db = 0
alterparam offset = -0.25
reset
ac lin 1 1 1
let const.dc_gain_low_db = vdb(outp,outn)
alterparam offset = 0.25
reset
ac lin 1 1 1
let const.dc_gain_high_db = vdb(outp,outn)
setplot const
let dc_gain_db = dc_gain_low_db
if dc_gain_high_db < dc_gain_low_db
  let dc_gain_db = dc_gain_high_db
end
print dc_gain_low_db dc_gain_high_db dc_gain_db
.endc
.end
