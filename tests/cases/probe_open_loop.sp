Integrator loop phase margins in PH2, loop opened at the OTA outputs
* A second method for the probe bench's PH2 state. A 1 TH inductor from OTAP to OUTP (OTAN to
* OUTN) closes the loop at DC only, and a source drives OUTP through 1 F. With the driver side
* OTAP open, H = v(otap)/v(outp) and the load's admittance YL = i(into OUTP)/v(outp); with OUTP
* held by the source at 0, a current into OTAP gives the driver's impedance Zd and the current
* R that the source gives OUTP to hold it. Without that backward path the loop gain, the driver
* loaded by the load, is T = -H/(1 + Zd YL). With it, the same four quantities give what the
* probe's voltage and current runs would measure:
*   Tv = -H + Zd YL/(1 + R)     Ti = (1 - H)/(Zd YL + R (1 - H))
* and Middlebrook's T = (Tv Ti - 1)/(Tv + Ti + 2).
.param ibias=5u
.param vin=2.17 refcm=1.92
.option gmin=1e-15

VDD vdd 0 {vdd}
VIB vref 0 {vdd}
IB vref ib {ibias}
VCMI cmi 0 {vcmi}
VCMO cmo 0 {vcmo}
VIN col 0 {vin}
VRP refp 0 {refcm + 0.5}
VRN refn 0 {refcm - 0.5}
VPH1 ph1 0 0
VPH1E ph1e 0 0
VPH2 ph2 0 {vdd}
VPH2E ph2e 0 {vdd}
VRST rst 0 0
XDUT vdd 0 col col refp refn cmi cmo ib ph1 ph1e ph2 ph2e rst
+ vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 0
+ otap otan outp outn sump sumn integrator

* loop opened at AC
LBP otap outp 1T
LBN otan outn 1T
CDP drvp outp 1
CDN drvn outn 1
VDP drvp 0 0 ac 0
VDN drvn 0 0 ac 0
IDP 0 otap 0 ac 0
IDN 0 otan 0 ac 0

RFP outp sump 100G ac=10T noisy=0
RSP sump cmi 10G ac=1T noisy=0
RFN outn sumn 100G ac=10T noisy=0
RSN sumn cmi 10G ac=1T noisy=0

.control
* half-circuit quantities (P + sign N)/2, sign -1 differential and +1 common mode
let crossing = 0
let margin = 0
let two_port_margin = 0
let mode = 0
while mode < 2
  let sign = 2 * mode - 1
  let phase = 90 - 90 * sign
  alter vdn acphase = const.phase
  alter idn acphase = const.phase

  * OUTP driven, OTAP open; VDx carries i(VDx) out of OUTx
  alter vdp acmag = 1
  alter vdn acmag = 1
  alter idp acmag = 0
  alter idn acmag = 0
  ac dec 100 10 10G
  let vl = v(outp) + const.sign * v(outn)
  let h = (v(otap) + const.sign * v(otan)) / vl
  let yl = -(i(vdp) + const.sign * i(vdn)) / vl
  set open_plot = $curplot

  * OUTP held, 1 A into OTAP
  alter vdp acmag = 0
  alter vdn acmag = 0
  alter idp acmag = 1
  alter idn acmag = 1
  ac dec 100 10 10G
  let zd = (v(otap) + const.sign * v(otan)) / 2
  let r = -(i(vdp) + const.sign * i(vdn)) / 2
  let h = {$open_plot}.h
  let yl = {$open_plot}.yl
  let t = -h / (1 + zd * yl)
  let gain = mag(t)
  let angle = cph(t) * 180 / pi
  meas ac unity_hz when gain=1 fall=1 > /dev/null
  meas ac unity_angle find angle at=unity_hz > /dev/null
  let const.crossing = unity_hz
  let const.margin = 180 + unity_angle

  let tv = -h + zd * yl / (1 + r)
  let ti = (1 - h) / (zd * yl + r * (1 - h))
  let t = (tv * ti - 1) / (tv + ti + 2)
  let gain = mag(t)
  let angle = cph(t) * 180 / pi
  meas ac two_port_hz when gain=1 fall=1 > /dev/null
  meas ac two_port_angle find angle at=two_port_hz > /dev/null
  let const.two_port_margin = 180 + two_port_angle
  destroy all
  setplot const
  if mode = 0
    let pm_diff_ph2_deg = margin
    let fu_diff_ph2_hz = crossing
    let pm_diff_ph2_two_port_deg = two_port_margin
  else
    let pm_cm_ph2_deg = margin
    let fu_cm_ph2_hz = crossing
    let pm_cm_ph2_two_port_deg = two_port_margin
  end
  let mode = mode + 1
end
print pm_diff_ph2_deg fu_diff_ph2_hz pm_diff_ph2_two_port_deg
print pm_cm_ph2_deg fu_cm_ph2_hz pm_cm_ph2_two_port_deg
.endc
.end
