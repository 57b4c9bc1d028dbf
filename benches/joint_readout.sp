Closed-loop readout of a pixel through two pixel columns and the first integrator
* As the documents wire them: INP comes from a column held dark, which gives the reset level, and
* INN from a second column, whose pixel 0 is dark (PD0 at VDD) or at full signal (PD0 a swing
* under VDD). Each column has pixel 1 reset and unselected on its line and its sample switch
* closed throughout, so that the integrator's bottom plates load the column lines in every PH1.
* REFP and REFN sit half the reference above and below REFcm, the reset level less a quarter of
* the swing.
* The code comes from a first-order loop: a behavioural 17-level quantizer reads OUTP - OUTN in
* each PH1 (the integrator holds then), and a behavioural latch gives D0 to D15 in thermometer
* order for the next PH2, which takes x[k+1] = x[k] + u - v[k] with v = (n - 8) LSB and an LSB
* of an eighth of the reference. RST is high in the first cycle; the next 31 cycles read the
* input back as (sum of v + x_N - x_0) / 31, x read at the end of each PH1.
* dark_reading_v and signal_reading_v are the two readings, dark_lines_v and signal_lines_v the
* lines' difference in the operating point (PH1 high, the lines settled), and readout_error_v
* the larger distance of a reading from its lines' difference.
.param ibias=5u vref=1.0 level=0
.param drop={level*col_swing}
.param period=100n ph1=43.12n ph2=54.88n tdly2=1n early=0.5n edge=0.5n
.param cycles=31 tstop={(cycles + 1)*period + ph1}
.param lsb={vref/8}
.csparam period={period}
.csparam ph1={ph1}
.csparam ph2={ph2}
.csparam tdly2={tdly2}
.csparam early={early}
.csparam cycles={cycles}
.csparam lsb={lsb}
.csparam vref={vref}
.csparam tstop={tstop}

VDD vdd 0 {vdd}
VIB vbias 0 {vdd}
IB vbias ib {ibias}
VCMI cmi 0 {vcmi}
VCMO cmo 0 {vcmo}

* columns: pixel 0 selected and driven, pixel 1 reset and unselected
ICBP vbias cbp {col_ibias}
ICBN vbias cbn {col_ibias}
VPDP pdp 0 {vdd}
VPDN pdn 0 {vdd - drop}
VRSTB_OFF rstoff 0 {vdd}
VRSTB_ON rston 0 0
VRS_ON rson 0 {vdd}
VRS_OFF rsoff 0 0
VSAMP samp 0 {vdd}
XCP vdd 0 pdp pp1 rstoff rston rson rsoff colp inp samp cbp pixel_column
XCN vdd 0 pdn pn1 rstoff rston rson rsoff coln inn samp cbn pixel_column
CCOLP colp 0 {ccol}
CCOLN coln 0 {ccol}

* references through 10 Ohm
VRP refpi 0 {col_rst - col_swing/4 + vref/2}
VRN refni 0 {col_rst - col_swing/4 - vref/2}
RRP refpi refp 10
RRN refni refn 10

* clock through 100 Ohm: PH1 from the start, so that no plate floats in the operating point
VPH1 ph1s 0 pulse({vdd} 0 {ph1} {edge} {edge} {period - ph1 - edge} {period})
VPH1E ph1es 0 pulse({vdd} 0 {ph1 - early} {edge} {edge} {period - ph1 + early - edge} {period})
VPH2 ph2s 0 pulse(0 {vdd} {ph1 + tdly2} {edge} {edge} {ph2 - edge} {period})
VPH2E ph2es 0 pulse(0 {vdd} {ph1 + tdly2} {edge} {edge} {ph2 - early - edge} {period})
VRST rsts 0 pwl(0 {vdd} {period - edge} {vdd} {period} 0)
RPH1 ph1s ph1 100
RPH1E ph1es ph1e 100
RPH2 ph2s ph2 100
RPH2E ph2es ph2e 100
RRST rsts rst 100

* quantizer and latch: the code node follows the count of thresholds under OUTP - OUTN while
* LATCH is high, in the second half of PH1, and holds it otherwise
.func over(a) {0.5*(1 + tanh(a/0.02m))}
.func high(c, k) {vdd*0.5*(1 + tanh((c - k + 0.5)/0.1))}
VLATCH latch 0 pulse(0 1 {ph1/2} {edge} {edge} {ph1/2 - 4n} {period})
BCOUNT 0 code I = 1m*v(latch)*(
+ over(v(outp) - v(outn) + 7.5*lsb) + over(v(outp) - v(outn) + 6.5*lsb) +
+ over(v(outp) - v(outn) + 5.5*lsb) + over(v(outp) - v(outn) + 4.5*lsb) +
+ over(v(outp) - v(outn) + 3.5*lsb) + over(v(outp) - v(outn) + 2.5*lsb) +
+ over(v(outp) - v(outn) + 1.5*lsb) + over(v(outp) - v(outn) + 0.5*lsb) +
+ over(v(outp) - v(outn) - 0.5*lsb) + over(v(outp) - v(outn) - 1.5*lsb) +
+ over(v(outp) - v(outn) - 2.5*lsb) + over(v(outp) - v(outn) - 3.5*lsb) +
+ over(v(outp) - v(outn) - 4.5*lsb) + over(v(outp) - v(outn) - 5.5*lsb) +
+ over(v(outp) - v(outn) - 6.5*lsb) + over(v(outp) - v(outn) - 7.5*lsb) +
+ 0 - v(code))
CCODE code 0 1p
* a DC path to the balanced code for the operating point, 1 ms against a 3 us run
RCODE code balanced 1G
VBALANCED balanced 0 8
BD0 d0 0 V = high(v(code), 1)
BD1 d1 0 V = high(v(code), 2)
BD2 d2 0 V = high(v(code), 3)
BD3 d3 0 V = high(v(code), 4)
BD4 d4 0 V = high(v(code), 5)
BD5 d5 0 V = high(v(code), 6)
BD6 d6 0 V = high(v(code), 7)
BD7 d7 0 V = high(v(code), 8)
BD8 d8 0 V = high(v(code), 9)
BD9 d9 0 V = high(v(code), 10)
BD10 d10 0 V = high(v(code), 11)
BD11 d11 0 V = high(v(code), 12)
BD12 d12 0 V = high(v(code), 13)
BD13 d13 0 V = high(v(code), 14)
BD14 d14 0 V = high(v(code), 15)
BD15 d15 0 V = high(v(code), 16)
* the code that the DAC takes, from the bits themselves
BDSUM dsum 0 V = (v(d0) + v(d1) + v(d2) + v(d3) + v(d4) + v(d5) + v(d6) + v(d7) + v(d8) + v(d9) +
+ v(d10) + v(d11) + v(d12) + v(d13) + v(d14) + v(d15))/vdd

XDUT vdd 0 inp inn refp refn cmi cmo ib ph1 ph1e ph2 ph2e rst
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ outp outn outp outn sump sumn integrator
.option reltol=1e-4 klu

.control
let dark_reading_v = 0
let dark_lines_v = 0
let signal_reading_v = 0
let signal_lines_v = 0

* reading points, worked out in the constants' plot: after a run, ph1 and ph2 name nodes. x is read
* at the end of the PH1 that follows the reset cycle and after the last PH2, each code in the
* middle of its PH2
let t_first = period + ph1 - 1n
let t_last = (cycles + 1) * period + ph1 - 1n
let t_code = vector(cycles)
let k = 0
while k < cycles
  let t_code[k] = (k + 1) * period + ph1 + tdly2 + ph2 / 2
  let k = k + 1
end

foreach level 0 1
  alterparam level = $level
  reset
  * points every 1 ns: 0.5 ns read the same error within 0.02 mV at typ in 18 % more time
  tran 1n $&tstop
  let vd = v(outp) - v(outn)
  let vi = v(inp) - v(inn)
  meas tran lines find vi at=0
  meas tran x_first find vd at=$&const.t_first
  meas tran x_last find vd at=$&const.t_last
  let total = 0
  let codes = vector(const.cycles)
  let k = 0
  while k < const.cycles
    let t_k = const.t_code[k]
    meas tran code_k find v(dsum) at=$&t_k
    * a code between two whole numbers is a latch that did not settle, which gives no reading
    if abs(code_k - floor(code_k + 0.5)) > 0.01
      echo "Error: cycle $&k took a code of $&code_k, not a whole number"
      quit 1
    end
    let codes[k] = code_k - 8
    let total = total + (code_k - 8) * const.lsb
    let k = k + 1
  end
  * a loop that holds its input keeps x within half an LSB of the reference's span; beyond it the
  * loop has overloaded and the integrator's output no longer counts the input
  if abs(x_last - x_first) > const.vref + const.lsb / 2
    echo "Error: the loop overloaded, x from $&x_first to $&x_last V"
    quit 1
  end
  let reading = (total + x_last - x_first) / const.cycles
  echo "level $level: codes less 8 by cycle $&codes"
  echo "level $level: reading $&reading V, lines $&lines V, x from $&x_first to $&x_last V"
  if $level = 0
    let const.dark_reading_v = reading
    let const.dark_lines_v = lines
  else
    let const.signal_reading_v = reading
    let const.signal_lines_v = lines
  end
end

setplot const
let readout_error_v = abs(dark_reading_v - dark_lines_v)
if abs(signal_reading_v - signal_lines_v) > readout_error_v
  let readout_error_v = abs(signal_reading_v - signal_lines_v)
end
print dark_reading_v dark_lines_v signal_reading_v signal_lines_v
print readout_error_v
.endc
.end
