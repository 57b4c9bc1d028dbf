OTA linear output swing
* The servo of the gain bench holds the differential output at each target; the open-loop
* gain is read at 1 Hz at every step, and the span around zero where it stays at or above
* 60 dB is the linear swing. Each step's outputs, their common mode and the CMFB node are
* printed on a "point:" line. Over the steps inside the swing, cm_drop_v is the output common
* mode's largest fall under its level at zero, cm_rise_v its largest rise, and cm_departure_v
* the greater of the two.
.param ibias=5u
* cm_hold=1 holds the outputs' common mode at VCMO with an ideal servo of 1 mS into each output,
* for the report's swing of the output stage alone; the sign-off runs it at 0, without the servo
.param cm_hold=0
VDD vdd 0 {vdd}
VIB vref 0 {vdd}
IB vref ib {ibias}
XDUT vdd 0 inp inn outp outn outp outn cmo ib ota
VCMO cmo 0 {vcmo}
GHP outp 0 value={cm_hold*1e-3*((v(outp)+v(outn))/2-v(cmo))}
GHN outn 0 value={cm_hold*1e-3*((v(outp)+v(outn))/2-v(cmo))}

* offset servo to the target VT
VT tgt 0 0
GS 0 s value={1e-6*(v(tgt)-v(outp,outn))}
CS s 0 1
RS s 0 1e9
VAC a 0 0 ac 1
EP inp cmi value={(v(s)+v(a))/2}
EN inn cmi value={-(v(s)+v(a))/2}
VCMI cmi 0 {vcmi}

* Every step's operating point starts from one solved nearby, through nodesets on every net of
* the OTA and the servo: from cold it takes 500 to 1300 Newton iterations and gmin stepping, from
* 0.1 V away about ten. ngspice lets go of the nodesets once they have converged, so they move
* the start and not the solution.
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
set bench_nets = ( outp outn s ib )
set ota_nets = ( tail x1 x2 y1 y2 cmfb ct1 ct2 cx nb vbnc vbpc vbp yb nb6 )
foreach net $bench_nets $ota_nets
  let guess_$net = 0
  let centre_$net = 0
end
let vod = 0
let gain = 0
let centre_gain = 0
let ends = vector(2)
let outp = 0
let outn = 0
let cm = 0
let cmfb = 0
let cm_rest = 0
let cm_drop_v = 0
let cm_rise_v = 0

* cold operating point at zero
op
foreach net $bench_nets
  let const.guess_$net = v($net)
end
foreach net $ota_nets
  let const.guess_$net = v(xdut.$net)
end
destroy
setplot const

* the centre (side -1), then each side: 0.1 V strides outward until the gain falls under the
* limit, then five halvings between the last stride inside and the first outside
let side = -1
let sign = 1
let stride = 0
let halving = -1
let inside = 0
let outside = 0
while side < 2
  * Each stride resets the circuit onto nodesets at the previous stride's operating point, the
  * centre's for a side's first. The halvings keep the nodesets of the last stride inside, at
  * most 0.1 V away, and skip the reset, which costs more than both analyses.
  if halving < 0
    foreach net $bench_nets $ota_nets
      let value = guess_$net
      alterparam guess_$net = $&value
    end
    reset
    alter vt dc = const.vod
    op
    foreach net $bench_nets
      let const.guess_$net = v($net)
    end
    foreach net $ota_nets
      let const.guess_$net = v(xdut.$net)
    end
  else
    alter vt dc = const.vod
    op
  end
  let const.outp = v(outp)
  let const.outn = v(outn)
  let const.cm = (v(outp) + v(outn)) / 2
  let const.cmfb = v(xdut.cmfb)
  destroy
  setplot const
  ac lin 1 1 1
  let const.gain = vdb(outp,outn)
  destroy
  setplot const

  echo "point: vod $&vod gain $&gain outp $&outp outn $&outn cm $&cm cmfb $&cmfb"
  if side < 0
    let centre_gain = gain
    let cm_rest = cm
    print centre_gain
    foreach net $bench_nets $ota_nets
      let centre_$net = guess_$net
    end
    let side = 0
    let stride = 1
    * no swing without gain at the centre
    if centre_gain < limit
      let side = 2
    end
  else
    if gain >= limit
      if cm_rest - cm > cm_drop_v
        let cm_drop_v = cm_rest - cm
      end
      if cm - cm_rest > cm_rise_v
        let cm_rise_v = cm - cm_rest
      end
    end
    if halving < 0
      if gain < limit
        let outside = vod
        let halving = 0
      else
        let inside = vod
        let stride = stride + 1
      end
    else
      if gain < limit
        let outside = vod
      else
        let inside = vod
      end
      let halving = halving + 1
    end
    * no edge: the gain holds to the sweep's end, 2.5 V, on this side
    if stride > 25
      echo "error: the gain stays at or above $&limit dB to the sweep's end, $&inside V"
      quit 1
    end
    * a side ends after five halvings
    if halving = 5
      let ends[side] = inside
      let side = side + 1
      let sign = -1
      let stride = 1
      let halving = -1
      let inside = 0
      let outside = 0
      foreach net $bench_nets $ota_nets
        let guess_$net = centre_$net
      end
    end
  end
  if halving < 0
    let vod = sign * 0.1 * stride
  else
    let vod = (inside + outside) / 2
  end
end

if centre_gain < limit
  let linear_swing_vppd = 0
else
  let linear_swing_vppd = ends[0] - ends[1]
end
print linear_swing_vppd
let cm_departure_v = cm_drop_v
if cm_rise_v > cm_drop_v
  let cm_departure_v = cm_rise_v
end
print cm_rest
print cm_drop_v
print cm_rise_v
print cm_departure_v
.endc
.end
