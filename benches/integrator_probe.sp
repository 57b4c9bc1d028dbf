Integrator loop phase margins, by Tian's probe
* A 0 V source from OTAP to OUTP and a current source into OUTP (OTAN, OUTN alike) probe the
* differential and the common-mode loop in four static states: PH2, PH1 hold with and without
* the second stage's load, and reset. Each mode and state takes a voltage run and a current run.
.param vcmi=1.1 vcmo=1.6 ibias=5u
* typical column level and reference common mode; a static small-signal state hardly depends on them
.param vin=2.17 refcm=1.92
* second stage's load, 0.31 Cs per side; Cs is 16 cap_cmim units of 4.81 um square (survey
* sizes), 0.5676 pF at the typical corner
.param cload=0.176p
.csparam vdd={vdd}
.csparam vcmo={vcmo}
.csparam cload={cload}
* gmin well under the DC path's 10 pS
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

* probe, driver side OTAP and OTAN, load side OUTP and OUTN
VPRP outp otap 0 ac 0
IPRP 0 outp 0 ac 0
VPRN outn otan 0 ac 0
IPRN 0 outn 0 ac 0

* DC path to the summing nodes, 10:1. The operating point does not converge with 10 T and 1 T,
* so the resistors are 100 G and 10 G at DC and 10 T and 1 T in the AC analysis: ngspice takes
* ac= in AC analyses only, which the probe tests check on an RC deck.
RFP outp sump 100G ac=10T noisy=0
RSP sump cmi 10G ac=1T noisy=0
RFN outn sumn 100G ac=10T noisy=0
RSN sumn cmi 10G ac=1T noisy=0

* load, switched in by the control block
CLP outp cmi 0
CLN outn cmi 0

.control
let failed = 0
let out_dist_v = 0
let crossing = 0
let margin = 0
let start_gain = 0
let start_angle = 0
let late_gain = 0

* PH2 operating point
op
let out_dist_p = abs(v(outp) - const.vcmo)
let out_dist_n = abs(v(outn) - const.vcmo)
let const.out_dist_v = out_dist_p
if out_dist_n > out_dist_p
  let const.out_dist_v = out_dist_n
end
destroy all
setplot const

* Probe signs: VPRP gives V(OUTP) - V(OTAP) and carries i(VPRP) from OUTP to OTAP, so the driver
* side OTAP gives id = -i(VPRP) to the load side OUTP, and IPRP puts 1 A into OUTP (OTAN, OUTN
* alike). On half-circuit quantities (P + sign N)/2, sign -1 differential and +1 common mode:
*   voltage run  Tv = -v(otap)/v(outp)
*   current run  Ti = -id/(id + 1)
*   T = (Tv Ti - 1)/(Tv + Ti + 2), positive real at low frequency
let pm = vector(8)
let fu = vector(8)
let mode = 0
while mode < 2
  let sign = 2 * mode - 1
  let phase = 90 - 90 * sign
  alter vprn acphase = const.phase
  alter iprn acphase = const.phase
  let state = 0
  while state < 4
    if state = 0
      alter vph1 dc = 0
      alter vph1e dc = 0
      alter vph2 dc = const.vdd
      alter vph2e dc = const.vdd
      alter vrst dc = 0
    end
    if state = 1
      alter vph1 dc = const.vdd
      alter vph1e dc = const.vdd
      alter vph2 dc = 0
      alter vph2e dc = 0
    end
    if state = 2
      alter clp capacitance = const.cload
      alter cln capacitance = const.cload
    end
    if state = 3
      alter clp capacitance = 0
      alter cln capacitance = 0
      alter vrst dc = const.vdd
    end

    * voltage run
    alter vprp acmag = 1
    alter vprn acmag = 1
    alter iprp acmag = 0
    alter iprn acmag = 0
    ac dec 100 10 10G
    let tv = -(v(otap) + const.sign * v(otan)) / (v(outp) + const.sign * v(outn))
    set voltage_plot = $curplot

    * current run
    alter vprp acmag = 0
    alter vprn acmag = 0
    alter iprp acmag = 1
    alter iprn acmag = 1
    ac dec 100 10 10G
    let id = -(i(vprp) + const.sign * i(vprn)) / 2
    let ti = -id / (id + 1)
    let tv = {$voltage_plot}.tv
    let t = (tv * ti - 1) / (tv + ti + 2)
    let gain = mag(t)
    let angle = cph(t) * 180 / pi

    * first fall through 1; a failed meas leaves crossing at 0
    let const.crossing = 0
    meas ac unity_hz when gain=1 fall=1 > /dev/null
    meas ac unity_angle find angle at=unity_hz > /dev/null
    let const.crossing = unity_hz
    let const.margin = 180 + unity_angle
    let const.start_gain = gain[0]
    let const.start_angle = angle[0]
    let const.late_gain = vecmax(gain * (real(frequency) gt 1.05 * unity_hz))
    destroy all
    setplot const
    if crossing <= 0
      echo "error: no unity crossing, mode $&mode, state $&state"
      let failed = 1
    end
    if start_gain < 1
      echo "error: loop gain under 1 at the sweep's start, mode $&mode, state $&state"
      let failed = 1
    end
    if abs(start_angle) > 45
      echo "error: loop gain not positive at the sweep's start, mode $&mode, state $&state"
      let failed = 1
    end
    if late_gain >= 1
      echo "error: loop gain back above 1 past the crossing, mode $&mode, state $&state"
      let failed = 1
    end
    let pm[4 * mode + state] = margin
    let fu[4 * mode + state] = crossing
    let state = state + 1
  end
  let mode = mode + 1
end

* figures only from a run where every check held
if failed = 0
  let pm_diff_deg = vecmin(pm[0,3])
  let pm_cm_deg = vecmin(pm[4,7])
  let pm_diff_ph2_deg = pm[0]
  let pm_diff_ph1_deg = pm[1]
  let pm_diff_ph1_load_deg = pm[2]
  let pm_diff_reset_deg = pm[3]
  let pm_cm_ph2_deg = pm[4]
  let pm_cm_ph1_deg = pm[5]
  let pm_cm_ph1_load_deg = pm[6]
  let pm_cm_reset_deg = pm[7]
  let fu_diff_ph2_hz = fu[0]
  let fu_diff_ph1_hz = fu[1]
  let fu_diff_ph1_load_hz = fu[2]
  let fu_diff_reset_hz = fu[3]
  let fu_cm_ph2_hz = fu[4]
  let fu_cm_ph1_hz = fu[5]
  let fu_cm_ph1_load_hz = fu[6]
  let fu_cm_reset_hz = fu[7]
  print pm_diff_deg pm_cm_deg
  print pm_diff_ph2_deg pm_diff_ph1_deg pm_diff_ph1_load_deg pm_diff_reset_deg
  print pm_cm_ph2_deg pm_cm_ph1_deg pm_cm_ph1_load_deg pm_cm_reset_deg
  print fu_diff_ph2_hz fu_diff_ph1_hz fu_diff_ph1_load_hz fu_diff_reset_hz
  print fu_cm_ph2_hz fu_cm_ph1_hz fu_cm_ph1_load_hz fu_cm_reset_hz
  print out_dist_v
end
.endc
.end
