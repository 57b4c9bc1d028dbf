Column-line settling 1 us after a full-swing pixel step
* Pixel 0 is read through its row select; its photodiode node steps down by the signal swing at
* 0.5 us and back up at 4.5 us (1 ns edges). Pixel 1 stands on the same line, reset to VDD and
* unselected. The line carries its rows' capacitance, and the closed sample switch the sample load.
* Each step's error 1 us after it is its distance from the level 4 us after it, in % of the step,
* on the line and on the sample; settle_error_1us_pct is the largest of the four. The sample's
* error half a window after each step, settle_error_500ns_pct, shows the margin.
.param t1=0.5u t2=4.5u edge=1n
VDD vdd 0 {vdd}
VIB vref 0 {vdd}
IB vref ib {col_ibias}
VPD pd0 0 pwl(0 {vdd} {t1} {vdd} {t1 + edge} {vdd - col_swing} {t2} {vdd - col_swing} {t2 + edge} {vdd})
VRSTB0 rstb0 0 {vdd}
VRSTB1 rstb1 0 0
VRS0 rs0 0 {vdd}
VRS1 rs1 0 0
VSAMP samp 0 {vdd}
XDUT vdd 0 pd0 pd1 rstb0 rstb1 rs0 rs1 col smp samp ib pixel_column
CCOL col 0 {ccol}
CSMP smp 0 {csmp}
* starting guesses at the dark level (the unselected pixel's follower source near VDD less a threshold),
* without which the tight tolerances leave the operating point at the fast corner to
* ngspice's transient fallback
.nodeset v(col)={col_rst} v(smp)={col_rst} v(xdut.x0)={col_rst + 0.05} v(xdut.x1)={vdd - 0.8}
.option reltol=1e-6 vntol=1e-9

.control
tran 2n 8.5u
meas tran col_before find v(col) at=0.49u
meas tran col_fall find v(col) at=1.5u
meas tran col_low find v(col) at=4.49u
meas tran col_rise find v(col) at=5.5u
meas tran col_high find v(col) at=8.49u
meas tran smp_before find v(smp) at=0.49u
meas tran smp_fall find v(smp) at=1.5u
meas tran smp_low find v(smp) at=4.49u
meas tran smp_rise find v(smp) at=5.5u
meas tran smp_high find v(smp) at=8.49u
meas tran smp_fall_half find v(smp) at=1.0u
meas tran smp_rise_half find v(smp) at=5.0u
let col_fall_pct = 100 * abs(col_fall - col_low) / abs(col_low - col_before)
let col_rise_pct = 100 * abs(col_rise - col_high) / abs(col_high - col_low)
let smp_fall_pct = 100 * abs(smp_fall - smp_low) / abs(smp_low - smp_before)
let smp_rise_pct = 100 * abs(smp_rise - smp_high) / abs(smp_high - smp_low)
let settle_error_1us_pct = col_fall_pct
if col_rise_pct > settle_error_1us_pct
  let settle_error_1us_pct = col_rise_pct
end
if smp_fall_pct > settle_error_1us_pct
  let settle_error_1us_pct = smp_fall_pct
end
if smp_rise_pct > settle_error_1us_pct
  let settle_error_1us_pct = smp_rise_pct
end
let half_fall_pct = 100 * abs(smp_fall_half - smp_low) / abs(smp_low - smp_before)
let half_rise_pct = 100 * abs(smp_rise_half - smp_high) / abs(smp_high - smp_low)
let settle_error_500ns_pct = half_fall_pct
if half_rise_pct > settle_error_500ns_pct
  let settle_error_500ns_pct = half_rise_pct
end
print col_fall_pct col_rise_pct smp_fall_pct smp_rise_pct settle_error_1us_pct settle_error_500ns_pct
.endc
.end
