Integrator common-mode kick in reset
.param ibias=5u
* the column's reset level and the reference common mode, as in the probe bench
.param vin={col_rst} refcm={col_rst - col_swing/4}
* 2 uA for 2 ns into each output
.param kick=2u start=2n width=2n edge=10p
.param kick_end={start + width + edge}
* ratio read N periods into the ringing; a ringing slower than the longest period fails
.param periods=5 longest=50n
* 100 ps gave the waveform of 50 ps within 0.1 % at the fast corner, in half the time
.param look=5n maxstep=100p
* a move under 1 mV is no kick; ringing under 1e-4 of the kick's move is numerical noise
.param least_kick=1m noise_floor=1e-4
.csparam start={start}
.csparam kick_end={kick_end}
.csparam periods={periods}
.csparam longest={longest}
.csparam look={look}
.csparam maxstep={maxstep}
.csparam least_kick={least_kick}
.csparam noise_floor={noise_floor}
.csparam tstop={kick_end + (periods + 3) * longest}
* gmin well under the DC path's 10 pS; the other values are ngspice's defaults, set here so that
* no start file changes them
.option gmin=1e-15 reltol=1e-3 abstol=1e-12 vntol=1e-6 chgtol=1e-14 trtol=7 method=trap
* KLU halves the run at the fast corner, with the same figures to six digits
.option klu

VDD vdd 0 {vdd}
VIB vref 0 {vdd}
IB vref ib {ibias}
VCMI cmi 0 {vcmi}
VCMO cmo 0 {vcmo}
VIN col 0 {vin}
VRP refp 0 {refcm + 0.5}
VRN refn 0 {refcm - 0.5}

* reset state
VPH1 ph1 0 {vdd}
VPH1E ph1e 0 {vdd}
VPH2 ph2 0 0
VPH2E ph2e 0 0
VRST rst 0 {vdd}

XDUT vdd 0 col col refp refn cmi cmo ib ph1 ph1e ph2 ph2e rst
+ vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 0
+ outp outn outp outn sump sumn integrator

* DC path to the summing nodes, 10:1, as in the probe bench
RFP outp sump 100G
RSP sump cmi 10G
RFN outn sumn 100G
RSN sumn cmi 10G

* common-mode kick
IKP 0 outp pulse(0 {kick} {start} {edge} {edge} {width - edge} 1)
IKN 0 outn pulse(0 {kick} {start} {edge} {edge} {width - edge} 1)

.control
save outp outn

* ngspice's stop and resume end the run N + 1 periods into the ringing, a time known only once
* the ringing is seen: the run pauses every look until three crossings of the settled level
* show one period, then runs on to that time.
let reach = kick_end + look
stop when time > $&reach
tran $&maxstep $&tstop 0 $&maxstep
let level = (v(outp)[0] + v(outn)[0]) / 2
let deviation = (v(outp) + v(outn)) / 2 - level
let kick_move = vecmax(abs(deviation))
if kick_move < least_kick
  echo "error: no kick seen, the common mode moved by $&kick_move V"
  quit 1
end

* crossings of the settled level after the kick
let crossings = 0
let search_end = kick_end + 2 * longest
while crossings < 2.5 and reach < search_end
  let reach = reach + look
  delete all
  stop when time > $&reach
  resume
  let deviation = (v(outp) + v(outn)) / 2 - level
  let count = length(deviation)
  let changes = (deviation[1,count-1] gt 0) ne (deviation[0,count-2] gt 0)
  let after = time[1,count-1] gt kick_end
  let crossings = mean(changes * after) * (count - 1)
end
let kick_level_v = level
if crossings < 2.5
  * Under three crossings in two of the longest periods the loop does not ring: the ratio is the
  * largest deviation over the search's last longest period, over the kick's largest move, and the
  * period is printed as zero.
  let size = abs(deviation)
  let late_start = search_end - longest
  meas tran late max size from=$&late_start to=$&search_end > /dev/null
  echo "no ringing: $&crossings crossings of the settled level in $&search_end s"
  let kick_peak_v = kick_move
  let kick_period_s = 0
  let kick_ratio = late / kick_move
else
  meas tran first_crossing when deviation=0 cross=1 from=$&kick_end > /dev/null
  meas tran third_crossing when deviation=0 cross=3 from=$&kick_end > /dev/null
  let period = third_crossing - first_crossing
  if period > longest
    echo "error: ringing period $&period s, longer than the run covers"
    quit 1
  end

  * The windows start at the first crossing, so that each holds whole lobes of the free ringing
  * and neither is read at the kick's own edge.
  let finish = first_crossing + (periods + 1) * period
  delete all
  stop when time > $&finish
  resume
  let deviation = (v(outp) + v(outn)) / 2 - level
  let size = abs(deviation)
  let peak_end = first_crossing + period
  let late_start = first_crossing + periods * period
  meas tran deflection max size from=$&start to=$&first_crossing > /dev/null
  meas tran peak max size from=$&first_crossing to=$&peak_end > /dev/null
  meas tran late max size from=$&late_start to=$&finish > /dev/null
  if peak < noise_floor * deflection
    let kick_period_s = 0
    print kick_period_s
    echo "error: the crossings are numerical noise, $&peak V of ringing after a kick of $&deflection V"
    quit 1
  end
  let kick_peak_v = peak
  let kick_period_s = period
  let kick_ratio = late / peak
end
print kick_level_v kick_peak_v kick_period_s kick_ratio
.endc
.end
