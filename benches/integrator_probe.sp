Integrator loop phase margins, by Tian's probe
* A 0 V source from OTAP to OUTP and a current source into OUTP (OTAN, OUTN alike) probe the
* differential and the common-mode loop in four static states: PH2, PH1 hold with and without
* the second stage's load, and reset. Each mode and state takes a voltage run and a current run.
.param ibias=5u
* the column's reset level at the corner (levels.spice, leash.pixel.sizing) and the reference common
* mode a quarter of the swing under it; a static small-signal state hardly depends on them
.param vin={col_rst} refcm={col_rst - col_swing/4}
* the second stage's load on each side, cload, comes from levels.spice: the sizing's 0.31 Cs at the
* typical corner, the same capacitance that its prediction of the PH1-hold-with-load state takes
.csparam vdd={vdd}
.csparam vcmo={vcmo}
.csparam cload={cload}
* gmin well under the DC path's conductance; a 1 T shunt at every node gives the extracted
* integrator's high-impedance nodes (the NANDs' inner nodes) a level, and KLU solves its
* operating points in a tenth of the time (DR-25)
.option gmin=1e-15 rshunt=1e12 klu

* Starting guesses for the operating points: every net of the OTA and its ports, first from the
* PH2 operating point at the typical corner (the nets near VDD follow it), then from the run's own
* PH2 operating point for each AC run. From cold each operating point takes about 900 iterations
* of gmin stepping; from these, 50 to 70 at every corner and in every state. The bias nets matter
* most: guesses on the outputs and the tail alone often fell back to gmin stepping. A guess only
* starts the solution, so a poor one costs time, never accuracy.
.param guess_outp={vcmo} guess_outn={vcmo} guess_sump={vcmi + (vcmo - vcmi)/11}
+ guess_sumn={vcmi + (vcmo - vcmi)/11} guess_ib=0.74 guess_tail=0.46 guess_x1=0.87 guess_x2=0.87
+ guess_y1={vdd - 0.34} guess_y2={vdd - 0.34} guess_cmfb={vdd - 0.91} guess_ct1=0.47 guess_ct2=0.47
+ guess_cx={vdd - 0.92} guess_nb=0.75 guess_vbnc=1.77 guess_vbpc={vdd - 1.27}
+ guess_vbp={vdd - 1.07} guess_yb={vdd - 0.34} guess_nb6=0.91
.nodeset v(outp)={guess_outp} v(outn)={guess_outn} v(sump)={guess_sump} v(sumn)={guess_sumn}
+ v(ib)={guess_ib} v(xdut.xota.tail)={guess_tail} v(xdut.xota.x1)={guess_x1}
+ v(xdut.xota.x2)={guess_x2} v(xdut.xota.y1)={guess_y1} v(xdut.xota.y2)={guess_y2}
+ v(xdut.xota.cmfb)={guess_cmfb} v(xdut.xota.ct1)={guess_ct1} v(xdut.xota.ct2)={guess_ct2}
+ v(xdut.xota.cx)={guess_cx} v(xdut.xota.nb)={guess_nb} v(xdut.xota.vbnc)={guess_vbnc}
+ v(xdut.xota.vbpc)={guess_vbpc} v(xdut.xota.vbp)={guess_vbp} v(xdut.xota.yb)={guess_yb}
+ v(xdut.xota.nb6)={guess_nb6}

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

* DC path to the summing nodes, 10:1. The resistors are 10 M and 1 M at DC, so that the summing
* nodes' level is set well over ngspice's current tolerance (with 100 G and 10 G the extracted
* integrator's operating point wandered by 0.3 V), and 10 T and 1 T in the AC analysis: ngspice
* takes ac= in AC analyses only, which the probe tests check on an RC deck.
RFP outp sump 10Meg ac=10T noisy=0
RSP sump cmi 1Meg ac=1T noisy=0
RFN outn sumn 10Meg ac=10T noisy=0
RSN sumn cmi 1Meg ac=1T noisy=0

* load, switched in by the control block
CLP outp cmi 0
CLN outn cmi 0

.control
let failed = 0
let out_dist_v = 0
let state = 0
let mode = 0
let crossings = 0
let margin = 0
let crossing = 0
let clearance = 0
let start_gain = 0
let start_angle = 0
let pm = vector(8)
let fu = vector(8)
let count = vector(8)

* PH2 operating point: the outputs' distance from VCMO, and the starting guesses of every AC run
op
let out_dist_p = abs(v(outp) - const.vcmo)
let out_dist_n = abs(v(outn) - const.vcmo)
let const.out_dist_v = out_dist_p
if out_dist_n > out_dist_p
  let const.out_dist_v = out_dist_n
end
foreach net outp outn sump sumn ib
  let value = v($net)
  alterparam guess_$net = $&value
end
foreach net tail x1 x2 y1 y2 cmfb ct1 ct2 cx nb vbnc vbpc vbp yb nb6
  let value = v(xdut.xota.$net)
  alterparam guess_$net = $&value
end
destroy all
setplot const
reset

while state < 4
  * each state sets every source, so none depends on the state before
  let ph1_level = const.vdd * (state gt 0)
  let ph2_level = const.vdd * (state eq 0)
  let rst_level = const.vdd * (state eq 3)
  let load = const.cload * (state eq 2)
  alter vph1 dc = const.ph1_level
  alter vph1e dc = const.ph1_level
  alter vph2 dc = const.ph2_level
  alter vph2e dc = const.ph2_level
  alter vrst dc = const.rst_level
  alter clp capacitance = const.load
  alter cln capacitance = const.load

  let mode = 0
  while mode < 2
    let sign = 2 * mode - 1
    let phase = 90 - 90 * sign
    alter vprn acphase = const.phase
    alter iprn acphase = const.phase

    * Probe signs: VPRP gives V(OUTP) - V(OTAP) and carries i(VPRP) from OUTP to OTAP, so the
    * driver side OTAP gives id = -i(VPRP) to the load side OUTP, and IPRP puts 1 A into OUTP
    * (OTAN, OUTN alike). On half-circuit quantities (P + sign N)/2, sign -1 differential and
    * +1 common mode:
    *   voltage run  Tv = -v(otap)/v(outp)
    *   current run  Ti = -id/(id + 1)
    *   T = (Tv Ti - 1)/(Tv + Ti + 2), positive real at low frequency

    * voltage run
    alter vprp acmag = 1
    alter vprn acmag = 1
    alter iprp acmag = 0
    alter iprn acmag = 0
    ac dec 50 10 10G
    let tv = -(v(otap) + const.sign * v(otan)) / (v(outp) + const.sign * v(outn))
    set voltage_plot = $curplot

    * current run
    alter vprp acmag = 0
    alter vprn acmag = 0
    alter iprp acmag = 1
    alter iprn acmag = 1
    ac dec 50 10 10G
    let id = -(i(vprp) + const.sign * i(vprn)) / 2
    let ti = -id / (id + 1)
    let tv = {$voltage_plot}.tv
    let t = (tv * ti - 1) / (tv + ti + 2)

    * Margins from the phase unwrapped from the sweep's start (near DC), never reduced modulo
    * 360: at every unity crossing, 180 less the phase's distance from zero, interpolated in dB.
    * A phase beyond 180 either way while the gain is above 1 fails the state: its clearance,
    * 180 less the largest such phase, is negative and becomes the state's margin.
    let db = vdb(t)
    let angle = cph(t) * 180 / pi
    let logf = ln(real(frequency))
    let n = length(db)
    let db0 = db[0, n - 2]
    let db1 = db[1, n - 1]
    let above = db0 ge 0
    let cross = above ne (db1 ge 0)
    let part = db0 / (db0 - db1 + (1 - cross) * 1e30)
    let edge = angle[0, n - 2] + part * (angle[1, n - 1] - angle[0, n - 2])
    let edge_margin = 180 - abs(edge)
    let edge_hz = exp(logf[0, n - 2] + part * (logf[1, n - 1] - logf[0, n - 2]))
    let const.crossings = mean(cross) * (n - 1)
    let const.margin = vecmin(cross * edge_margin + (1 - cross) * 1e6)
    let const.crossing = vecmax(cross * (edge_margin eq const.margin) * edge_hz)
    let const.clearance = vecmin((db ge 0) * (180 - abs(angle)) + (db lt 0) * 1e6)
    let const.start_gain = mag(t[0])
    let const.start_angle = angle[0]
    destroy all
    setplot const
    if crossings < 0.5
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
    if clearance < 0
      echo "phase passes 180 deg by $&clearance deg with gain above 1, mode $&mode, state $&state"
      if clearance < margin
        let margin = clearance
      end
    end
    let pm[4 * mode + state] = margin
    let fu[4 * mode + state] = crossing
    let count[4 * mode + state] = crossings
    let mode = mode + 1
  end
  let state = state + 1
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
  let crossings_diff_ph2 = count[0]
  let crossings_diff_ph1 = count[1]
  let crossings_diff_ph1_load = count[2]
  let crossings_diff_reset = count[3]
  let crossings_cm_ph2 = count[4]
  let crossings_cm_ph1 = count[5]
  let crossings_cm_ph1_load = count[6]
  let crossings_cm_reset = count[7]
  print pm_diff_deg pm_cm_deg
  print pm_diff_ph2_deg pm_diff_ph1_deg pm_diff_ph1_load_deg pm_diff_reset_deg
  print pm_cm_ph2_deg pm_cm_ph1_deg pm_cm_ph1_load_deg pm_cm_reset_deg
  print fu_diff_ph2_hz fu_diff_ph1_hz fu_diff_ph1_load_hz fu_diff_reset_hz
  print fu_cm_ph2_hz fu_cm_ph1_hz fu_cm_ph1_load_hz fu_cm_reset_hz
  print crossings_diff_ph2 crossings_diff_ph1 crossings_diff_ph1_load crossings_diff_reset
  print crossings_cm_ph2 crossings_cm_ph1 crossings_cm_ph1_load crossings_cm_reset
  print out_dist_v
end
.endc
.end
