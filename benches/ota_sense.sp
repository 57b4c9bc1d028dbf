OTA CMFB sense range
* The CMFB amplifier's sense inputs are driven apart from the outputs: SENP at VCMO + x and SENN
* at VCMO - x, with one AC volt of common mode on both, and the outputs held at VCMO. The AC at
* the CMFB node, against its value at x = 0, is the share of the sense pairs' common-mode
* transconductance that is left; sense_range_v is the x at which that share falls to a quarter
* (states.SENSE_GM_SHARE), interpolated between 10 mV steps.
.param ibias=5u
VDD vdd 0 {vdd}
VIB vref 0 {vdd}
IB vref ib {ibias}
XDUT vdd 0 inp inn outp outn senp senn cmo ib ota
VCMO cmo 0 {vcmo}
VCMI inp 0 {vcmi}
VCMIN inn 0 {vcmi}
VOP outp 0 {vcmo}
VON outn 0 {vcmo}
VX x 0 0
VAC a 0 0 ac 1
ESP senp 0 value={v(cmo)+v(x)+v(a)}
ESN senn 0 value={v(cmo)-v(x)+v(a)}

.control
let share_limit = 0.25
let step = 0.01
let x = 0
let balanced = 0
let response = 0
let share = 1
let last = 1
let sense_range_v = -1
while x < 0.8
  alter vx dc = const.x
  ac lin 1 1k 1k
  let const.response = mag(v(xdut.cmfb))
  destroy
  setplot const
  if x = 0
    let balanced = response
    if balanced <= 0
      echo "error: no common-mode response at the CMFB node"
      quit 1
    end
  end
  let share = response / balanced
  echo "point: x $&x share $&share"
  if share < share_limit
    let sense_range_v = x - step * (share_limit - share) / (last - share)
    let x = 1
  end
  let last = share
  let x = x + step
end
if sense_range_v < 0
  echo "error: the sense pairs keep a quarter of their transconductance to 0.8 V"
  quit 1
end
print sense_range_v
.endc
.end
