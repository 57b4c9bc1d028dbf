OTA input common-mode range
* Open-loop gain at 1 Hz, with the offset servo of the gain bench, as the input common mode
* steps from 0 to 2.5 V; the range is the run of steps around the nominal 1.1 V where the gain
* stays at or above 60 dB.
.param vcmo=1.6 ibias=5u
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
VCMI cmi 0 1.1

.control
let points = 26
let step = 0.1
let levels = vector(points) * step
let gains = levels * 0
let i = 0
while i < points
  alter vcmi dc = const.levels[const.i]
  ac lin 1 1 1
  let const.gains[const.i] = vdb(outp,outn)
  destroy
  setplot const
  let i = i + 1
end

let limit = 60
let nominal = 11
let lo = nominal
while lo > 0
  if gains[lo - 1] < limit
    break
  end
  let lo = lo - 1
end
let hi = nominal
while hi < points - 1
  if gains[hi + 1] < limit
    break
  end
  let hi = hi + 1
end
let icmr_low_v = levels[lo]
let icmr_high_v = levels[hi]
if gains[nominal] < limit
  let icmr_low_v = 0
  let icmr_high_v = 0
end
print icmr_low_v icmr_high_v
.endc
.end
