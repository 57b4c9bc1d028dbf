Integrator in-band input-referred noise
* The OTA's term is .noise of the static PH2 state over the band, referred to the input by Cf/Cs.
* The kT/C term is the larger of two readings of the static PH1 state, each on a noiseless readout
* of the sampled differential voltage: .noise of every device of the cell, and transient noise of
* two bench resistors at the inputs. inband_uvrms adds the larger to the OTA's term in power.
.param ibias=5u
* the column's reset level at the corner (levels.spice, leash.pixel.sizing) and the references' middle
.param vin={col_rst} refcm={col_rst - col_swing/4}
* 10 MHz clock over 2 OSR
.param fband=156.25k
.param osr=32 events=2
* the signal gain Cs/Cf, 16 units over 16 units, refers the output noise to the input
.param ratio=1
.param boltzmann=1.380649e-23
* Rn is far above the switches' on-resistance; tau, Rn times the 0.75 pF at each input port at
* typ (Cs and its bottom plates' switches), is 3.75 noise steps
.param rn=1meg step=200n tau={rn*0.75p}
.param settle=10 window=300
.csparam fband={fband}
.csparam osr={osr}
.csparam events={events}
.csparam ratio={ratio}
.csparam vdd={vdd}
.csparam step={step}
.csparam tstart={settle*tau}
.csparam tstop={(settle+window)*tau}
.option gmin=1e-15 seed=1

* Starting guesses for the operating points, as in the probe bench: every net of the OTA and its
* ports at the typical corner's PH2 levels (the nets near VDD follow it). From cold each of the
* bench's four operating points took about 1000 iterations of gmin stepping. A guess only starts
* the solution.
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
* .noise needs an input source; only its output noise is used
VREFP refp 0 {refcm+0.5} ac 1
VREFN refn 0 {refcm-0.5}

* PH2 state; the control block turns it into the PH1 state
VPH1 ph1 0 0
VPH1E ph1e 0 0
VPH2 ph2 0 {vdd}
VPH2E ph2e 0 {vdd}
VRST rst 0 0
VHIGH high 0 {vdd}

* D0 to D7 high, D8 to D15 low; OTAP on OUTP, OTAN on OUTN
XDUT vdd 0 inp inn refp refn cmi cmo ib ph1 ph1e ph2 ph2e rst
+ high high high high high high high high 0 0 0 0 0 0 0 0
+ outp outn outp outn sump sumn integrator

* DC path to the summing nodes. DC sees 10 M and 1 M ohms, which set the summing nodes' level well
* over ngspice's current tolerance, while AC and .noise see the ac= values; tests check that
* .noise uses the ac= value. With 100 G and 10 G the fast corner's operating points fell back to
* ngspice's transient op, which left the summing nodes unsettled at 1.58 V against 1.22 V.
RFP outp sump 10Meg ac=10T noisy=0
RFN outn sumn 10Meg ac=10T noisy=0
RSP sump cmi 1Meg ac=1T noisy=0
RSN sumn cmi 1Meg ac=1T noisy=0

* Readout of the sampled differential voltage, noiseless (a B source): each side's top plate
* less the mean of its sixteen bottom plates, the charge that the top plates freeze over Cs
BSAMPLED sampled 0 V = (v(xdut.tp) - (v(xdut.bp0) + v(xdut.bp1) + v(xdut.bp2) + v(xdut.bp3)
+ + v(xdut.bp4) + v(xdut.bp5) + v(xdut.bp6) + v(xdut.bp7)
+ + v(xdut.bp8) + v(xdut.bp9) + v(xdut.bp10) + v(xdut.bp11)
+ + v(xdut.bp12) + v(xdut.bp13) + v(xdut.bp14) + v(xdut.bp15)
+ ) / 16) - (v(xdut.tn) - (v(xdut.bn0) + v(xdut.bn1) + v(xdut.bn2) + v(xdut.bn3)
+ + v(xdut.bn4) + v(xdut.bn5) + v(xdut.bn6) + v(xdut.bn7)
+ + v(xdut.bn8) + v(xdut.bn9) + v(xdut.bn10) + v(xdut.bn11)
+ + v(xdut.bn12) + v(xdut.bn13) + v(xdut.bn14) + v(xdut.bn15)
+ ) / 16)

* kT/C sources for the transient: trrandom steps of unit density (1 V^2/Hz), scaled to 4kTRn at
* the temperature that .temp sets, each in series with Rn. ngspice's resistors make no noise in a
* transient, so Rn adds none there; in .noise the sources are quiet and Rn's own thermal noise
* stands for the column's, without which the readout's common mode would be damped by a noiseless
* resistor and read low (14.6 uVrms at typ against 30.2 by hand).
VCOL col 0 {vin}
VUNITP unitp 0 trrandom(2 {step} 0 {1/sqrt(2*step)} 0)
VUNITN unitn 0 trrandom(2 {step} 0 {1/sqrt(2*step)} 0)
BNOISEP noisep col V = v(unitp) * sqrt({4*boltzmann*rn} * (temper + 273.15))
BNOISEN noisen col V = v(unitn) * sqrt({4*boltzmann*rn} * (temper + 273.15))
RNP noisep inp {rn}
RNN noisen inn {rn}

.control
let low = 0
let high = 0
let last = 0
let noise_total = 0
let edge = 20 * 10^(floor(50 * log10(fband / 20) + 1e-6) / 50)
noise v(outp,outn) vrefp dec 50 20 $&edge
setplot noise2
let const.low = onoise_total
setplot noise1
let const.last = frequency[length(frequency) - 1]
setplot const

* a decade sweep stops at its last whole step, so a second sweep covers the rest of the band
if last < fband * (1 - 1e-9)
  noise v(outp,outn) vrefp lin 2 $&last $&fband
  setplot noise4
  let const.high = onoise_total
  setplot const
end
let ota_term_uvrms = sqrt(low^2 + high^2) / ratio * 1e6

* PH1 state
alter vph1 dc = $&vdd
alter vph1e dc = $&vdd
alter vph2 dc = 0
alter vph2e dc = 0

* kT/C by .noise: the readout's noise from 1 Hz to 100 GHz in the static PH1 state, where the
* input, sample and top-plate switches are on. Every device of the cell is noisy here and the bench
* elements are not, so its variance is what the top plates freeze when PH1E opens.
noise v(sampled) vrefp dec 20 1 100G
let const.noise_total = onoise_total
setplot const
if noise_total <= 0
  echo "error: the sampled readout carries no noise"
  quit 1
end
let ktc_noise_uvrms = sqrt(events * noise_total^2 / osr) * 1e6

* kT/C by transient noise, on the same readout: only Rn is noisy here, and the ports follow the
* bottom plates through their switches, so the variance is kT over each port's whole capacitance,
* Cs and its bottom plates' parasitics, which is less than kT/Cs
save sampled
tran $&step $&tstop $&tstart
linearize
let sampled = v(sampled)
let deviation = sampled - mean(sampled)
let variance = mean(deviation^2)
let ktc_tran_uvrms = sqrt(events * variance / osr) * 1e6

* the larger of the two kT/C terms counts, so that the row is never optimistic
let ktc_term_uvrms = ktc_tran_uvrms
if ktc_noise_uvrms > ktc_tran_uvrms
  let ktc_term_uvrms = ktc_noise_uvrms
end
let inband_uvrms = sqrt(ota_term_uvrms^2 + ktc_term_uvrms^2)
print ota_term_uvrms
print ktc_noise_uvrms
print ktc_tran_uvrms
print ktc_term_uvrms
print inband_uvrms
.endc
.end
