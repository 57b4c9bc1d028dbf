OTA linear output swing
* The servo of the gain bench holds the differential output at each target; the open-loop
* gain is read at 1 Hz at every step, and the span around zero where it stays at or above
* 60 dB is the linear swing.
.param vcmi=1.1 vcmo=1.6 ibias=5u
VDD vdd 0 {vdd}
VIB vref 0 {vdd}
IB vref ib {ibias}
XDUT vdd 0 inp inn outp outn outp outn cmo ib ota
VCMO cmo 0 {vcmo}

* offset servo to the target VT
VT tgt 0 0
GS 0 s value={1e-6*(v(tgt)-v(outp,outn))}
CS s 0 1
RS s 0 1e9
VAC a 0 0 ac 1
EP inp cmi value={(v(s)+v(a))/2}
EN inn cmi value={-(v(s)+v(a))/2}
VCMI cmi 0 {vcmi}

.control
let vod = 0
let gain = 0
let limit = 60
alter vt dc = 0
ac lin 1 1 1
let const.gain = vdb(outp,outn)
destroy
setplot const
let centre_gain = gain
print centre_gain

* each side: 0.1 V strides outward until the gain falls under the limit, then five halvings
let ends = vector(2)
let side = 0
while side < 2
  let sign = 1 - 2 * side
  let inside = 0
  let outside = 0
  let found = 0
  let stride = 1
  while stride <= 25
    let vod = sign * 0.1 * stride
    alter vt dc = const.vod
    ac lin 1 1 1
    let const.gain = vdb(outp,outn)
    destroy
    setplot const
    if gain < limit
      let outside = vod
      let found = 1
      break
    end
    let inside = vod
    let stride = stride + 1
  end
  if found = 0
    let outside = inside
  end
  let halving = 0
  while halving < 5
    if found = 0
      break
    end
    let vod = (inside + outside) / 2
    alter vt dc = const.vod
    ac lin 1 1 1
    let const.gain = vdb(outp,outn)
    destroy
    setplot const
    if gain < limit
      let outside = vod
    else
      let inside = vod
    end
    let halving = halving + 1
  end
  let ends[side] = inside
  let side = side + 1
end

if centre_gain < limit
  let linear_swing_vppd = 0
else
  let linear_swing_vppd = ends[0] - ends[1]
end
print linear_swing_vppd
.endc
.end
