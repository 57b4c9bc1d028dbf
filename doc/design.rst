Design of the readout
=====================

The first integrator of the column modulator is built around a fully differential telescopic
OTA. This document describes the loop and the OTA as they are built now, and the rules that the
parts still to come must keep.

Loop and clock
--------------

The modulator keeps the second-order hybrid loop of "An 11 mW 79 dB DR ΔΣ modulator for ADSL
applications" (section 2) with its coefficients, a1 = a2 = b1 = c2 = 1 and b2 = c1 = 1.6, at
OSR 32 with a 17-level quantizer. With c2 = 1, c1 = b2 and b1 = 1 the signal transfer function
is 1, and the NTF denominator is z² - 0.4 z + 0.4, so its poles lie at 0.2 ± j0.6.

Everything LEASH sizes starts from specs/readout.toml. ``python -m leash check
specs/readout.toml`` reads it (``leash.spec``), refuses a missing, unknown or mistyped key, and
then runs the four invariants (``leash.check``) before anything is sized:

.. list-table::
   :header-rows: 1

   * - Invariant
     - Rule
     - Result for the committed spec file
   * - STF equals 1
     - c2 = 1, c1 = b2, b1 = 1, each within 1e-9
     - holds
   * - Clock budget
     - PH1 = T/2 - Tdly2 - Tdly, PH2 = T/2 - Tdly2 + Tdly with Tdly = borrow (T/2 - Tdly2);
       both positive; the settling window plus the comparators' fifth of PH2 inside PH2
     - survey 43.12 ns and 54.88 ns, slow-scan 175.12 ns and 222.88 ns
   * - Noise
     - 5kT/(Cs OSR) ≤ ktc_share × budget² at the hottest corner
     - Cs ≥ 0.3577 pF per side at the slow corner (85 °C)
   * - Kit grid
     - sizes on the 5 nm grid and inside the model and PCell ranges (``leash.grid``); the check
       draws the unit capacitor of the smallest Cs and the photodiode as square cap_cmim
     - 3.81 µm and 2.53 µm squares

Note that at survey the window fits only from a borrow of 1/49 up: at zero borrow PH2 is 49 ns,
and 40 ns plus its fifth is 49.8 ns. The reference's 12 % borrow leaves 3.9 ns to spare.

Behavioural loop
----------------

``python -m leash loop specs/readout.toml --config survey`` (and ``slow_scan``) runs the loop
equations in numpy and writes build/CONFIG/loop.md and loop_psd.png. Each run has 65536 points
after 512 of warm-up, a coherent sine in bin 257 and a periodic Hann window, and counts the band
from 20 Hz to fs/(2 OSR). One pass of the time loop carries every amplitude and every variant as
a vector of lanes, so a report takes about 12 s on one core.

The ideal loop's peak SQNR (doc/figures, the loop's table) stands beside the reference's 88 dB,
which is never used as a pass mark. build/CONFIG/loop.md gives the integrators' swing at the
overload level of 0.9 and the first integrator's largest step in one cycle, under the 2 LSB step
of the settling bench.

The non-ideal runs give only the first integrator circuit effects: finite OTA gain as a leaky
integrator, linear settling from an initial error of k steps (with slewing where the initial
slope exceeds the tail current over C_L,eff) for the time that PH2 leaves after the comparators,
two events of differential kT/C noise per cycle at 85 °C, and unit-capacitor mismatch from the
kit's cap_cmim model (1 %·µm over the unit's side) with a fixed seed. The integrator is the
sized one of build/CONFIG/sizes.json at the corner that binds its settling (slow), with its DC
gain at the gain row's 60 dB rather than its predicted 71 dB, so that the loop shows the least
gain the rows allow. Its capacitors, β, τ and k, the SNDR of each non-ideality alone and of all
four, and the borrow study are in doc/figures/survey.rst and doc/figures/slow_scan.rst, which
``make figures`` writes from the build (tests/test_figures.py fails when they differ from it).

Mismatch of the 16 units dominates. D[15:0] takes the units in thermometer order, so the DAC's
static error reaches the output unshaped as harmonics. DWA, which would shape it, belongs to the
next release. The sized integrator's units are larger than the survey estimate's 25 fF and
match better. With this OTA the borrow hardly moves the SNDR: the error of a 2 LSB step falls
with the borrow, and settling alone costs nothing measurable at any of them (the borrow table). The borrow matters for the
settling row and for the clock invariant, which fails at zero borrow, more than for the loop's
SNDR. Slow-scan, with four times the time, settles fully at every borrow.

Two second checks stand behind these figures. The pure second-order loop (b2 = c1 = 2) gives
81.8 dB at -6 dBFS against 82.2 dB from 6.02 N + 1.76 - 12.9 + 50 log10(OSR), and the spectrum
routine reads a sine with added white noise within 0.5 dB of the hand value
(tests/test_loop.py). The kT/C lane agrees with the quantization noise plus 2n kT/(Cs OSR) within
0.5 dB, and the mismatch lane agrees with the ideal output less the DAC's static error at each
code within 1.5 dB.

Telescopic OTA
--------------

The signal path is an NMOS input pair (M1, M2) under NMOS cascodes (M3, M4), loaded by PMOS
cascodes (M5, M6) on split PMOS current sources, with an NMOS tail (M9). The inverting output
OUTN sits on M1's side, so OUTP - OUTN follows INP - INN. Each load is split: all its 2.5 µA
units but two (M7, M8) take a fixed gate VBP, and two CMFB units (M10, M11) take the CMFB node
(one at slow-scan).

The output common mode is held by a continuous-time CMFB amplifier of two NMOS pairs. MC1 and
MC2 compare SENP with VCMO, MC3 and MC4 compare SENN with VCMO, and the VCMO halves' drains meet
at the diode MC8, whose gate drives M10 and M11, of the same size as MC8. When the outputs
rise, less current reaches MC8, its gate rises, and M10 and M11 give less current. The CMFB node
therefore carries three small gates rather than the whole load's, which puts its pole far above
every crossing of the common-mode loop (Common-mode loop, below). SENP and SENN are ports of
their own, so that a bench can cut the common-mode loop apart from the differential one; every
bench here joins them to OUTP and OUTN.

Bias comes from IBIAS, sunk by the diode MB0, whose gate is the IBIAS port itself. MB0's
mirrors feed the tail, both CMFB tails, the PMOS cascode bias and VBP; the NMOS mirror unit is
4 µm / 2 µm, twice the PMOS unit's width, which lowers the tail's VDSsat. The PMOS cascode gate
VBPC is the gate of a long diode (MB2, 2 µm / 6 µm) at the loads' current density, which leaves
at least 0.4 V across the loads at every corner, 0.15 V or more beyond their VDSsat (DR-23). A narrow diode would do the same, but the
tables, drawn with 5 µm fingers, predict a 0.6 µm device's VSG about 45 mV wrong. MB3 mirrors
MB2 into two stacked NMOS diodes (MB4 on MB5) that set the NMOS cascode gate VBNC; MB4's length
sets how high the pair's drains sit, and with it the top of the span over which the pair stays
saturated (step 8 of the sizing). VBP is the gate of a PMOS unit (MB7) whose drain sits behind a
cascode at VBPC (MB8), so that it works at the loads' VSD, fed by an NMOS unit (MB6) behind a
cascode at VBNC (MB9); without the two cascodes the fixed units' current missed the tail's by
enough to move the outputs 66 to 80 mV off VCMO (probe bench runs on a trial netlist with one
CMFB unit), with them 21 to 22 mV, and with two CMFB units 8 to 10 mV (Results).

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - VDD, VSS
     - supply
     - 3.3 V and ground
   * - INP, INN
     - input
     - differential input, common mode near VCMI
   * - OUTP, OUTN
     - output
     - differential output
   * - SENP, SENN
     - input
     - CMFB sense, joined to OUTP and OUTN outside the cell
   * - VCMO
     - input
     - output common-mode reference, the sizing's choice (sizes.json, levels)
   * - IBIAS
     - input
     - 5 µA reference current, sunk by the cell

Common-mode loop
----------------

The first design drove the whole load from the CMFB node and was unstable (DR-16). An AC run of
its probe bench's common-mode voltage injection at the fast corner, with the transfer from OUTP
to each node split stage by stage, names the node that carries the phase loss. The CMFB node
was a 2 µm / 2 µm diode on the gates of both 20 µm² loads: gm 13.8 µS over 150 fF of gates, a
pole at 14.6 MHz by the operating point's small-signal values and at 13.8 MHz by the AC run
(-45° of OUTP to CMFB), under every crossing. The PMOS cascode's source, the CMFB pairs' source
node and the tail node lag little, and the IBIAS node, which the tail and the CMFB tails share,
moves by 0.8 % to 2.3 % of the output at the crossings, held by its diode. The CMFB node carries
the phase loss.

.. list-table:: The first design's common-mode loop at the fast corner (VCMO 1.6 V; probe bench
   and AC runs of its voltage injection; lag of each stage at the crossing, from its phase at DC)
   :header-rows: 1

   * - State
     - Crossing
     - Margin
     - CMFB node (pole 13.8 MHz)
     - PMOS cascode source and loads
     - CMFB pairs' source
     - Tail node
   * - PH2
     - 28.8 MHz
     - 20.1°
     - 66.2°
     - under 3°
     - 0.9°
     - 0.0°
   * - PH1 hold
     - 65.0 MHz
     - 4.5°
     - 81.2°
     - 11.1°
     - 1.1°
     - 0.7°
   * - PH1 hold, second stage's load
     - 32.6 MHz
     - 17.6°
     - 67° by the pole alone (not run)
     - not run
     - not run
     - not run
   * - Reset
     - 70.2 MHz
     - -2.9°
     - 81.5°
     - 17.5°
     - 1.1°
     - pair in triode (DR-21), not a stage

Reset and PH1 hold have two to three times PH2's crossing, because Cf's other plate then sits on
the small summing node. Three arrangements were tried on the first OTA at the fast corner
(design review, DR-16): feed-forward capacitors from the sense inputs to the CMFB node, a lower
gain CMFB amplifier with a low-impedance output, and a split load. The split load is adopted:
the CMFB node sees one unit's gate on each side and its diode's, so its pole rises by more than
the loop gain falls, and nothing is added to OUTP and OUTN (DR-18).

The sizing (step 7) predicts each state's crossing and margin from the tables, for both loops.
The common-mode loop's transconductance is the CMFB pair's gm times the CMFB unit's gm over the
diode's; its load in each state is the capacitance on each output in the common mode: Cf in
series with the summing node and the sampling capacitors in PH2, Cf in series with the summing
node in PH1 hold (and the second stage's 0.31 Cs with its load), the summing node in reset, each
with the output's own junctions, overlaps and the CMFB sense gate. The tables hold each device's
junction capacitance (cjd) and gate overlap (cgdol) beside the intrinsic ones, because without
them the predicted crossings of PH1 hold and reset came out up to 2.2 times the probe's. The
non-dominant poles are the CMFB node, the CMFB pairs' source and the PMOS cascode's source; the
differential loop has only the NMOS cascode's source, because the PMOS cascode's source carries
no differential signal (the load gates sit at VBP and at the CMFB node). Each crossing is where
the single-pole gain, rolled off further by those poles, falls to 1, and the margin is 90° less
the poles' lag there. In the common mode the tail node follows the inputs and bootstraps the
pair's gate-source capacitance, though not wholly at the crossings: half the pair's cgg counts,
a share set from the sign-off's probe run at commit c23c1ed (none of it, or all of it, put PH1
hold's crossing at the fast corner 39 % low or 78 % high). In the CI run at commit e56e173 the
common-mode predictions lie within 13 % of the probe's crossings and within 9° of its margins,
reset's margin the farthest (70.8° predicted against 79.7° at slow). The step takes, of the CMFB units (4/2, 2/1 and
2/0.5 µm, each used twice on each side at survey and once at slow-scan) and the CMFB pairs (4/1
down to 1/4 µm, the longer ones added for the sense range), the quietest unit and the strongest pair whose poles lag at most 23° at the
highest crossing of any state at every corner, 7° inside the 30° budget (DR-19), whose PH2
crossing puts 1.5 of the loop's time constants into the settling window at every corner (6.0
MHz at survey), so that the common-mode kick at the start of PH2 has died down by the window's
end (the slow settling tail, DR-16), and whose sense pairs hold the common mode over the swing
(below). The search keeps only designs whose predicted differential
margin is at least 65° in every state. The report holds each state's crossing within 25 % and its margin within 15° of the
sign-off's probe run (tests/test_report.py, with a factor of 1.5 either way failing). The
differential crossings came out 18 to 26 % above the probe until the integrator's summing, top
and reset switches were counted on the summing node (``leash.ota.sizing.switch_cp_pf``, once the
switches are sized; DR-24); with them every crossing of both loops lies within 15 % of the
probe at every corner (the probe bench on the schematic at each corner, commit of this change).
The common-mode loop leaves the switches out: its fitted share of the pair's cgg stands in for
them, because step 7 runs before the switches exist.

Common mode over the swing
~~~~~~~~~~~~~~~~~~~~~~~~~~

The CMFB holds the sum of the sense pairs' currents, not the output common mode. Each pair
compares one output with VCMO; while both pairs are linear, a differential output moves no
current into the CMFB diode, and the CMFB node stays where the loads need it. A sample whose
loads need a little more or less current than the matched design leaves both pairs unbalanced
at rest, and then their curvature moves the common mode with the square of the swing; near full
steering the move grows steeply, and beyond it the common mode is held by nothing. Where it
falls, the lower output meets the NMOS cascode's floor and the gain drops under 60 dB; where it
rises, the PMOS side has room and the gain holds. That is why the swing over mismatch fell into
clusters at commit 4cec52a (1.32 to 3.49 Vppd over the 20 samples, against 2.84 to 4.03 Vppd at
the corners): the sense pairs' range, not the output stage, set it (DR-23).

A pair counts as fully steered where the two pairs together keep a quarter of their balanced
common-mode transconductance, gm1 gm2 / (gm1 + gm2) of each side (``leash.integrator.states.sense_range``,
from the tables at each device's own current and source voltage). benches/ota_sense.sp measures
the same: it drives SENP and SENN apart by ±x with one volt of AC common mode on both, holds the
outputs at VCMO, and reads the AC at the CMFB node against its value at x = 0; the report holds
the two within 10 %, and tests/test_benches.py within 3 % at typ.

.. list-table:: Sense range on each side against the swing row's single-ended swing (0.30 V at
   1.2 Vppd, 0.375 V at the 1.5 Vppd aim). Predicted from the tables; measured by
   benches/ota_sense.sp on the schematic (the 2/4 µm pairs in the report of the CI run at commit
   e56e173, the 2/2 µm pairs in leash's own runs of commit 4cec52a's sizes)
   :header-rows: 1

   * - Sense pairs
     - typ
     - slow
     - fast
   * - 2/2 µm (commit 4cec52a), predicted
     - 0.321 V
     - 0.366 V
     - 0.283 V
   * - 2/2 µm, measured
     - 0.321 V
     - 0.368 V
     - 0.279 V
   * - 2/4 µm (today), predicted
     - 0.436 V
     - 0.497 V
     - 0.383 V
   * - 2/4 µm, measured
     - 0.443 V
     - 0.505 V
     - 0.387 V

The swing bench prints every step's outputs, common mode and CMFB node. On the worst of the
20 samples of commit 4cec52a's design (typ, signoff's default draw, sample 20, seed 20; ``signoff
sim`` of the swing bench on the schematic) the CMFB node never moves while the common mode falls
and the gain follows it:

.. list-table:: Swing sweep of sample 20, 2/2 µm sense pairs, VCMO 1.40 V (typ)
   :header-rows: 1

   * - Differential output
     - Gain at 1 Hz
     - Output common mode
     - CMFB node
   * - 0
     - 72.1 dB
     - 1.381 V
     - 2.3775 V
   * - 0.4 V
     - 71.2 dB
     - 1.374 V
     - 2.3775 V
   * - 0.5 V
     - 70.1 dB
     - 1.366 V
     - 2.3775 V
   * - 0.6 V
     - 66.6 dB
     - 1.349 V
     - 2.3775 V
   * - 0.644 V (end of the linear swing)
     - 60.4 dB
     - 1.319 V
     - 2.3775 V
   * - 0.7 V
     - 55.3 dB
     - 1.312 V
     - 2.3775 V

The swing bench prints cm_drop_v, the common mode's largest fall under its rest level over the
steps inside the swing, cm_rise_v its largest rise, and cm_departure_v the greater. The row
output_cm_drop (and its _mc twin) holds the fall to 0.08 V: the room that the NMOS cascodes leave
under the lower output at the swing row's ends at the slow corner, VCMO less 0.3 V less the
cascode's drain floor (X1, its VDSsat and 0.05 V), which the sizing predicts as cm_drop_room_v
(0.080 V slow, 0.095 V typ, 0.110 V fast); tests/test_sizing.py holds the row's bound under
that room. The rise is printed and not held: beyond the sense range the matched design's common
mode rises, 0.44 V at typ over a 3.5 Vppd swing, with the gain intact, since the PMOS side keeps
0.6 V of room at the row's ends.

Step 7 now also asks the sense range at every corner to be 1.2 times the swing row's
single-ended swing plus three sigma of the pair's offset from the kit's VT mismatch (A = 7 mV µm,
``leash.mismatch``), 0.370 V for 2/4 µm pairs, and the sense tail to keep 0.05 V beyond VDSsat at
that range's end, where the VCMO side carries the whole tail. Longer pairs steer over a wider
range but sit lower on the tail: the headroom at the slow corner, not the range, limits them,
and VCMO rises to 1.45 V for it (step 8 takes no VCMO at which the sense tail would leave
saturation). The slower common-mode loop (PH2 crossing 6.4 MHz at slow, 9.7 MHz at fast) puts 1.6
of its time constants into the window, and the step now asks 1.5 (6.0 MHz). The swing that step
8 weighs is the one the CMFB holds: the common mode at its rest level, the swing ending at the
sense range; held, the NMOS cascode sets the lower output's floor, so the swing grows with VCMO.

gm/ID tables
------------

LEASH sizes from tables that it builds from the kit's models (``leash.gmid``). ``python -m leash
tables specs/readout.toml`` writes one ngspice deck per corner of the spec file, loading
cornerMOShv.lib and cornerCAP.lib once with the corner's process and capacitor sections. Each deck
holds one sg13_hv_nmos and one sg13_hv_pmos of 5 µm in one finger for every length (0.45 µm to
8 µm, and 0.40 µm for the PMOS) and every VSB from 0 to 3.0 V in 0.5 V steps, and sweeps VGS
from 0 to 3.6 V in 25 mV steps inside VDS from 0.05 to 3.6 V in 41 steps of 88.75 mV; the
finer VDS steps follow a pair that sits 0.2 V from the edge of saturation when the summing nodes
are a quarter of the swing high. The devices share
their gate and drain nodes, and each bulk sits at -VSB (NMOS) or +VSB (PMOS), so one nested DC
analysis covers the whole grid. Two cap_cmim of equal area and unequal perimeter give the
capacitance per area and per perimeter. The runs go through spicelib, one worker per corner,
side by side; in the clean-clone CI run at commit 4800b8d they took 32 to 38 s a corner
(build/gmid/CORNER.npz), and the whole of make all 187 s.

A lookup (``gmid.Table.lookup``) returns any quantity per µm of width at a given length, VDS and
VSB, against gm/ID, ID/W or VGS. It finds the quantity on each of the eight surrounding grid
curves at the same ID/W and interpolates between them, which follows the inversion level across
the coarse VSB steps; a gm/ID is first turned into the ID/W that gives it. A query outside the
grid is an error that names the quantity and its value. Interpolating at a fixed VGS is much
worse: the current moves exponentially with VSB between the 0.5 V steps, and a device at an
off-grid VSB and length misses the simulated current by 3 to 14 % (tests/test_gmid.py, listed as
``miss:operating_point_matches_table``). The sizing therefore looks every device up at its own current.

Sizing
------

``python -m leash size specs/readout.toml --config survey`` (and ``slow_scan``) runs the sizing
steps of the OTA over every corner (``leash.ota.sizing``). ``predict`` works out one corner's
operating point from its table: the IBIAS diode, the mirror currents at their own drain
voltages, the cascode bias diodes, the tail and cascode nodes at the benches' VCMI and VCMO
(1.15 V and 1.3 V while the search runs, then step 8's), the loads' VBP part and their CMFB unit,
and then the small-signal figures, the noise and the
settling of the integrator around the OTA. ``size`` searches the design and keeps, at each step,
the corner where the figure is worst:

1. Cs per side starts from the noise invariant (0.358 pF at 85 °C), 16 square unit cap_cmim,
   and grows in 0.25 µm steps of the unit's side. Cf equals Cs.
2. The pair's gate area is the least, for each pair length from 0.6 µm to 3 µm, whose
   predicted in-band noise meets 80 % of the noise row (NOISE_MARGIN). The prediction uses the noise bench's own
   terms: the OTA's input-referred noise from the tables' sid and sfl (both pair devices and both
   PMOS loads, each load's VBP part and CMFB unit), times the noise gain (Cs + Cf + Cp)/Cs, added
   in power to 2n kT/(Cs OSR) with n = 2 at the corner's temperature and capacitor corner. Flicker
   noise falls as 1/f for the NMOS and as 1/f^1.152 for the PMOS (the kit's efo), which a .noise
   run of one device of each kind reads back; counted as 1/f, the PMOS loads' share came out 23 %
   high against the OTA's noise bench.
3. to 5. β = Cf/(Cf + Cs + Cp) with Cp the pair's cgg and 20 fF of wiring, C_L,eff = C_L + Cf
   (1 - β) with C_L = 80 fF, k from the capacitors, and τ = C_L,eff/(β gm1) with 5 % of τ given
   to the PH2 switches. The tail is the least number of 2.5 µA units whose error after the window,
   linear settling from k steps with slewing at the tail current, is at most half the row's limit.
6. The cascodes take the shortest length whose gain is at least 10 dB above the row, whose
   swing is 1.25 times the row's, and whose predicted differential margin is at least 65° in
   every loop state. The PMOS cascode bias diode is 2 µm wide, and its length is the shortest
   that leaves 0.4 V across the PMOS loads at every corner (0.3 V left them 0.04 V beyond their
   VDSsat at slow, DR-23). The CMFB tails and the other bias
   branches are one 2.5 µA unit each.
7. The CMFB unit and the CMFB pair, by the common-mode loop's lag budget (Common-mode loop).
8. After the switches, VBNC, VCMO and VCMI (``leash.integrator.sizing.choose_levels``). Each corner's
   saturated span is worked out from the tables: its top where the pair keeps 0.05 V beyond its
   VDSsat (2 ID/gm) under the cascode's source, its bottom where the tail does. The settled
   summing-node levels at the two ends of INcm - REFcm are VCMI plus ±0.25 V scaled by
   Cs/(Cs + Ctp), Ctp the top and summing switches' junctions, and raised by the summing switch's
   gate charge, all of which the top plates take as it opens, less half the top switch's, whose
   other half goes to VCMI; the summing switch's charge falls as the level rises, which draws the
   ends together. MB4 takes the shortest length (2 µm wide) whose spans hold the settled levels
   of every corner with 0.05 V to spare for some VCMI; VCMO is, on a 0.05 V grid inside every
   span with 0.05 V to spare (the reset state puts the summing nodes there, DR-21), the one
   farthest inside whose worst held swing (Common mode over the swing) is at least 1.25 times the
   row's and nine tenths of the best candidate's; VCMI, on a 10 mV grid, the one whose least distance of the settled
   levels inside the spans is greatest. Both go to sizes.json (levels), and ``leash netlist``
   writes them to build/CONFIG/netlist/levels.spice as .param lines, which every bench takes
   through signoff's [spice] include and leash's own runs through their header.

Among the designs that meet every step, the one with the least current wins, and a larger Cs must
save at least a fifth of a unit. Slow-scan keeps at least survey's pair area, because its band
starts at the same 20 Hz. The CMFB shares are tried in turn, two units of each load first; at
slow-scan, whose current row is 30 µA, two do not fit and one is kept. The search took 26 s for
survey and 39 s for slow-scan on one core before the CMFB's split (run alone at commit cd5e1e8);
its time in today's CI run is in doc/ci_cost.rst. Each table keeps its answers by their exact
arguments, since the search asks the same lookup about two times in three, which took it from
56 s and 94 s with the same sizes.json to the byte. Each step's choice and the binding corner of each figure are printed, and build/CONFIG/
sizes.json holds every device with its nets, the capacitors, each corner's predicted figures
and the binding corners. Every size is on the 5 nm grid and inside the model and PCell ranges
(``leash.grid``).

The sized OTA and integrator of each configuration, with each corner's predicted figures, are in
doc/figures/survey.rst and doc/figures/slow_scan.rst.

The pair is large: the noise row, with the kT/C term of the smallest Cs that the search allows
and the noise step aiming at 80 % of the row, asks for little flicker noise, and the predicted
differential margin of 65° in PH1 hold and reset, where the crossing is three to four times
PH2's, asks for a pair of moderate gm/ID. The halved pair's predicted gain at the two input
common-mode ends stays above the row, so the gain entry of the planted input-pair fault cannot
catch it (DR-9); its predicted settling error at the slow corner is under the 0.05 % row too
(sizes.json, halved_dc_gain_db and halved_error_pct). The report runs the
gain bench on the halved pair's schematic and holds the prediction to it within 3 dB.

First integrator
----------------

The integrator (build/CONFIG/netlist/integrator.spice, written by ``leash.integrator.netlist`` from
sizes.json) holds the OTA, 16 unit cap_cmim per side that sample the input in PH1 and serve as
the DAC in PH2, and one feedback capacitor of 16 units per side. Sampling is bottom-plate: the
top plates of a side's units form one node, which goes to VCMI on PH1E and to the summing node
on PH2E, so the summing-node switches open before the driven ones. Each unit's bottom plate goes
to its input on PH1 and, in PH2, to REFP or REFN by its D bit: a NAND of PH2 with D and one with
D's complement, each with an inverter, give both gate polarities of the two CMOS reference
switches, and one gating block serves a bit's P and N units. D high takes the P unit to REFP and
the N unit to REFN. The summing node of the INP side drives the OTA's INN input, so that its
output OTAP comes back through Cf to the same node. A reset switch lies across each Cf; only
PH1's complement is made inside the cell, because every other switch is NMOS or gated. The cell
has no element other than sg13_hv_nmos, sg13_hv_pmos, cap_cmim and the ota subcircuit; the
device counts are in doc/figures.

The sizing (``leash.integrator.sizing.size_switches``) gives each switch the largest on-resistance
that its time-constant target allows, read from the tables at VDS = 50 mV over the voltages
that the switch passes at each corner (from VCMI, VCMO and the column's level), and keeps the
worst corner. The PH2 charge path, the unit reference switches with one unit and the
summing-node switch with all 16, shares 5 % of τ at the slow corner, half each. The input and
top-plate switches together settle the sample with a time constant of a tenth of PH1, and the
reset switch clears Cf in the same time. The top-plate switch is at least as wide as the
summing switch, whose gate charge, as it opens, raises the settled summing-node level; the top
switch's, as it opens, takes part of it back (at the fast corner a 1.07 µm top switch left the
settled levels at 1.122 V to 1.533 V and one as wide as the 32.6 µm summing switch at 1.056 V to
1.457 V, trial runs of the settling bench at VCMI 1.1 V). The sizing sizes the switches at the
search's starting levels, chooses the levels (step 8), sizes the switches again at those levels
and chooses the levels again. The reset switch is NMOS only: its lower end, from which an NMOS
conducts, never rises above VCMO, and a PMOS half would put an NWell junction on the summing
node, whose leakage shot noise the static noise bench integrates on Cf (2 × 19 µVrms of output
noise at the slow corner in a trial with a CMOS reset switch).

Every switch is 0.45 µm long. Their widths, the levels each passes, their on-resistance at the
worst corner against its target, and Cp and τ with and without the switches' capacitance are in
doc/figures.

The column's reset (dark) level at each corner comes from the pixel column's sizing (below),
and the integrator's benches take it from levels.spice as ``col_rst``, picked by the corner's
supply. REFcm is the level less a quarter of the 1 V signal swing, and INcm is the level (dark)
or the level less half the swing (full signal), so INcm - REFcm is ±0.25 V.

Pixel column
------------

The pixel column (build/CONFIG/netlist/pixel_column.spice, written by ``leash.pixel.netlist``)
holds two pixels on one column line, the column's current source and its sample switch. Each
pixel is an sg13_hv_pmos reset that takes the photodiode node fully to VDD, a cap_cmim of
pd_cap_ff standing in for the photodiode (bottom plate on VSS), an sg13_hv_nmos source follower
and an sg13_hv_nmos row-select device between the follower's source and the line. The benches
read pixel 0, and pixel 1 stands on the same line at its reset level, unselected, as every other
row of a real column would (DR-13). The column's current is a long NMOS mirror of four units fed
from IBIAS, and a CMOS switch with its own gate inverter samples the line onto SMP. The line's
capacitance (column_rows × column_cap_per_row, 1.024 pF) and the sample load are bench elements.

.. list-table:: Ports of pixel_column
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 3.3 V and ground
   * - PD0, PD1
     - inout
     - photodiode nodes of pixels 0 and 1 (the benches drive or leave them)
   * - RSTB0, RSTB1
     - input
     - reset of each pixel to VDD, active low
   * - RS0, RS1
     - input
     - row select of each pixel, active high
   * - COL
     - inout
     - the column line
   * - SMP
     - output
     - the sampled line, to the integrator's INP or INN
   * - SAMP
     - input
     - sample switch closed while high
   * - IBIAS
     - input
     - column bias current in, a quarter of the column current

The sizing (``leash.pixel.sizing``) runs after the OTA's and takes one side's sampling
capacitance as its sample load (0.50 pF at survey). In PH1 the extracted integrator's input puts
more than that on the column, 1.13 pF at typ and up to 1.18 pF over the corners against
0.64 pF on its schematic (Bottom-plate lines), and the closed-loop readout bench judges the
column with that load. The column current is first set by the slew of the line and the sample
load through the whole swing in 40 % of the read window. The follower and the row-select device
are then sized together. Every candidate (follower L from 0.45 to 1 µm, gm/ID from 6 to 14 at
mid-swing, select width one to four times the follower's) is solved through the swing at every
corner from the tables: the follower's source from its current at that source's VDS and VSB, and
the line from the select device's current, taken as a resistor under the tables' least VDS. The
smallest gate area whose gain at mid-swing stays at 0.82 or more and whose endpoint INL stays at
0.3 % or less at every corner wins (rows of 0.8 and 0.5 %, less the tables' interpolation). A
falling step slews the line at I/C until it is I/g from its end and then settles with τ = C/g,
g being the follower and select device in series; if it does not reach a quarter of the settling
row within the window, the current steps up by 0.25 µA. The sample switch's worst on-resistance
over the line's levels times the sample load, and the reset's over the swing times the
photodiode, are each held under a tenth of the window. The current source keeps 0.1 V beyond
VDSsat at the lowest line level. Each worst corner is printed and kept in sizes.json, and the
sizes, levels and predictions are in doc/figures. The column's reset and full-signal levels per
corner go to levels.spice (``col_rst``, ``col_sig``) with its bias current and loads, and set the
integrator's switch ranges in place of the earlier estimate.

The pixel benches (signoff/pixel_column_survey.toml) read pixel 0 through its row select with
pixel 1 reset and unselected on the line, the sample switch closed onto the sample load.

.. list-table:: Pixel column benches
   :header-rows: 1

   * - Bench
     - Deck
     - What it prints
   * - follower
     - benches/pixel_follower.sp
     - A DC sweep of PD0 from VDD less the swing up to VDD in 100 steps. gain is the slope at
       mid-swing over ±50 mV; inl_pct is the largest distance of the line from the straight line
       through the sweep's ends, in % of the output span
   * - column
     - benches/pixel_column.sp
     - PD0 steps down by the swing and back up 4 µs later (1 ns edges). settle_error_1us_pct is
       the largest error of the line and of the sample 1 µs after either step, against the level
       4 µs after it, in % of the step; settle_error_500ns_pct is the sample's at half the window
   * - supply
     - benches/pixel_supply.sp
     - icol_ua, the current from VDD and from the bias reference while a dark pixel is read

The joint bench (benches/joint.sp, a bench of signoff/integrator_survey.toml) drives the
integrator from three extracted pixel columns. The reset column's pixel stays dark and
gives INP, the signal column's pixel gives INN, and a dark reference column less a quarter of the
swing gives REFcm, from which an ideal buffer with 50 Ω and 10 pF of decoupling makes REFP and
REFN. Three runs start from their operating points, each with one reset cycle. In the dark run
six cycles of a balanced code follow, then a reset of two cycles. In the signal run the pixel is
a full swing under dark and D0 to D14 are high, which balances 0.8125 to 0.875 V of input (the
deck stops if the column's input falls outside). The summing nodes' common mode at the end of the
sixth cycle's PH2 gives sum_low_v (dark) and sum_high_v (signal), and the settling bench's post
script holds them to the OTA's saturated input span (row joint_summing_node_span). In the
saturated run the pixel is 2 V under dark, which overloads the integrator for six cycles, and the
same two-cycle reset follows. The row joint_reset_recovery holds SUMP, SUMN, OUTP and OUTN at the
end of that reset's last PH1 within 10 mV of their levels at the same point of the dark run
(DR-22). The dead time after a PH2 in reset is no place to compare them, because the summing
switch's charge, as PH2E falls, kicks the common mode there by about 0.35 V.

The joint bench holds the code, so it never closes the loop that carries an error of the column
lines back into the code. The closed-loop readout bench (benches/joint_readout.sp, readout) does.
Two extracted pixel columns drive the extracted integrator with their sample switches closed
throughout: a column held dark gives INP, and a second column, whose pixel is dark or a full swing
under dark, gives INN. REFP and REFN lie half the reference either side of the reset level less a
quarter of the swing, through 10 Ω, and the clock's edges take 0.5 ns through 100 Ω. A behavioural
17-level quantizer reads OUTP - OUTN in each PH1, while the integrator holds, and a behavioural
latch sets D0 to D15 for the next PH2, so that the integrator runs a first-order loop, x[k+1] =
x[k] + u - v[k], with v in steps of an eighth of the reference. RST is high in the first cycle;
the next 31 cycles read the input back as (Σv + x_N - x_0)/31. The row joint_readout holds both
readings within one quantizer step (0.125 V) of the lines' difference in the operating point.
The deck stops on a code that is not a whole number (an unsettled latch) and on a loop that
overloads (x past the reference plus half a step). Its tests run it on stand-ins of known offset
and gain error (tests/test_readout.py).

Report
------

``python -m leash report --config survey`` (and ``slow_scan``) holds the predicted figures
against the schematic benches at every corner and, once ``signoff run`` has run on the same
netlist, layout and benches, against the extracted ones (``leash.report``, build/CONFIG/
report.md). The predictions are made again from the tables, so a changed table shows even when
sizes.json is not rebuilt. The tolerances are in the spec file's [report] table; a comparison
outside its tolerance makes the command exit non-zero. The halved pair's gain is held to the
gain bench run on a schematic with the pair's width halved. The predicted in-band noise and each
loop state's crossing and margin are held to the integrator's noise and probe benches, which the
report runs on the integrator's schematic at survey; the sign-off's figures of the same benches
on the extracted integrator are printed beside them and not compared, since the sizing's wiring
allowance is under the extraction's (miss:predictions_against_the_extraction; DR-25). The other
integrator figures (τ, error, kT/C and the halved pair's error) are printed as "not compared",
and their figures stand beside the predictions under Results. The swing is held with the common mode held at VCMO (the swing
bench with cm_hold=1) against the sizing's swing at the common mode's rest level; the matched
OTA's own swing, which the sign-off's swing row reads, rises with the common mode past the
sense range and is printed, not compared (miss:nominal_swing_against_the_bench; DR-23). The
sense range is held to benches/ota_sense.sp within 10 %. Each schematic run keeps its figures
in its folder with a digest of its deck, netlist and levels, and a run of the same deck takes
them from there, so the report against the extracted OTA repeats none of make's runs.

The OTA's noise bench (benches/ota_noise.sp) serves the report only: it is the gain bench with
a .noise analysis from the differential output to the input, integrated from 20 Hz to the
configuration's band edge, with the servo noiseless.

Layout
------

Layouts are drawn in KLayout from the SG13_dev PCells by scripts under leash/layout/, each
port labelled once on metal in the top cell. The OTA (leash/ota/layout.py, from sizes.json)
has its input pair as a common-centroid array, ABBA over BAAB, with a dummy finger at both ends
of each row. Its NMOS devices sit in one closed ptap ring and its PMOS devices in an ntap ring
inside their NWell.

The integrator (leash/integrator/layout.py) is drawn from the netlist that leash writes from
sizes.json, so that it places exactly the schematic's devices, and takes the OTA's own layout
whole. Its floorplan is a column, with the signal flowing upwards:

.. list-table:: Integrator floorplan, from the bottom edge
   :header-rows: 1

   * - Part
     - Contents and wiring
   * - Unit slices
     - One slice per unit, unit 15 at the bottom edge: the D bit's gating (an inverter, two NANDs
       and two inverters) and the P and N units' input and reference switches, NMOS in a ptap
       ring under PMOS in an ntap ring. INP, INN, REFP, REFN, PH1, PH2, D0 to D15, VDD and VSS
       enter at the bottom edge on Metal3 trunks; PH1's complement is made in the bottom slice.
   * - Capacitor array
     - 16 rows of 4 units in a ring of dummy units (18 by 6). Each row holds one net, from the
       bottom CP CN FN FP FP FN CN CP, then the same turned over with P and N exchanged (CN CP FP
       FN FN FP CP CN), so that every group's centroid is the array's centre and each side's
       rows meet the dummy ring alike (CP for Cs and FP for Cf of the P side). Bottom plates face
       down (Metal5) and reach their slices on lines under their column, Metal2 under the
       array and Metal4 over the slices (Bottom-plate lines, below); the Cf rows' plates are
       joined across the row and reach the band on one Metal4 line each, OUTP in the left
       column and OUTN in the right. Top plates are joined per row on TopMetal1 and per net on
       four TopMetal2 collectors, the P pair left of centre and the N pair right. The dummies'
       plates are shorted and tied to VSS.
   * - Band
     - A Metal5 bar per net joins the collectors and the Cf lines to the switches above.
   * - Switches
     - The top-plate (PH1E), summing (PH2E) and reset switches in one ptap ring, the P side's
       at the left and the N side's at the right; VCMI, PH1E, PH2E and RST are labelled here,
       SUMP, SUMN, OUTP and OUTN on their Metal4 lines just under it.
   * - OTA
     - Placed whole, its ports reached on Metal4 from a second band of Metal5 bars, each at
       the lower end of the port's Metal3 trunk to keep the summing nodes' Metal4 short.
       OTAP, OTAN, VCMO and IBIAS are labelled on the OTA's trunks.

VDD and VSS run on Metal3 trunks through the slices and straight up Metal4 under the left
dummy column to the OTA's band, tying every ring on the way. The width is set by the array:
6 columns at a pitch of 5.76 µm (a 4.31 µm unit, its Metal5 plate and the M5.e space, on the
0.48 µm grid of the Metal3 slots), with the dummy ring's Metal5 outside, 36.9 µm in all, and
the slices are 33.6 µm inside their rings. The specification's stretch row asks for 20 µm (one
column pitch). It is not reached: one active column of 64 units with a dummy column each side
would be 19.4 µm wide, but it would stand 380 µm tall, put the farthest units 350 µm of Metal4
from their slices, and need the OTA (30.7 µm) and the slices (13 devices in a row) drawn again
in rows of at most 16 µm.

Bottom-plate lines
~~~~~~~~~~~~~~~~~~

In PH1 each unit's bottom plate comes back from REFP or REFN to its column line, so within PH1 the
line must take back the charge of the unit and of the plate's wiring. The column's follower pulls
its line up quickly, but only its current source pulls it down. Two kinds of wiring turn this into
a reading error that the loop then carries back into the code. Wiring from a plate to the other
side's plates kicks the two lines apart by the code, and wiring that differs from unit to unit
loads the code's first units unlike its last, so that even the balanced code kicks the two lines
unequally (DR-26).

Every bottom-plate line runs from the foot of the slices, whatever its slice, up to its plate,
on Metal4 over the slices, where no other trunk runs under a line, and on Metal2 under the array,
so that the units' lines differ only by their rows in the array. In each column the four P lines
and the four N lines lie apart, with three slots between them and the Cf line of an outer column
in the middle one, and neighbouring columns face each other with the same side. Coupling between
lines of one side takes nothing from the column, since in PH1 all of a side's plates join its
line, and in PH2 it only loads the reference switches: with it taken out of the extraction the
settling bench read the same (DR-28). A line passes under the Cf rows, whose Metal5 plates are the outputs, and every femtofarad on the
outputs slows PH2: on Metal4 the lines put 75 fF on the outputs, on Metal2 32 fF (DR-28). Each
group of four units in the code takes the four places of a side, one in each column, and the
units whose P and N lines face each other across the gap are 0, 7, 10 and 13: two in each half of
the code, and neither of the last two, which a full-signal pixel leaves at the other reference
from the rest. The table gives the load that each input then puts on its column in PH1.

.. list-table:: Load of each input on its column in PH1, input_load bench (leash's runs of
   ``signoff sim`` on the schematic and on the layout of commit 49240ae)
   :header-rows: 1

   * - Netlist
     - typ
     - slow
     - fast
   * - Schematic, INP and INN alike
     - 0.64 pF
     - 0.69 pF
     - 0.59 pF
   * - Extracted, INP / INN
     - 1.13 / 1.07 pF
     - 1.18 / 1.12 pF
     - 1.08 / 1.02 pF

The lines add about as much again as the units' own 0.50 pF, and INP's side carries about
0.06 pF more than INN's.

The guard rings are held by the project's own layout rule (leash/layout/guard.py, ``python -m
leash guard GDS...``), which ``make test`` runs on every layout: every NMOS lies inside a
closed ptap ring tied to VSS, every PMOS inside a closed ntap ring tied to VDD in its NWell,
each ring has contacts along every side with no gap over 0.68 µm (twice the PCells' pitch),
and every point of a device's Activ lies within 20 µm of its ring (LU.a and LU.b of the
kit's layout rules, section 7.2.2). Ties are followed through the contacts, metals and vias
to the top cell's VDD and VSS labels.

The integrator's rows run on the project's own extracted netlist, build/survey/extracted/
integrator.spice, which signoff takes through the cell's extracted key. ``make extracted`` has
signoff extract the layout with R and C (Magic, through integrator_layout_survey.toml) and
``python -m leash extracted`` merges the resistors under 100 Ω and every resistor of VDD and
VSS, and keeps every capacitor. On Magic's own netlist each operating point of the integrator
needed ngspice's gmin stepping, 20 to 60 s each with KLU and 4 minutes without it, and some
states fell through to true gmin stepping, so that a probe run took over 20 minutes and the noise
bench did not finish in signoff's 30 minutes. Magic splits the nets into pieces joined by
resistors of a few milliohms and ties the device bulks to the supplies through the taps and wells
at up to megohms; with those merged, and with the benches' DC paths to the summing nodes at
10 MΩ and 1 MΩ (they were 100 GΩ and 10 GΩ, which left the summing nodes' level to ngspice's
current tolerance: one extracted operating point put them at 1.54 V against 1.22 V) and a 1 TΩ
shunt at every node in the probe and supply benches, the operating points converge directly in
about 3 s. A merged 100 Ω with the under
100 fF of a piece is a time constant under 10 ps. The merging is not free, though: on the same
layout at the slow corner the settling bench reads 0.1397 % and 0.0536 % on the project's netlist
against 0.1549 % and 0.0694 % on Magic's own (leash's runs of ``signoff sim``), 10 and 23 % lower.
Merging only the resistors under 100 Ω, and keeping the supplies', read 0.1420 % and 0.0538 %,
so the short resistors of the signal nets carry the difference; keeping them brought gmin
stepping back (10 to 16 s an operating point). Magic's extraction of one GDS also varies from run
to run (12,454 and 12,592 coupling capacitors in two runs), so the extracted figures move by a
little between runs.

.. list-table:: Wiring capacitance of the integrator's main nets on Magic's netlist (fF; the layout of commit 49240ae, leash's run of signoff extract through make)
   :header-rows: 1

   * - Net
     - Total
     - Largest parts
     - Sizing's allowance
   * - SUMP, SUMN
     - 79.5, 80.9
     - to the other summing node 28.5, to VSS 15.7 and 14.5, to its top plates 13.4 and 13.0
     - 20 (WIRING_PF)
   * - TP, TN (top plates)
     - 49.3, 48.9
     - to the summing node 13.4 and 13.0, to VSS 9.7 and 9.7, to each other 9.2
     - none
   * - OUTP, OUTN
     - 71.9, 75.4
     - to each other 22.4, to VSS 20.8 and 21.6, to the bottom plates of their own side 12.3 and
       12.4 (chiefly the plates of the rows beside the Cf rows), to the summing node 7.8 and 8.1
     - 80 with the CMFB's sense (CL_PF)

The pixel column (leash/pixel/layout.py) is drawn from its netlist in the same way, with the
regions and channels of leash/layout/rows.py, its parts stacked in one column. The column's current
source sets the width (four fingers of 2 µm length, 9.8 µm of Activ), so the regions are 11.5 µm
wide inside their rings and the cell is 14.6 µm wide, under the 20 µm column pitch of the
specification's stretch row.

.. list-table:: Pixel column floorplan, from the bottom edge
   :header-rows: 1

   * - Part
     - Contents
   * - Column NMOS
     - The current source MCS in the lower row and the bias diode MB, the inverter's MIN and the
       sample switch's MSN above it, in one ptap ring
   * - Column PMOS
     - The inverter's MIP and the sample switch's MSP in an ntap ring inside their NWell
   * - Pixel 1
     - MSEL1 and MSF1 in a ptap ring, with the photodiode stand-in CPD1 over them
   * - Reset devices
     - MRST1 and MRST0 in one ntap ring, so that the two pixels share one NWell
   * - Pixel 0
     - MSEL0 and MSF0 in a ptap ring, with CPD0 over them

Nets run on Metal2 tracks in the channels and on Metal3 trunks, and COL takes one trunk from the
current source's drains up to pixel 0's select device. Each photodiode's Metal5 plate is tied to
the VSS trunk through Metal4, so it screens the top plate from the wiring below, and its TopMetal1
reaches the PD trunk through a Metal5 island left of the MIM. Every port is labelled once, at the
lower end of its trunk. Both configurations size the pixel column alike, so their layouts are
the same (a KLayout XOR of the two is empty).

.. list-table:: Pixel column layout checks (leash's runs of signoff and of the guard-ring rule)
   :header-rows: 1

   * - Check
     - Survey
     - Slow-scan
   * - Width by height
     - 14.60 by 43.68 µm
     - 14.60 by 43.68 µm
   * - DRC, the kit's full KLayout deck
     - no violation
     - no violation
   * - LVS, pins and device sizes
     - 14 devices and 12 ports match
     - 14 devices and 12 ports match
   * - Wiring capacitance (pex, R and C)
     - 37.68 fF
     - 37.68 fF
   * - Guard-ring rule
     - 12 devices in their rings
     - 12 devices in their rings

The sizes are those of the GDS as written. The survey checks come from ``signoff run
signoff/pixel_column_survey.toml --only drc,lvs,pex -v``, the slow-scan ones from the same run of a
copy of that configuration pointed at build/slow_scan, which is not kept in the repository, and
the guard-ring rows from ``python -m leash guard`` on both GDS. The pixel column's rows are judged
on its extracted netlist in its sign-off (Results); signoff runs neither the density nor the
antenna rules on this cell.

Benches
-------

The OTA benches hold the operating point with an offset servo: a transconductor integrates the
differential output error onto 1 F and drives the input pair's differential voltage. At DC the
servo's loop gain is about 10^3 times the OTA's, so every mismatch sample sits at its own
balance; at 1 Hz the servo's contribution is under 0.2 % of the input.

The integrator benches join OTAP to OUTP and OTAN to OUTN (the probe through its sources). The
static ones give the summing nodes a DC path of a noiseless resistor across each Cf and one to
VCMI, 10:1, with gmin at 1 fS. The design description asks for 10 TΩ and 1 TΩ, but ngspice's
operating point of the integrator does not converge with them (gmin and source stepping fail,
and the pseudo-transient leaves the summing nodes at 1.72 V), and on the extracted integrator
even 100 GΩ and 10 GΩ leave the summing nodes' level to ngspice's current tolerance (Layout).
The resistors are therefore 10 MΩ and 1 MΩ at DC and take 10 TΩ and 1 TΩ through ngspice's ac=
value in the AC and noise analyses (tests/test_probe.py and tests/test_integrator_noise.py check
that ngspice uses each value where it should).

.. list-table:: Benches
   :header-rows: 1

   * - Bench
     - Deck
     - Figure
   * - gain
     - benches/ota_gain.sp
     - dc_gain_db, the lower of the differential gains at 1 Hz with the inputs at VCMI ± a quarter
       of the signal swing (VCMI from levels.spice, ± 0.25 V)
   * - swing
     - benches/ota_swing.sp
     - linear_swing_vppd, the differential output span where the gain at 1 Hz stays at or
       above 60 dB; 0.1 V strides from zero on each side, then five halvings (3 mV). A side
       whose gain holds to 2.5 V voids the run. Each step's
       operating point starts from a nearby solved one (.nodeset on every net of the OTA and the
       servo), which takes it from 500 to 1300 Newton iterations to about twenty. Each step
       prints its outputs, their common mode and the CMFB node; cm_drop_v, cm_rise_v and
       cm_departure_v are the common mode's largest fall, rise and either over the steps inside
       the swing, and the project's rows output_cm_drop and output_cm_drop_mc hold the fall to
       0.08 V (DR-23). With cm_hold=1, which the report sets, a 1 mS servo holds the common
       mode at VCMO
   * - sense
     - benches/ota_sense.sp
     - sense_range_v, the CMFB sense pairs' range on each side: SENP and SENN at VCMO ± x with
       one volt of AC common mode on both and the outputs held at VCMO, x in 10 mV steps until
       the CMFB node's AC falls to a quarter of its value at x = 0 (no specification row; the
       report's)
   * - ota_supply
     - benches/ota_supply.sp
     - iq_ua, the OTA's current from VDD plus IBIAS (no specification row; the report's)
   * - input_range
     - benches/ota_input_range.sp
     - icmr_low_v and icmr_high_v, the input common-mode span around VCMI where the gain stays
       at or above 60 dB, in 0.1 V levels walked outward from VCMI, each operating point from
       the one nearer the centre (.nodeset on every net of the OTA and the servo); a gain under
       60 dB at VCMI, or a span that reaches 0 V or 2.5 V, voids the run. The project's rows
       input_cm_range_low and input_cm_range_high hold it over VCMI ± 0.25 V, 0.95 V to 1.45 V
       with today's VCMI of 1.20 V
   * - supply
     - benches/integrator_supply.sp
     - iq_ua, the integrator's current from VDD plus IBIAS, static in PH2; its operating point
       starts from the probe bench's first guesses
   * - settling
     - benches/integrator_settling.sp
     - error_40ns_pct: one reset cycle, four cycles of a balanced code, then a step of 2 LSBs
       whose PH2 is held 90 ns, either D8 and D9 rising (D0 to D9 high, the output falls) or D6
       and D7 falling (D0 to D5 high, the output rises); the error 40 ns into that PH2 against
       the value at its end, in % of the step, the worst of both steps at INcm - REFcm = ±0.25 V,
       error_falling_pct and error_rising_pct the worse end of each, and each run's own figure,
       error_falling_dark_pct, error_falling_full_pct, error_rising_dark_pct and
       error_rising_full_pct (dark at +0.25 V, full signal at -0.25 V; the project's row
       settling_falling_full holds the second to 0.05 %); reltol 1e-5, points printed every 1 ns.
       A step that is not 0.25 V ± 0.05 V in its own sense, or a deck that does not make all four
       runs, voids the run. sum_low_v and sum_high_v, the settled common
       mode of SUMP and SUMN over the four runs; its post script
       (``leash saturation span``) adds span_low_v and span_high_v, the span of summing-node level
       over which the OTA's pair, cascodes and tail keep |VDS| - VDSsat ≥ 0.05 V (VCMI swept in
       the probe's static PH2 state), and sum_span_margin_v, the lesser distance of the settled
       levels inside it
   * - probe
     - benches/integrator_probe.sp
     - pm_diff_deg and pm_cm_deg, the lowest of four states' margins by Tian's double injection
       (PH2; PH1 hold without and with the second stage's load, cload of levels.spice, 0.31 Cs at
       typ, on each output; reset with PH1), each
       state's margin, its crossing and its number of unity crossings; out_dist_v, the larger
       distance of OUTP and OUTN from VCMO in the PH2 state's operating point. The phase is
       unwrapped from 10 Hz and never reduced; a crossing's margin is 180° less the phase's
       distance from zero, a state's margin the least over its crossings, and a state whose
       phase lies beyond ±180° where the gain is above 1 takes that negative clearance instead.
       50 points a decade from 10 Hz to 10 GHz. The operating points start from guesses on every
       net of the OTA (.nodeset through .param): the typical corner's PH2 levels for the first,
       the run's own PH2 levels (alterparam and reset) for each AC run
   * - saturation
     - ``leash saturation states`` (command)
     - sat_margin_v and one figure per state: the least |VDS| - VDSsat (PSP vds and vdss) of the
       OTA's pair, cascodes and tail in the probe bench's PH2, PH1 hold and reset operating
       points; the devices are found by role from the ota subcircuit's connectivity
   * - kick (tests only)
     - benches/integrator_kick.sp
     - kick_ratio: a 2 µA, 2 ns common-mode kick into both outputs in the static reset state;
       the largest common-mode deviation in a window one ringing period long, five periods
       after the first crossing of the settled level, over the first period's peak; the
       period is read from the waveform, 100 ps steps at most. A loop that crosses its settled
       level fewer than three times in 100 ns does not ring: the ratio is then the largest
       deviation in the last 50 ns of that time over the kick's largest move, and the period is
       printed as 0
   * - readout
     - benches/joint_readout.sp
     - readout_error_v, the larger distance of the closed loop's readings of a dark and of a
       full-signal pixel (dark_reading_v, signal_reading_v) from the lines' difference in the
       operating point (dark_lines_v, signal_lines_v); see Pixel column, above
   * - input_load
     - benches/integrator_input_load.sp
     - cin_p_pf and cin_n_pf, the capacitance that INP and INN each put on their column in PH1:
       the integrator static in PH1 with RST low and a balanced code, one volt of AC at 1 MHz on
       one input with the other held, the imaginary part of the source's current over 2πf (no
       row)
   * - noise
     - benches/integrator_noise.sp
     - ota_term_uvrms, .noise of the static PH2 state from 20 Hz to 156.25 kHz, referred to the
       input by Cf/Cs. Two kT/C terms of the static PH1 state, each sqrt(2 σ²/32) of a noiseless
       readout (a B source) of the sampled differential voltage, each side's top plate less the
       mean of its sixteen bottom plates: ktc_noise_uvrms, σ² from .noise of every device of the
       cell from 1 Hz to 100 GHz; ktc_tran_uvrms, σ² from a transient with each input driven
       through a noiseless 1 MΩ bench resistor by a trrandom source of density 4kTR (seed 1),
       over 300 time constants after 10, which sees only those resistors. ktc_term_uvrms is the
       larger of the two and inband_uvrms adds it to the OTA's term in power, so that the row is
       never optimistic

Results
-------

The integrator's figures below are from leash's run of ``signoff run
signoff/integrator_survey.toml`` on the layout of commit 49240ae, whose bottom-plate lines run on
Metal2 under the array (DR-28), and the pixel column's from the clean-clone CI run at commit
e599375 of the same column. The OTA's rows are judged on Magic's extracted netlist with R and C
(parasitics = "rc"), the integrator's on the project's netlist from Magic's R and C extraction of
the integrator's layout, with its short and supply resistors merged (Layout, above), and the pixel
column's, also where the joint benches drive the integrator from it, on Magic's extracted netlist
of the column. A
bench's netlist holds only the cells that it names, so the OTA benches run the extracted OTA and
the integrator benches the extracted integrator, whose OTA is extracted with it. Every row holds
at the typical, slow and fast corners, and the _mc rows over 20 mismatch samples at the typical
corner, except where the verdict says otherwise.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst, corners
     - Worst, 20 samples
     - Verdict
   * - DC gain (lower of the two input common-mode ends)
     - at least 60 dB
     - 67.5 dB (slow)
     - 68.3 dB
     - met
   * - Linear output swing (inputs at VCMI; smaller at VCMI + 0.25 V)
     - at least 1.2 Vppd
     - 2.97 Vppd (slow)
     - 1.65 Vppd
     - met
   * - Output common mode's fall over the swing (project row)
     - at most 0.08 V
     - 0 V
     - 0.049 V
     - met
   * - Quiescent current, integrator static in PH2
     - at most 60 µA
     - 47.2 µA (fast)
     - 48.7 µA
     - met
   * - Settling error 40 ns into PH2, the worst of both steps at both ends
     - at most 0.05 %
     - 0.214 % (slow; 0.144 % typ, 0.129 % fast), each the rising output at INcm - REFcm =
       -0.25 V
     - no _mc row
     - missed
   * - Settling error 40 ns into PH2, the output's falling step at INcm - REFcm = -0.25 V
       (project row)
     - at most 0.05 %
     - 0.0629 % (fast; 0.0473 % typ, 0.0408 % slow)
     - no _mc row
     - met at typ and slow, missed at fast
   * - Differential phase margin
     - at least 60°
     - 69.0° (fast, reset)
     - 69.9°
     - met
   * - Common-mode phase margin
     - at least 60°
     - 80.3° (fast, PH1 hold)
     - 80.5°
     - met
   * - In-band noise
     - at most 60 µVrms
     - 63.7 µVrms (slow)
     - no _mc row
     - missed
   * - OTA's 60 dB input common-mode range, low and high end (project rows, extracted OTA)
     - at most 0.95 V, at least 1.45 V (VCMI ± 0.25 V)
     - 0.7 V, 1.5 V
     - no _mc row
     - met
   * - PH2 outputs from VCMO (project row)
     - at most 0.1 V
     - 12.1 mV (fast)
     - 41.3 mV
     - met
   * - Every device of the OTA beyond VDSsat in every probe state (project row)
     - at least 0.05 V
     - 0.099 V (slow)
     - 0.095 V
     - met
   * - Settled summing nodes inside the saturated input span (project row)
     - at least 0 V
     - 0.067 V (slow)
     - no _mc row
     - met
   * - Joint bench: summing nodes inside the saturated span, dark and full signal (project row)
     - at least 0 V
     - 0.115 V (slow)
     - no _mc row
     - met
   * - Joint bench: every node after the reset that follows a saturated pixel (project row)
     - at most 10 mV
     - 3.2 mV (fast)
     - no _mc row
     - met
   * - Closed-loop readout of a dark and a full-signal pixel against the lines' difference
       (project row)
     - at most 0.125 V
     - 0.052 V (slow)
     - no _mc row
     - met
   * - Integrator's width (stretch row)
     - at most 20 µm
     - 36.9 µm
     - no _mc row
     - missed, gates nothing

.. list-table:: Integrator benches on the extracted integrator at each corner (the same run)
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
   * - Settling error, output falling, INcm - REFcm = +0.25 V / -0.25 V
     - 0.0083 % / 0.0473 %
     - 0.1073 % / 0.0408 %
     - 0.0389 % / 0.0629 %
   * - Settling error, output rising, INcm - REFcm = +0.25 V / -0.25 V
     - 0.0921 % / 0.1436 %
     - 0.1695 % / 0.2136 %
     - 0.0820 % / 0.1286 %
   * - In-band noise: OTA term; kT/C by .noise, by transient (the larger counts); sum
     - 39.1; 37.7, 20.5; 54.4 µVrms
     - 49.1; 40.5, 22.0; 63.7 µVrms
     - 32.7; 33.8, 18.4; 47.0 µVrms
   * - Joint bench: summing nodes' common mode, dark to full signal; saturated span
     - 1.073 to 1.362 V; 0.918 to 1.518 V
     - 1.062 to 1.336 V; 0.947 to 1.490 V
     - 1.104 to 1.405 V; 0.885 to 1.542 V
   * - Joint bench: summing nodes at the end of the overload; nodes after the next reset
     - 1.593 V; 2.4 mV
     - 1.556 V; 1.2 mV
     - 1.641 V; 3.2 mV
   * - Readout bench: dark reading; full-signal reading against the lines' difference
     - -0.030 V; 0.788 against 0.833 V
     - -0.040 V; 0.764 against 0.816 V
     - -0.020 V; 0.812 against 0.848 V
   * - Differential margin: PH2, PH1 hold, PH1 hold with load, reset
     - 84.6°, 75.7°, 80.3°, 69.9°
     - 85.2°, 75.6°, 80.1°, 71.8°
     - 84.1°, 75.8°, 80.4°, 69.0°
   * - Differential crossing: PH2, PH1 hold, PH1 hold with load, reset
     - 32, 80, 54, 85 MHz
     - 28, 72, 49, 73 MHz
     - 38, 89, 60, 101 MHz
   * - Common-mode margin: PH2, PH1 hold, PH1 hold with load, reset
     - 84.5°, 81.2°, 84.6°, 84.4°
     - 85.1°, 82.2°, 85.2°, 85.8°
     - 83.8°, 80.3°, 84.1°, 83.3°
   * - Common-mode crossing: PH2, PH1 hold, PH1 hold with load, reset
     - 6.5, 13.3, 7.3, 11.5 MHz
     - 5.3, 11.5, 6.4, 10.1 MHz
     - 8.0, 15.6, 8.5, 13.3 MHz

On its schematic the integrator met every row in the clean-clone CI run at commit e56e173: the
settling error 0.0223 % at worst, the noise 57.7 µVrms, the differential crossings in PH2 40 to
58 MHz and in PH1 hold 147 to 177 MHz (the earlier version of this section, in git). The extracted
wiring, 80 fF on each summing node and 72 to 75 fF on each output against the sizing's allowance
of 20 and 80 fF, halves the PH1-hold crossings and lowers the PH2 ones by a third, so the settling
time constant grows about 1.5 times and the settling row is missed at every corner. The rising
step settles worse than the falling one at every corner: its worse end reads 2.0 times the
falling step's at slow, 3.0 times at typ and 2.0 times at fast, and its cause was not looked into
(DR-27). The falling step at INcm - REFcm = -0.25 V, which the project's row holds, meets 0.05 %
at typ and slow and misses it at fast; on Magic's own netlist, every resistor kept, it reads
0.0540 % at slow (leash's single run of the settling deck). The summing nodes' wiring also raises
the OTA term's noise gain, by 6 %, which takes the noise row over. The kT/C term by .noise reads
40.5 µVrms at slow, against 36.5 µVrms on the layout with the lines on Metal4 in the same
session's run of the deck (61.2 µVrms in all); the OTA term stays at 49.09 µVrms, and Magic's
extraction of one layout moved the kT/C term by up to 1.6 µVrms between runs. The misses stand in
signoff/pending with these figures (DR-25, DR-28).

One trial resized the OTA with the extraction's wiring in the sizing (50 fF to fixed nets and
75 fF to the other side on each summing node, 120 fF and 40 fF on each output): a pair of
122 µm, 12 tail units and 4.06 µm units, 51.9 µA predicted. On its own extracted layout it read
0.047 % of settling error and 58.4 µVrms at slow, and 63.5° of differential margin at fast
(leash's runs of ``signoff sim`` on a scratch copy; other rows and corners were not run). It was
not adopted in this change: its predicted PH2 differential crossing at fast still lies 44 % above
its extracted probe (69.4 against 48.1 MHz), and the settling error reads 10 to 23 % lower on the
project's netlist than on Magic's own (Layout), which leaves 0.047 % without a margin.

The OTA's layout measures 30.7 µm by 97.9 µm and passes the kit's DRC deck and LVS with 29
devices; Magic extracts 236 fF of wiring capacitance. The integrator's measures 36.9 µm by
625 µm, passes DRC and LVS with 487 devices (453 transistors and 34 capacitors after merging
parallel units) and 36 ports, and Magic extracts 5.01 pF of wiring capacitance in it (the same
run). Summed by pairs of nets on Magic's netlist, 2.44 pF of it is coupling between bottom-plate
lines of one side and 0.09 pF coupling between P and N lines.

.. list-table:: Pixel column on its extracted netlist (the clean-clone CI run at commit e599375; SIGNOFF PASS)
   :header-rows: 1

   * - Row
     - Limit
     - Worst, corners
     - Worst, 20 samples
     - Verdict
   * - Column settling 1 µs after a full-swing step
     - at most 0.1 %
     - 0 % (every corner, to the bench's print)
     - 0.00012 %
     - met
   * - Follower gain at mid-swing
     - at least 0.8
     - 0.8212 (slow)
     - 0.8366
     - met
   * - INL over the 1 V swing
     - at most 0.5 % of the span
     - 0.279 % (slow)
     - 0.317 %
     - met
   * - Column current
     - at most 10 µA
     - 5.40 µA (fast)
     - 5.65 µA
     - met
   * - Width (stretch row)
     - at most 20 µm
     - 14.6 µm
     - no _mc row
     - met
   * - DRC, LVS, extraction (R and C), planted fault pixel_source_one_finger
     -
     - clean, 14 devices; fault caught
     -
     - met
