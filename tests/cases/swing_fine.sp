OTA linear output swing, fine sweep
* Second measurement of the swing bench's figure: the gain at 1 Hz at every 10 mV of
* differential output, with the swing bench's circuit.
.param vcmi=1.1 vcmo=1.6 ibias=5u
VDD vdd 0 {vdd}
VIB vref 0 {vdd}
IB vref ib {ibias}
XDUT vdd 0 inp inn outp outn outp outn cmo ib ota
VCMO cmo 0 {vcmo}
VT tgt 0 0
GS 0 s value={1e-6*(v(tgt)-v(outp,outn))}
CS s 0 1
RS s 0 1e9
VAC a 0 0 ac 1
EP inp cmi value={(v(s)+v(a))/2}
EN inn cmi value={-(v(s)+v(a))/2}
VCMI cmi 0 {vcmi}

.control
let points = 321
let targets = vector(points) * 0.01 - 1.6
let i = 0
while i < points
  let target = targets[i]
  alter vt dc = target
  ac lin 1 1 1
  let gain = vdb(outp,outn)
  echo "sweep $&const.target $&gain"
  destroy
  setplot const
  let i = i + 1
end
.endc
.end
