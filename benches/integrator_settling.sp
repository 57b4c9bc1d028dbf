Integrator settling, 40 ns into PH2
* Reset for one cycle; four cycles of a balanced code, which bring the summing nodes from VCMO,
* where the reset leaves them, towards VCMI + REFcm - INcm (about 0.54 of the distance is left
* after each cycle; eight cycles moved them by under 3 mV more at the fast corner); then a step of
* 2 DAC LSBs whose PH2 is held to the end. The value at the end is the settled one. The step goes
* either way: D8 and D9 rise (D0 to D9 high), which lowers OUTP - OUTN, or D6 and D7 fall (D0 to D5
* high), which raises it. Four runs: each step at INcm - REFcm plus and minus a quarter of the
* signal swing, REFcm a quarter of the swing under the column's reset level: INcm at the reset level
* (dark end, +0.25 V) and half the swing under it (full-signal end, -0.25 V). Each run gives its own
* figure, error_falling_dark_pct, error_falling_full_pct, error_rising_dark_pct and
* error_rising_full_pct; error_40ns_pct is the worst of the four, error_falling_pct and
* error_rising_pct the worse end of each step. The summing
* nodes' settled common mode at the two ends gives sum_low_v and sum_high_v, which the post script
* holds to the OTA's saturated input span.
.param ibias=5u swing=1.0 vref=1.0
* the column's reset level at the corner (levels.spice, leash.pixel.sizing)
.param vrst={col_rst}
.param refcm={vrst - swing/4}
.param incm_offset=0.25
.param incm={refcm + incm_offset}
* 1 for the falling step, 0 for the rising one
.param falling=1
* clock: T 100 ns, PH1 43.12 ns, PH2 54.88 ns, Tdly2 1 ns, early phases fall 0.5 ns before
.param period=100n ph1=43.12n ph2=54.88n tdly2=1n early=0.5n edge=0.1n
.param tstep={5*period + ph1 + tdly2}
.param window=40n hold=90n
.param tstop={tstep + hold}
.param tend={tstop - 0.1n}
.csparam tstep={tstep}
.csparam tstop={tstop}
.csparam window={window}
.csparam tend={tend}

VDD vdd 0 {vdd}
VIB vref 0 {vdd}
IB vref ib {ibias}
VCMI cmi 0 {vcmi}
VCMO cmo 0 {vcmo}
VINP inp 0 {incm}
VINN inn 0 {incm}
VRP refp 0 {refcm + vref/2}
VRN refn 0 {refcm - vref/2}
* 6 PH1 pulses, the first from the start so that no plate floats in the operating point
VPH1 ph1 0 pwl(0 {vdd} {ph1 - edge} {vdd} {ph1} 0
+ {1*period - edge} 0 {1*period} {vdd} {1*period + ph1 - edge} {vdd} {1*period + ph1} 0
+ {2*period - edge} 0 {2*period} {vdd} {2*period + ph1 - edge} {vdd} {2*period + ph1} 0
+ {3*period - edge} 0 {3*period} {vdd} {3*period + ph1 - edge} {vdd} {3*period + ph1} 0
+ {4*period - edge} 0 {4*period} {vdd} {4*period + ph1 - edge} {vdd} {4*period + ph1} 0
+ {5*period - edge} 0 {5*period} {vdd} {5*period + ph1 - edge} {vdd} {5*period + ph1} 0)
VPH1E ph1e 0 pwl(0 {vdd} {ph1 - early - edge} {vdd} {ph1 - early} 0
+ {1*period - edge} 0 {1*period} {vdd} {1*period + ph1 - early - edge} {vdd} {1*period + ph1 - early} 0
+ {2*period - edge} 0 {2*period} {vdd} {2*period + ph1 - early - edge} {vdd} {2*period + ph1 - early} 0
+ {3*period - edge} 0 {3*period} {vdd} {3*period + ph1 - early - edge} {vdd} {3*period + ph1 - early} 0
+ {4*period - edge} 0 {4*period} {vdd} {4*period + ph1 - early - edge} {vdd} {4*period + ph1 - early} 0
+ {5*period - edge} 0 {5*period} {vdd} {5*period + ph1 - early - edge} {vdd} {5*period + ph1 - early} 0)
* 5 PH2 pulses, and the last PH2 held on to the end
VPH2 ph2 0 pwl(0 0
+ {0*period + ph1 + tdly2} 0 {0*period + ph1 + tdly2 + edge} {vdd} {0*period + ph1 + tdly2 + ph2} {vdd} {0*period + ph1 + tdly2 + ph2 + edge} 0
+ {1*period + ph1 + tdly2} 0 {1*period + ph1 + tdly2 + edge} {vdd} {1*period + ph1 + tdly2 + ph2} {vdd} {1*period + ph1 + tdly2 + ph2 + edge} 0
+ {2*period + ph1 + tdly2} 0 {2*period + ph1 + tdly2 + edge} {vdd} {2*period + ph1 + tdly2 + ph2} {vdd} {2*period + ph1 + tdly2 + ph2 + edge} 0
+ {3*period + ph1 + tdly2} 0 {3*period + ph1 + tdly2 + edge} {vdd} {3*period + ph1 + tdly2 + ph2} {vdd} {3*period + ph1 + tdly2 + ph2 + edge} 0
+ {4*period + ph1 + tdly2} 0 {4*period + ph1 + tdly2 + edge} {vdd} {4*period + ph1 + tdly2 + ph2} {vdd} {4*period + ph1 + tdly2 + ph2 + edge} 0
+ {tstep} 0 {tstep + edge} {vdd})
VPH2E ph2e 0 pwl(0 0
+ {0*period + ph1 + tdly2} 0 {0*period + ph1 + tdly2 + edge} {vdd} {0*period + ph1 + tdly2 + ph2 - early} {vdd} {0*period + ph1 + tdly2 + ph2 - early + edge} 0
+ {1*period + ph1 + tdly2} 0 {1*period + ph1 + tdly2 + edge} {vdd} {1*period + ph1 + tdly2 + ph2 - early} {vdd} {1*period + ph1 + tdly2 + ph2 - early + edge} 0
+ {2*period + ph1 + tdly2} 0 {2*period + ph1 + tdly2 + edge} {vdd} {2*period + ph1 + tdly2 + ph2 - early} {vdd} {2*period + ph1 + tdly2 + ph2 - early + edge} 0
+ {3*period + ph1 + tdly2} 0 {3*period + ph1 + tdly2 + edge} {vdd} {3*period + ph1 + tdly2 + ph2 - early} {vdd} {3*period + ph1 + tdly2 + ph2 - early + edge} 0
+ {4*period + ph1 + tdly2} 0 {4*period + ph1 + tdly2 + edge} {vdd} {4*period + ph1 + tdly2 + ph2 - early} {vdd} {4*period + ph1 + tdly2 + ph2 - early + edge} 0
+ {tstep} 0 {tstep + edge} {vdd})
VRST rst 0 pwl(0 {vdd} {period - edge} {vdd} {period} 0)
* D0 to D5 high throughout, D6 and D7 high until the step's PH1, and then D6 to D9 high for the
* falling step and all four low for the rising one
VHI dhi 0 {vdd}
VLO dlo 0 0
VSTEP dst 0 pwl(0 0 {tstep - ph1/2} 0 {tstep - ph1/2 + edge} {falling*vdd})
VDOWN dsd 0 pwl(0 {vdd} {tstep - ph1/2} {vdd} {tstep - ph1/2 + edge} {falling*vdd})
* time points exactly at the window's end and at the settled value, where the figure is read
VMARK mark 0 pwl(0 0 {tstep + window} 0 {tend} 0 {tstop} 0)
RMARK mark 0 1k
XDUT vdd 0 inp inn refp refn cmi cmo ib ph1 ph1e ph2 ph2e rst
+ dhi dhi dhi dhi dhi dhi dsd dsd dst dst dlo dlo dlo dlo dlo dlo
+ outp outn outp outn sump sumn integrator

* KLU took a fast-corner run from 292 s to 148 s of CPU, 5 % off at typ; the error figure moved by
* 0.2 % (fast) to 1.9 % (typ) of itself, the spread that the print step also gives
.option reltol=1e-5 klu
.control
let runs = 0
let falling_dark = -1
let falling_full = -1
let rising_dark = -1
let rising_full = -1
let sum_low_v = 0
let sum_high_v = 0
foreach offset 0.25 -0.25
  foreach falling 1 0
    alterparam incm_offset = $offset
    alterparam falling = $falling
    reset
    * 1 ns between printed points, ngspice's own steps from its error control; 0.1 ns gave the
    * same figure within 2 % at typ and fast in twice the time
    tran 1n $&const.tstop
    let vd = v(outp) - v(outn)
    meas tran v_start find vd at=$&const.tstep
    let t40 = const.tstep + const.window
    meas tran v_40 find vd at=$&t40
    meas tran v_end find vd at=$&const.tend
    meas tran sum_cm find v(sump) at=$&const.tstep
    * settled common mode of the summing nodes, for the saturated input span of the post script
    let sum_mid = (v(sump) + v(sumn)) / 2
    meas tran sum_settled find sum_mid at=$&const.tend
    * a step far from 2 LSBs (0.25 V) down for the falling step and up for the rising one means a
    * broken run, never a figure
    let expected = 0.25 - 0.5 * $falling
    if abs(v_end - v_start - expected) > 0.05
      echo "Error: the output stepped by $&v_end V from $&v_start V, not by $&expected V"
      quit 1
    end
    let left = 100 * abs(v_40 - v_end) / abs(v_end - v_start)
    * each run's own figure, by its step and end
    if $falling = 1
      echo "INcm - REFcm = $offset V, output falls: $&left % left at 40 ns, step to $&v_end V from $&v_start V, summing node $&sum_cm V, settled common mode $&sum_settled V"
      if $offset > 0
        let const.falling_dark = left
      else
        let const.falling_full = left
      end
    else
      echo "INcm - REFcm = $offset V, output rises: $&left % left at 40 ns, step to $&v_end V from $&v_start V, summing node $&sum_cm V, settled common mode $&sum_settled V"
      if $offset > 0
        let const.rising_dark = left
      else
        let const.rising_full = left
      end
    end
    if const.runs = 0
      let const.sum_low_v = sum_settled
      let const.sum_high_v = sum_settled
    end
    if sum_settled < const.sum_low_v
      let const.sum_low_v = sum_settled
    end
    if sum_settled > const.sum_high_v
      let const.sum_high_v = sum_settled
    end
    let const.runs = const.runs + 1
  end
end
setplot const
* four runs, two steps at two ends, or no figure
if runs <> 4
  echo "Error: $&runs runs, not four"
  quit 1
end
if falling_dark < 0 or falling_full < 0 or rising_dark < 0 or rising_full < 0
  echo "Error: a step at one end has no figure"
  quit 1
end
* the worse end of each step, and the worst of the four
let error_falling_pct = falling_dark
if falling_full > falling_dark
  let error_falling_pct = falling_full
end
let error_rising_pct = rising_dark
if rising_full > rising_dark
  let error_rising_pct = rising_full
end
let error_40ns_pct = error_falling_pct
if error_rising_pct > error_falling_pct
  let error_40ns_pct = error_rising_pct
end
let error_falling_dark_pct = falling_dark
let error_falling_full_pct = falling_full
let error_rising_dark_pct = rising_dark
let error_rising_full_pct = rising_full
print error_40ns_pct error_falling_pct error_rising_pct
print error_falling_dark_pct error_falling_full_pct error_rising_dark_pct error_rising_full_pct
print sum_low_v
print sum_high_v
.endc
.end
