OTA linear output swing, fine sweep
* Second measurement of the swing bench's figure: the gain at 1 Hz at every 10 mV of
* differential output from -2.1 V to 2.1 V, with the swing bench's circuit. Each point's
* operating point starts from its neighbour's nearer zero, through nodesets on every net of the
* OTA and the servo, walking out from zero on each side.
.param ibias=5u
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
set nets = ( outp outn s ib )
set ota_nets = ( tail x1 x2 y1 y2 cmfb ct1 ct2 cx nb vbnc vbpc vbp yb nb6 )
foreach net $nets $ota_nets
  let guess_$net = 0
  let centre_$net = 0
end
let target = 0
let gain = 0
* zero, from cold
op
foreach net $nets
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
echo "sweep $&target $&gain"
* 210 points down, then 210 up
let side = 0
while side < 2
  let sign = 2 * side - 1
  foreach net $nets $ota_nets
    let guess_$net = centre_$net
  end
  let i = 1
  while i < 211
    let target = sign * 0.01 * i
    foreach net $nets $ota_nets
      let value = guess_$net
      alterparam guess_$net = $&value
    end
    reset
    alter vt dc = const.target
    op
    foreach net $nets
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
    echo "sweep $&target $&gain"
    let i = i + 1
  end
  let side = side + 1
end
.endc
.end
