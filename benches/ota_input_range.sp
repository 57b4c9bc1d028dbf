OTA input common-mode range
* Open-loop gain at 1 Hz, with the offset servo of the gain bench, at input common-mode levels
* 0.1 V apart, from the sizing's VCMI outward on each side until the gain falls under 60 dB; the
* range is the run of levels around VCMI where it stays at or above 60 dB. A gain under 60 dB at
* VCMI, or a range that reaches 0 V or 2.5 V, voids the run.
.param ibias=5u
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
VCMI cmi 0 {vcmi}
.csparam nominal_level={vcmi}

* Each level's operating point starts from the one 0.1 V nearer the centre, through nodesets on
* every net of the OTA and the servo, as in the swing bench: from cold the extracted OTA took
* gmin stepping at every level.
.param guess_outp={vcmo} guess_outn={vcmo} guess_s=0 guess_ib={vdd/2}
+ guess_tail={vdd/2} guess_x1={vdd/2} guess_x2={vdd/2} guess_y1={vdd/2} guess_y2={vdd/2}
+ guess_cmfb={vdd/2} guess_ct1={vdd/2} guess_ct2={vdd/2} guess_cx={vdd/2} guess_nb={vdd/2}
+ guess_vbnc={vdd/2} guess_vbpc={vdd/2} guess_vbp={vdd/2} guess_yb={vdd/2} guess_nb6={vdd/2}
.nodeset v(outp)={guess_outp} v(outn)={guess_outn} v(s)={guess_s} v(ib)={guess_ib}
+ v(xdut.tail)={guess_tail} v(xdut.x1)={guess_x1} v(xdut.x2)={guess_x2} v(xdut.y1)={guess_y1}
+ v(xdut.y2)={guess_y2} v(xdut.cmfb)={guess_cmfb} v(xdut.ct1)={guess_ct1} v(xdut.ct2)={guess_ct2}
+ v(xdut.cx)={guess_cx} v(xdut.nb)={guess_nb} v(xdut.vbnc)={guess_vbnc} v(xdut.vbpc)={guess_vbpc}
+ v(xdut.vbp)={guess_vbp} v(xdut.yb)={guess_yb} v(xdut.nb6)={guess_nb6}

.control
let limit = 60
let step = 0.1
let nominal = nominal_level
let top = 2.5
set bench_nets = ( outp outn s ib )
set ota_nets = ( tail x1 x2 y1 y2 cmfb ct1 ct2 cx nb vbnc vbpc vbp yb nb6 )
foreach net $bench_nets $ota_nets
  let guess_$net = 0
  let centre_$net = 0
end
let level = nominal
let gain = 0
let ends = vector(2)

* centre, from cold
op
foreach net $bench_nets
  let const.centre_$net = v($net)
end
foreach net $ota_nets
  let const.centre_$net = v(xdut.$net)
end
destroy
setplot const
ac lin 1 1 1
let const.gain = vdb(outp,outn)
destroy
setplot const
echo "level $&level V: $&gain dB"
if gain < limit
  echo "error: the gain at the nominal input common mode, $&gain dB, is under $&limit dB"
  quit 1
end

* down (side 0), then up (side 1)
let side = 0
while side < 2
  let sign = 2 * side - 1
  foreach net $bench_nets $ota_nets
    let guess_$net = centre_$net
  end
  let count = 1
  let inside = nominal
  while count > 0
    let level = nominal + sign * step * count
    if level < -1e-9 | level > top + 1e-9
      echo "error: the gain stays at or above $&limit dB to the sweep's end, $&inside V"
      quit 1
    end
    foreach net $bench_nets $ota_nets
      let value = guess_$net
      alterparam guess_$net = $&value
    end
    reset
    alter vcmi dc = const.level
    op
    foreach net $bench_nets
      let const.guess_$net = v($net)
    end
    foreach net $ota_nets
      let const.guess_$net = v(xdut.$net)
    end
    destroy
    setplot const
    ac lin 1 1 1
    let const.gain = vdb(outp,outn)
    destroy
    setplot const
    echo "level $&level V: $&gain dB"
    if gain < limit
      let count = 0
    else
      let inside = level
      let count = count + 1
    end
  end
  let ends[side] = inside
  let side = side + 1
end

let icmr_low_v = ends[0]
let icmr_high_v = ends[1]
print icmr_low_v icmr_high_v
.endc
.end
