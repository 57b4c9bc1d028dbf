Integrator in-band input-referred noise
.param vcmi=1.1 vcmo=1.6 ibias=5u
* typical-corner estimates of the column's reset level and of the references' middle
.param vin=2.17 refcm=1.92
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

* DC path to the summing nodes. The operating point does not converge with 10 T and 1 T ohms, so
* DC sees 100 G and 10 G ohms while AC and .noise see the ac= values; tests check that .noise
* uses the ac= value.
RFP outp sump 100G ac=10T noisy=0
RFN outn sumn 100G ac=10T noisy=0
RSP sump cmi 10G ac=1T noisy=0
RSN sumn cmi 10G ac=1T noisy=0

* kT/C sources: trrandom steps of unit density (1 V^2/Hz), scaled to 4kTRn at the temperature
* that .temp sets, each in series with a noiseless Rn
VCOL col 0 {vin}
VUNITP unitp 0 trrandom(2 {step} 0 {1/sqrt(2*step)} 0)
VUNITN unitn 0 trrandom(2 {step} 0 {1/sqrt(2*step)} 0)
BNOISEP noisep col V = v(unitp) * sqrt({4*boltzmann*rn} * (temper + 273.15))
BNOISEN noisen col V = v(unitn) * sqrt({4*boltzmann*rn} * (temper + 273.15))
RNP noisep inp {rn} noisy=0
RNN noisen inn {rn} noisy=0

.control
let low = 0
let high = 0
let last = 0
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

* The sampled voltage is read at the input ports: the top plates sit at VCMI through the PH1E
* switch and Rn is far above the switches, so the ports follow the bottom plates, and the ports
* keep their names in an extracted netlist. Only Rn is noisy here, so the variance is kT over
* each port's whole capacitance, Cs and its bottom plates' parasitics, which is less than kT/Cs.
save inp inn
tran $&step $&tstop $&tstart
linearize
let sampled = v(inp) - v(inn)
let deviation = sampled - mean(sampled)
let variance = mean(deviation^2)
let ktc_term_uvrms = sqrt(events * variance / osr) * 1e6
let inband_uvrms = sqrt(ota_term_uvrms^2 + ktc_term_uvrms^2)
print ota_term_uvrms
print ktc_term_uvrms
print inband_uvrms
.endc
.end
