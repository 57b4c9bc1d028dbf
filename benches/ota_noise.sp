OTA differential input-referred noise
* The gain bench's circuit with a noise analysis from the differential output to VAC,
* integrated from 20 Hz to fband; the report sets fband to clock_hz / (2 osr).
* The servo adds no noise in band: RS is noiseless (noisy=0), controlled and independent
* sources carry no noise in ngspice, and the servo's loop gain falls to one below 0.01 Hz.
.param ibias=5u
.param fband=156.25k
.csparam fband={fband}
VDD vdd 0 {vdd}
VIB vref 0 {vdd}
IB vref ib {ibias}
XDUT vdd 0 inp inn outp outn outp outn cmo ib ota
VCMO cmo 0 {vcmo}

* offset servo
GS 0 s value={1e-6*(0-v(outp,outn))}
CS s 0 1
RS s 0 1e9 noisy=0
VAC a 0 0 ac 1
EP inp cmi value={(v(s)+v(a))/2}
EN inn cmi value={-(v(s)+v(a))/2}
VCMI cmi 0 {vcmi}

.control
let low = 0
let high = 0
let last = 0
let edge = 20 * 10^(floor(50 * log10(fband / 20) + 1e-6) / 50)
noise v(outp,outn) vac dec 50 20 $&edge
setplot noise2
let const.low = inoise_total
setplot noise1
let const.last = frequency[length(frequency) - 1]
setplot const

* a decade sweep stops at its last whole step, so a second sweep covers the rest of the band
if last < fband * (1 - 1e-9)
  noise v(outp,outn) vac lin 2 $&last $&fband
  setplot noise4
  let const.high = inoise_total
  setplot const
end
let ota_noise_uvrms = sqrt(low^2 + high^2) * 1e6
print ota_noise_uvrms
.endc
.end
