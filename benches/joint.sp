Joint bench of the pixel column and the first integrator
* Three pixel columns, extracted as the integrator is, drive the integrator. The reset column's
* pixel stays dark and gives INP, the signal column's pixel gives INN, and a dark reference column
* less a quarter of the signal swing gives REFcm, with REFP and REFN half the reference above and
* below it. Each column's sample switch is closed onto its sample load, and each column has its
* second pixel reset and unselected on the line. Three runs start from their operating point:
*   dark: the signal pixel dark, one reset cycle, six cycles of a balanced code (D0 to D7 high) and
*     two more reset cycles
*   signal: the signal pixel a full swing under dark, D0 to D14 high, which balances 0.8125 to
*     0.875 V of input (checked)
*   saturated: the signal pixel sat_drop under dark, D0 to D14 high, one reset cycle, six cycles
*     that overload the integrator, and two more reset cycles
* sum_low_v and sum_high_v are the summing nodes' common mode at the end of the sixth cycle's PH2 in
* the dark and signal runs; the post script holds them to the OTA's saturated input span.
* overload_vd and overload_sum_v are the differential output and the summing nodes' common mode
* there in the saturated run.
* reset_recovery_v is the largest distance of SUMP, SUMN, OUTP and OUTN at the end of the last PH1
* of the saturated run's final reset from their levels at the same point of the dark run. The dead
* time after a PH2 in reset is no place to read them: the summing switch's charge, as PH2E falls,
* kicks the common mode there by about 0.35 V.
.param ibias=5u vref=1.0 sat_drop=2.0
.param drop=0 code=0
.param period=100n ph1=43.12n ph2=54.88n tdly2=1n early=0.5n edge=0.1n
.param cycles=9 tstop={cycles*period}
.csparam period={period}
.csparam ph1={ph1}
.csparam ph2={ph2}
.csparam tdly2={tdly2}
.csparam early={early}
.csparam swing={col_swing}
.csparam sat_drop={sat_drop}
.csparam dac_ref={vref}

VDD vdd 0 {vdd}
VIB vref 0 {vdd}
IB vref ib {ibias}
VCMI cmi 0 {vcmi}
VCMO cmo 0 {vcmo}
* columns: reset level, signal and dark reference
ICB1 vref cb1 {col_ibias}
ICB2 vref cb2 {col_ibias}
ICB3 vref cb3 {col_ibias}
VPDR pdr 0 {vdd}
VPDS pds 0 {vdd - drop}
VPDD pdd 0 {vdd}
VRSTB_OFF rstoff 0 {vdd}
VRSTB_ON rston 0 0
VRS_ON rson 0 {vdd}
VRS_OFF rsoff 0 0
VSAMP samp 0 {vdd}
XCR vdd 0 pdr pr1 rstoff rston rson rsoff colr inp samp cb1 pixel_column
XCS vdd 0 pds ps1 rstoff rston rson rsoff cols inn samp cb2 pixel_column
XCD vdd 0 pdd pd1 rstoff rston rson rsoff cold smd samp cb3 pixel_column
CCOLR colr 0 {ccol}
CCOLS cols 0 {ccol}
CCOLD cold 0 {ccol}
CSMPR inp 0 {csmp}
CSMPS inn 0 {csmp}
CSMPD smd 0 {csmp}
* the reference buffer: 50 Ohm out and 10 pF of decoupling on each reference
EREF refcm 0 smd 0 1
VRP refpi refcm {vref/2 - col_swing/4}
VRN refni refcm {-vref/2 - col_swing/4}
RRP refpi refp 50
RRN refni refn 50
CRP refp 0 10p
CRN refn 0 10p
* clock: PH1 from the start, so that no plate floats in the operating point. Every edge comes 3 ps
* late: on time, the signal run stopped at 542.52 ns (timestep too small) with KLU, at typ and slow
.param skew=3p
VPH1 ph1 0 pulse({vdd} 0 {ph1 - edge + skew} {edge} {edge} {period - ph1 - edge} {period})
VPH1E ph1e 0 pulse({vdd} 0 {ph1 - early - edge + skew} {edge} {edge} {period - ph1 + early - edge} {period})
VPH2 ph2 0 pulse(0 {vdd} {ph1 + tdly2 + skew} {edge} {edge} {ph2 - edge} {period})
VPH2E ph2e 0 pulse(0 {vdd} {ph1 + tdly2 + skew} {edge} {edge} {ph2 - early - edge} {period})
* reset in the first cycle and in the last two (the signal run stops before them)
VRST rst 0 pwl(0 {vdd} {period - edge} {vdd} {period} 0 {tstop - 2*period} 0 {tstop - 2*period + edge} {vdd})
VHI dhi 0 {vdd}
VLO dlo 0 0
VCODE dcode 0 {code > 0 ? vdd : 0}
XDUT vdd 0 inp inn refp refn cmi cmo ib ph1 ph1e ph2 ph2e rst
+ dhi dhi dhi dhi dhi dhi dhi dhi dcode dcode dcode dcode dcode dcode dcode dlo
+ outp outn outp outn sump sumn integrator
* a 1 T shunt at every node, as in the probe bench: without it the dark run's operating point
* of one extraction failed at the fast corner (gmin and source stepping, then the transient op)
.option reltol=1e-4 klu rshunt=1e12

.control
let sum_low_v = 0
let sum_high_v = 0
let col_input = 0
let overload_vd = 0
let overload_sum_v = 0
let sump_rst = 0
let sumn_rst = 0
let outp_rst = 0
let outn_rst = 0
let sump_end = 0
let sumn_end = 0
let outp_end = 0
let outn_end = 0
let col_dark = 0

* measuring points: the end of the last PH2 (before PH2E falls) and of a PH1 in reset (before PH1E falls)
let t_ph2 = 6 * period + ph1 + tdly2 + ph2 - early - 0.2n
let t_reset = ph1 - early - 0.2n
let t_last = 8 * period + t_reset
let t_overload = t_ph2

* dark
alterparam drop = 0
alterparam code = 0
reset
tran 0.5n $&t_last
let sum_mid = (v(sump) + v(sumn)) / 2
meas tran dark_sum find sum_mid at=$&t_ph2
meas tran sump_rst find v(sump) at=$&t_last
meas tran sumn_rst find v(sumn) at=$&t_last
meas tran outp_rst find v(outp) at=$&t_last
meas tran outn_rst find v(outn) at=$&t_last
meas tran col_dark find v(inn) at=$&t_ph2
let const.sum_low_v = dark_sum
let const.sump_rst = sump_rst
let const.sumn_rst = sumn_rst
let const.outp_rst = outp_rst
let const.outn_rst = outn_rst
let const.col_dark = col_dark

* full signal
alterparam drop = $&swing
alterparam code = 1
reset
tran 0.5n $&t_ph2
let sum_mid = (v(sump) + v(sumn)) / 2
meas tran signal_sum find sum_mid at=$&t_ph2
let input_v = v(inp) - v(inn)
meas tran signal_input find input_v at=$&t_ph2
let const.sum_high_v = signal_sum
let const.col_input = signal_input
let balance = 8 + 8 * signal_input / dac_ref
if (balance < 14.5) | (balance > 15.5)
  echo "Error: the signal of $&signal_input V is not balanced by D0 to D14 high"
  quit 1
end

* saturated pixel
alterparam drop = $&sat_drop
alterparam code = 2
reset
tran 0.5n $&t_last
let vd = v(outp) - v(outn)
meas tran overload find vd at=$&t_overload
let sum_mid = (v(sump) + v(sumn)) / 2
meas tran overload_sum find sum_mid at=$&t_overload
meas tran sump_end find v(sump) at=$&t_last
meas tran sumn_end find v(sumn) at=$&t_last
meas tran outp_end find v(outp) at=$&t_last
meas tran outn_end find v(outn) at=$&t_last
let const.overload_vd = overload
let const.overload_sum_v = overload_sum
let const.sump_end = sump_end
let const.sumn_end = sumn_end
let const.outp_end = outp_end
let const.outn_end = outn_end

setplot const
let reset_recovery_v = abs(sump_end - sump_rst)
let others = vector(3)
let others[0] = abs(sumn_end - sumn_rst)
let others[1] = abs(outp_end - outp_rst)
let others[2] = abs(outn_end - outn_rst)
if vecmax(others) > reset_recovery_v
  let reset_recovery_v = vecmax(others)
end
print sum_low_v
print sum_high_v
print col_input overload_vd overload_sum_v
print sump_rst sumn_rst outp_rst outn_rst sump_end sumn_end outp_end outn_end
print reset_recovery_v
.endc
.end
