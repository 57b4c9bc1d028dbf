Design review
=============

The findings below were raised against the first plan of the readout, before any design work,
and the plan was changed for each. The table keeps each finding with its failing case, how
serious it is, what was changed, and the test or run that covers it. Where the part that
carries the covering test is not built yet, the last column says so, and the part stands in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Survey settling at the typical corner with the plan's capacitors. The Cf kick at the start
       of PH2 makes the initial error 1.645 steps rather than 1, and the PH2 switches had no
       share of the time constant. The error after 40 ns came to 0.082 % with ideal switches and
       0.095 % to 1.7 % with real ones, against 0.05 %.
     - high
     - Size to tau ≤ window / ln(k / error) with k from the capacitors, hold the PH2 charge-path
       switches to 5 % of tau at the slow corner, and size gm from the rest. The gm/ID sizing
       works k out from each corner's capacitors (1.73 at slow for the sized survey integrator)
       and sizes the tail for half the row's error, slewing included.
     - tests/test_sizing.py::test_initial_error_against_hand and test_settling_against_hand
       recompute k, β, C_L,eff and tau by hand for one capacitor set; test_error_at_the_window_
       without_slewing holds the error to k·exp(-t/tau). The integrator's switches take the 5 %
       at the slow corner (leash.integrator.sizing). tests/test_integrator.py::test_settling_end_against_
       the_prediction runs the settling bench on the integrator's schematic at the slow corner and
       holds each end of INcm - REFcm within a factor of 1.5 of the sizing's predicted 0.0108 %
       (k·exp(-t/tau) with slewing), so that a factor of 2 fails: in ``signoff run`` at commit
       7afe989 the +0.25 V end left 0.0095 % (0.88 times) and the -0.25 V end 0.0135 % (1.25
       times). At typ and fast the ends leave 0.008 % to 0.012 % against 0.0016 % and 0.0001 %
       predicted, the common-mode kick's floor (miss:settling_end_against_the_prediction); the
       row is met at every corner on the schematic.
   * - DR-2
     - The phase-margin probe had nowhere to cut either loop: the OTA output, Cf and the CMFB
       sense were one net, and the common-mode loop lay inside the OTA.
     - high
     - The OTA has separate CMFB sense inputs (SENP, SENN); the integrator will bring OTAP and
       OTAN out apart from OUTP and OUTN, joined by every bench and tile.
     - The integrator brings OTAP and OTAN out apart from OUTP and OUTN
       (tests/test_integrator.py::test_ports_match_the_design_and_the_signoff_configuration).
       The probe bench cuts both loops there; tests/test_probe.py::test_bench_against_open_loop
       holds its PH2 margins against a loop opened with a 1 TH inductor (83.9° against 85.2°
       differential, 83.7° against 84.9° common mode at typ, the probe and the open-loop deck
       run by leash on the schematic at commit e56e173's design), and a swapped injection voids
       the run.
   * - DR-3
     - Benches in the PH2 state with the summing nodes tied to VCMI through 1 GΩ left the OTA
       open-loop at DC, so about 82 % of mismatch samples railed their outputs, and the 1 GΩ path
       put a noise-gain corner at 187 Hz, inside the band.
     - high
     - 10 TΩ across each Cf and 1 TΩ from each summing node to VCMI, gmin below their
       conductance, switching benches start in reset. The OTA benches hold their operating
       point with an offset servo that opens far below 1 Hz, so every mismatch sample sits at
       its own balance.
     - The OTA's gain, swing and current rows over 20 mismatch samples in ``signoff run``. The
       project's own rows ph2_output_distance and ph2_output_distance_mc hold OUTP and OUTN within
       0.1 V of VCMO in the probe bench's PH2 operating point: 10.2 mV at worst over the corners and
       39.5 mV over the 20 samples (``signoff run`` at commit 7afe989). ngspice finds no operating point with 10 TΩ and 1 TΩ, so the
       resistors are 100 GΩ and 10 GΩ at DC and 10 TΩ and 1 TΩ in AC and noise (ac= value).
   * - DR-4
     - The input pair that the plan implied (5.5 µm / 0.45 µm at 10 µA) gives 43.5 µVrms of
       flicker noise per device from 20 Hz to 156 kHz at the slow corner, 131 µVrms at the input
       after a noise gain of 2.125, against 60 µVrms. Slow-scan fails the same way.
     - high
     - Choose the pair's gate area from the flicker and thermal densities, iterate Cp and β, and
       never shrink it at slow-scan. The gm/ID sizing chose 69.0 µm² per device at 1.0 µm with
       Cs = 0.50 pF, which predicts 50.2 µVrms at slow (survey); the bench reads 57.7 µVrms (CI
       run at commit e56e173).
     - tests/test_gmid.py::test_inband_noise_matches_table holds one device's .noise against the
       tables' prediction (+3.1 %); the report holds the OTA's predicted noise against its .noise
       bench at every corner (0.4 to 0.8 % high in the CI run at commit e56e173); tests/test_sizing.py::test_slow_scan_pair_area_at_
       least_survey. The noise row runs on the integrator's schematic: 53.7 µVrms at worst (slow)
       in the clean-clone run at commit 4800b8d, against 60 µVrms.
   * - DR-5
     - CI time: 33 settling transients a configuration and two 1024-point modulator runs exceed
       both 20 minutes on 8 cores and 60 minutes on 2.
     - high
     - A budget of 120 core-minutes for the whole of .ci/run, measured per step; 20 mismatch
       samples only where matching matters; the modulator row at survey only.
     - doc/ci_cost.rst, renewed when a bench changes.
   * - DR-6
     - The gm/ID grid stopped at VSB = 1.5 V and VGS = VDS = 3.3 V, while the pixel devices sit at
       VSB up to 2.9 V and the fast corner drives 3.6 V.
     - high
     - VGS and VDS to 3.6 V, VSB from 0 to 3.0 V, and a lookup outside the grid is an error.
     - tests/test_gmid.py queries just inside and just past each edge of L, VDS, VSB, VGS, ID/W
       and gm/ID for both kinds.
   * - DR-7
     - kT/C from a transient on the extracted switches is zero, because ngspice has no device
       noise in a transient.
     - medium
     - trrandom sources with bench resistors at the inputs, integrator static in PH1, two noisy
       events per cycle.
     - benches/integrator_noise.sp reads kT/C twice in the static PH1 state, each time as the
       top plates less the mean of their bottom plates on a noiseless readout, and counts the
       larger. Its .noise term, every device of the cell and the bench resistors noisy from 1 Hz
       to 100 GHz, lies 2.3 to 3.8 % under 4kT/(Cs·32) on Cs alone at every corner (32.7, 34.3
       and 30.0 µVrms against 33.7, 35.1 and 31.2 at typ, slow and fast, the CI run at commit
       e56e173), held within 10 % by tests/test_integrator_noise.py::test_ktc_noise_term_
       against_hand, where planted patches that read one side or count one event fail. The
       transient term is within 10 % of the hand value on the input port's capacitance (test_ktc_
       tran_term_against_port_capacitance) but 19 to 22 % under it on Cs alone (26.7, 28.4 and
       24.3 µVrms, the same run), because Rn also
       charges the bottom plates' parasitics and the switches' noise is not in a transient
       (miss:ktc_tran_term_against_hand in signoff/pending). With the larger term the input_noise row
       read 56.3 µVrms at slow, not 53.7, on the first design; on today's it reads 57.7 µVrms (the
       CI run at commit e56e173).
   * - DR-8
     - The prediction counted 5kT/(Cs OSR) while the bench measures the sampled kT/C terms plus
       .noise, so the report either fails everywhere or needs a tolerance too loose to catch a
       factor of 2.
     - medium
     - The report predicts the bench's own terms; 5kT/Cs only sizes Cs.
     - 5kT/(Cs OSR) appears only in the noise invariant (leash/check.py); the sizing and the
       report predict 2n kT/(Cs OSR) plus the noise gain times the OTA's .noise.
       tests/test_report.py::test_doubled_noise_term_is_caught applies a patch that doubles the
       pair's noise term and sees the report fail. The behavioural loop's kT/C lane is checked by
       tests/test_loop.py::test_ktc_noise_alone_against_hand.
   * - DR-9
     - Halving the input pair's W lowers the gain by only 1.2 to 2.1 dB and raises tau by 1.21
       to 1.24 times, so with ordinary margins neither fault entry can catch.
     - medium
     - The report predicts the halved-pair figures at each corner; the design is never weakened
       to catch the fault, and a miss is listed with its figures.
     - The sizing predicts the halved pair's gain and error at each corner, the gain at both ends
       of the summing nodes' common mode as the gain bench reads it, and the report runs the gain
       bench on a schematic with the halved pair beside the clean one. The gain entry of the
       fault (input_pair_halved_gain) does not catch: the halved pair measured 67.52, 66.62 and
       67.72 dB extracted at typ, slow and fast, all at the upper end (VCMI + 0.25 V), in the CI
       run at commit e56e173, against a 60 dB row, so it stands in signoff/pending. The
       prediction at the two ends reads 67.21, 65.94 and 67.66 dB, and the report holds it to the
       schematic within 3 dB. The settling entry (input_pair_halved_settling) is in the
       configuration; its predicted error at slow is 0.0385 % and the bench reads 0.0334 %, both
       under the 0.05 % row, while the clean design meets the row at every corner (0.0223 % at
       worst, fast), so the entry has no passing item to turn either way.
   * - DR-10
     - An NMOS reset leaves the pixel node at 2.09 V at the slow corner, which pushes the
       follower into its least linear range.
     - medium
     - A PMOS reset transistor resets the node fully to VDD.
     - Built (pixel column, MRST0 and MRST1). On the extracted pixel column the follower's gain
       at mid-swing is 0.821 at worst (slow) and its endpoint INL over the 1 V swing 0.279 % at
       worst (slow), 0.317 % over 20 samples, against rows of 0.8 and 0.5 % (the clean-clone CI run at
       commit e599375).
   * - DR-11
     - The plan quoted NTF poles at 0.2 ± j0.748; the denominator z² - 0.4 z + 0.4 puts them at
       0.2 ± j0.6.
     - low
     - Corrected in the plan.
     - tests/test_loop.py::test_ntf_poles_of_the_reference computes 0.2 ± j0.6 from the spec
       file's coefficients, and build/CONFIG/loop.md prints them.

Cases of the second review
--------------------------

Four more cases came from a second reading of the plan (DR-12 to DR-15 of the plan's review).
Each rule is written into the part's description in doc/design.rst, and a case whose part or
bench is not built yet stands as a ``miss:`` row in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 44 30 20

   * - Case
     - Failing case
     - Rule for the part
     - State
   * - DR-12
     - The column line can sit near 2.8 V at the fast corner. With references centred at 1.8 V,
       charge balance moves the summing nodes to VCMI + REFcm - INcm, about VCMI - 1.0 V, where
       the NMOS pair stops working. The OTA alone shows the edge: with the offset servo holding
       its outputs, its gain stays at or above 60 dB for an input common mode from 0.7 V to 1.5 V
       at every corner on the extracted OTA (bench input_range, levels 0.1 V apart from VCMI,
       ``signoff run`` at commit 7afe989; the levels stop there, so the range reaches further).
       The project's rows input_cm_range_low and input_cm_range_high hold the range over VCMI
       less and plus a quarter of the swing, 0.95 V to 1.45 V with VCMI at 1.20 V.
     - REFcm tracks the column's reset level less a quarter of the swing, and the integrator's
       gain and settling benches run at both ends of INcm - REFcm.
     - The gain bench takes the lower gain of VCMI ± 0.25 V at the OTA's inputs (66.7 dB at
       worst on the extracted OTA). The settling bench runs both ends at the pixel column's
       reset level from its sizing; the summing nodes settle inside the saturated span at every
       corner (DR-20) and the row is met. The joint bench drives the extracted integrator from
       three pixel columns, dark and at full signal, with REFcm from a dark reference column:
       the summing nodes' common mode spans 1.060 to 1.338 V at slow, 1.077 to 1.363 V at typ
       and 1.110 to 1.405 V at fast, 0.114 V inside the saturated span at worst (row
       joint_summing_node_span, the clean-clone CI run at commit e599375).
   * - DR-13
     - Without a row-select device a column of more than one pixel cannot be read: a freshly
       reset pixel drives the line over any pixel being read.
     - A row-select transistor and its port are part of the pixel, and the follower is sized and
       benched through it with an unselected pixel at the reset level on the same line.
     - Built. The pixel column holds two pixels on one line (RS0, RS1), the sizing solves the
       follower and row select together, and every pixel bench and the joint bench read pixel 0
       with pixel 1 reset to VDD and unselected; every row of pixel_column_survey is met on the
       extracted column (the clean-clone CI run at commit e599375).
   * - DR-14
     - Phase margin probed only in PH2. In PH1 the feedback factor rises to about 0.75 and in
       reset to 1, so the loop's unity-gain frequency is 1.8 and 2.2 times higher, and a loop
       with 60° in PH2 has about 48° and 45° there.
     - The probe bench measures the PH2, PH1-hold (with and without the second stage's load) and
       reset states, and the rows report the lowest differential and common-mode margins.
     - Built (benches/integrator_probe.sp). The differential loop's lowest state is reset,
       66.0° at worst against 82.7° to 84.8° in PH2; the common-mode loop's is PH1 hold, 68.4° at
       worst against 82.1° to 83.8° in PH2 (``signoff run`` at commit 7afe989; the first design
       had -2.9° in reset, see DR-16).
   * - DR-15
     - The noise bench counts one side's kT/C. A differential sample has 2kT/Cs, so two events
       give 4kT/(Cs OSR): 39.3 µV at 0.40 pF, OSR 32 and 85 °C, not 27.8 µV. The hand check
       n kT/(Cs OSR) repeats the error.
     - The bench measures the variance of the differential sampled voltage with independent
       sources on the two sides, and the hand check and the report predict 2n kT/(Cs OSR).
     - Built (benches/integrator_noise.sp); a planted one-sided term falls outside the hand
       check (tests/test_integrator_noise.py::test_planted_ktc_noise_term_falls_outside_hand (the one-sided and one-event patches)).

Findings of the integrator's benches
------------------------------------

The integrator's own probe bench found its common-mode loop unstable (DR-16), and a third review
of the change planned for it added DR-17 to DR-21. The benches and rows below measure each case,
and the redesign of the common-mode loop, VCMI, VCMO and the reset state meets them on the
integrator's schematic: ``signoff run`` at commit 7afe989 unless a test is named. The rows stand
in signoff/pending only for the integrator's missing layout.

.. list-table::
   :header-rows: 1
   :widths: 6 36 30 28

   * - ID
     - Failing case
     - Measured by
     - State
   * - DR-16
     - The common-mode loop is unstable in reset and nearly so in PH1 hold: at the fast corner
       -2.9° in reset, 4.5° in PH1 hold and 20.1° in PH2, crossings 29 to 70 MHz. The CMFB node
       (a one-unit diode on the gates of the PMOS loads) puts its pole just above the PH2
       crossing, and reset and PH1 hold move the crossing two to three times higher.
     - The cmfb_phase_margin rows of the probe bench. A second method in the time domain,
       benches/integrator_kick.sp: a 2 µA, 2 ns common-mode kick into both outputs in reset at the
       fast corner, with kick_ratio the largest deviation one period long, five of the ringing's
       own periods after its first crossing, over the first period's peak.
       tests/test_kick.py::test_kick_decays_in_reset holds kick_ratio ≤ 0.1; stand-in ringings of
       known damping check the ratio and the period against the hand formula
       (test_decaying_ringing_against_hand and the cases just inside and just past 0.1).
     - Built. Each load is split into fixed units at VBP and two CMFB units (one at slow-scan)
       whose diodes are the CMFB's, sized by step 7 of the sizing (doc/design.rst, Common-mode
       loop). Common-mode margins 72.8° (fast), 74.4° (typ) and 76.0° (slow) at the least state,
       PH1 hold; 73.6° at worst over 20 samples (the CI run at commit e56e173). The kick in reset at the fast corner does not
       ring: kick_ratio 8.3e-4 (tests/test_kick.py::test_kick_decays_in_reset, at 330f4d7). The
       planted loss of the compensation (tests/cases/cmfb_split_removed.patch: the long loads on
       the CMFB node, 4/1 µm CMFB pairs, 1/2 µm diodes) fails the kick test, kick_ratio 0.223,
       and a CMFB sense delayed by 10 ns (tests/cases/cmfb_sense_delayed_long.patch) grows; the
       halved CMFB tails (0.056), the 4 ns delay (1.6e-5) and growth without the compensation stay
       listed misses (leash's run of tests/test_kick.py at commit e8e3bb0's design). The three arrangements tried are in the table below.
   * - DR-17
     - The probe's margin arithmetic. Unreduced, 180° plus the phase at the first crossing read
       408° for a loop whose margin is 48°; reduced modulo 360° it passes T = 1000/(1 + s/p)^5,
       whose -377° at its 3.85 p crossing is a margin of -197°; and a loop whose phase passes
       -180° at high gain and comes back before its crossing passes both ways.
     - benches/integrator_probe.sp now reads the phase unwrapped from 10 Hz (cph), never
       reduced, takes at every unity crossing 180° less the phase's distance from zero, keeps the
       least over the crossings and states, and gives a state whose phase lies beyond ±180°
       anywhere the gain is above 1 that negative clearance as its margin. tests/test_probe.py
       runs the bench on stand-in loops of bench elements (tests/cases/probe_loop_*.spice)
       against the same loops computed in numpy: the fifth-order loop prints -197.3° and fails,
       a notch before the crossing prints 31.6°, a loop that falls, rises and falls through unity
       prints the third crossing's 43.9°, a loop past -180° at high gain with 76.5° at its
       crossing prints -62.1°, and a loop of the wrong sign and one with no driver void the run.
     - Built. A state that passes ±180° is failed outright; a recorded Nyquist count against the
       open loop's right-half-plane poles with a kick, which the plan allows to clear such a state,
       is not built, because no state of today's design needs it.
   * - DR-18
     - Capacitors that a candidate hangs on OUTP or OUTN are differential load: 150 fF of
       feed-forward per side took the slow corner's settling error from 0.024 % to 0.113 %.
     - The settling row of whichever arrangement is adopted, with its predicted τ in the report.
     - Met by choice: the adopted split load hangs no capacitor on OUTP or OUTN. Settling error
       0.0135 % at worst (slow), against 0.0108 % predicted there.
   * - DR-19
     - A pole rule of three times the reset crossing is keyed to the wrong state and passes a
       loop with 53°.
     - The sizing's predicted margin per state against the probe, with at most 30° of lag from
       the non-dominant poles and zeros at the highest crossing of any state.
     - Built. Step 7 predicts each state's crossing and margin for both loops and keeps the
       common-mode loop's lag at its highest crossing at 23°, 7° inside the budget; the report
       holds each prediction within 25 % (crossing) and 15° (margin) of the sign-off's probe run
       (tests/test_report.py, a factor of 1.5 either way failing). Predicted against measured at the
       fast corner: common mode in PH1 hold 33.7 MHz and 68.0° against 38.1 MHz and 68.4°;
       differential in reset 240 MHz and 69.6° against 188 MHz and 66.0°.
   * - DR-20
     - The summing nodes settle away from the charge-balance level and out of the span where the
       OTA's pair and tail stay saturated.
     - benches/integrator_settling.sp prints sum_low_v and sum_high_v, the settled common mode of
       SUMP and SUMN at the two ends of INcm - REFcm. Its post script (``leash saturation span``)
       sweeps VCMI in the probe's static PH2 state and finds the span of summing-node level where
       the pair, cascodes and tail all keep |VDS| - VDSsat ≥ 0.05 V; the row summing_node_span
       holds the lesser distance inside it at or above 0. tests/test_saturation.py covers the
       span arithmetic and the lesser-of pick.
     - Built. Step 8 of the sizing predicts each corner's span and settled levels from the tables,
       widens the span's top with the VBNC diode's length (MB4 2/2 µm), halves the tail's VDSsat
       with a 4 µm NMOS mirror unit, offsets part of the summing switch's charge with a top switch
       as wide, and centres VCMI (1.20 V). In the CI run at commit e56e173: settled at 1.059 and
       1.469 V (typ), 1.023 and 1.441 V (slow), 1.116 and 1.516 V (fast), against spans of 0.918
       to 1.518 V, 0.947 to 1.490 V and 0.885 to 1.542 V: 0.049, 0.049 and 0.025 V inside. The
       sizing predicted 1.085 to 1.486 V at fast, 0.030 V under the bench at the top end.
   * - DR-21
     - In reset the summing nodes sit at VCMO, so the pair is in triode and the reset margins
       describe a broken amplifier.
     - The command bench saturation (``leash saturation states``) solves the probe bench's PH2,
       PH1 hold and reset operating points and prints the least |VDS| - VDSsat of the pair,
       cascodes and tail, from each device's PSP outputs vds and vdss; the rows op_saturation
       and op_saturation_mc hold it at or above 0.05 V. It finds the devices by role from the
       ota subcircuit's connectivity, so it reads the schematic and an extracted netlist alike
       (tests/test_saturation.py, with a hand-written extracted-style stand-in).
     - Built. VCMO lies inside every corner's span (1.45 V, step 8), so reset keeps the pair
       saturated: least margin 0.084 V (slow, reset, M1), 0.105 V (typ), 0.125 V (fast); 0.077 V
       at worst over 20 samples (the CI run at commit e56e173, where the command holds every
       device of the OTA since DR-23).
   * - DR-22
     - A saturated pixel swings past the 1 V signal and moves the summing nodes well beyond a
       quarter of the swing, which overloads the modulator (about VCMI + 0.75 V for a 2 V
       excursion, the design review's estimate, which no run here has made).
     - The joint bench's saturated run: the signal pixel 2 V under dark overloads the integrator
       for six cycles, and a reset of two cycles follows. The row joint_reset_recovery holds
       SUMP, SUMN, OUTP and OUTN at the end of the reset's last PH1 within 10 mV of the dark
       run's levels at the same point.
     - Built. On the extracted integrator the summing nodes' common mode reaches 1.517 V at
       slow, 1.534 V at typ and 1.560 V at fast at the end of the overload (VCMI + 0.32 to
       0.36 V, above the saturated span's top end; why it stays under the review's estimate was not
       looked into), and the reset returns every node within 4.8 mV at worst (fast) and 1.9 mV
       at slow (the clean-clone CI run at commit e599375).

Trials on the first OTA for DR-16, each on a copy of its netlist with the named devices changed
by a script: CMFB pairs 1/4, 1/2 and 1/8 µm instead of 4/1 µm: reset 2.6° to 5.9°, PH2 33° to
43°; 20 pF or 1 pF on the CMFB node: reset 3.9° and 0.8°; CMFB tails and loads of 2 units: reset
21°, and of 4 units (20 µA more): 62° to 81° in every state with 1/8 µm pairs, but the OTA stops
working at the slow corner (gain -36 dB), and 14° in reset with 2/2 µm pairs. These ran with
VCMO at 1.6 V, the pair in triode in reset.

The three arrangements of the redesign, each on the first OTA at the fast corner with VCMO at
1.3 V, so that the pair stays saturated in reset, and VCMI at 1.1 V (probe, settling, noise,
supply and swing benches on copies of the netlist; the settling error at slow beside it):

.. list-table::
   :header-rows: 1

   * - Arrangement
     - PH2, PH1 hold, PH1 hold with load, reset
     - Differential, least
     - Settling, fast and slow
     - Noise, fast
     - Current, fast
     - Swing, fast
   * - A. Feed-forward: a 10 × 10 µm cap_cmim from each sense input to the CMFB node
     - 59.3°, -63.4°, 61.3°, -63.9°: PH1 hold and reset pass -180° with gain above 1
     - 71.6°
     - 0.0024 %, 0.156 %
     - 42.8 µVrms
     - 39.4 µA
     - 4.04 Vppd
   * - B. Split load: one 2/0.5 µm unit of each 5-unit load on the CMFB node, the CMFB diodes the
       same unit, the rest from a fixed VBP
     - 84.5°, 66.6°, 83.3°, 69.3°
     - 60.9°
     - 0.152 %, 0.022 %
     - 43.6 µVrms
     - 42.1 µA
     - 3.69 Vppd
   * - C. CMFB amplifier of lower gain with a low-impedance output: a second diode of 4 units at
       the CMFB node, with a 4-unit sink from IBIAS
     - 74.9°, 43.1°, 71.0°, 44.4°
     - 60.9°
     - 0.122 %, 0.022 %
     - not measured: the noise bench's operating point did not converge from three sets of
       starting guesses
     - 50.2 µA
     - 3.71 Vppd

A costs the settling row, as DR-18 foresaw, and passes -180° in two states. C spends 10 µA on a
loop that still has 43° in PH1 hold. B lowers the CMFB node's capacitance by more than it lowers
the loop gain and adds nothing to the outputs; it is adopted. Its fast corner's settling error
here is the summing nodes' leaving the span, which step 8 of the sizing addresses (DR-20). Its
sizes were then varied at the fast corner: the CMFB unit 2/2, 2/1 and 2/0.5 µm gave 39.0°, 54.8°
and 66.6° at the least state, 4/0.5 µm 62.5°, and 2/2 µm CMFB pairs with the 2/0.5 µm unit 75.7°.

The adopted arrangement's settling then showed the slow tail of issue 6 of the redesign: with a
weak common-mode loop (one 4/2 µm unit, 2/4 µm pairs, a PH2 crossing of 6.7 MHz at fast) the
output common mode, kicked 0.17 V up at the start of PH2, crept back with a time constant of
about 20 ns, and the differential output followed it through the OTA's gain, which depends on
the output common mode: 0.064 % at 40 ns at the fast corner (``signoff run`` of a trial sizing).
A faster loop settles the kick inside the window: at the same corner one 2/0.5 µm unit with
2/1 µm pairs (PH2 crossing 14 MHz) left 0.018 %, and two units on each side with CMFB tails of
two units (22 MHz) 0.004 % to 0.006 % (settling bench runs on copies of the netlist). Two units
also double the CMFB's range against the tail's drift and halve the outputs' offset from VCMO
(0.009 V against 0.046 V nominal, and 0.153 V on one of 20 mismatch samples with one unit). The
sizing therefore gives the CMFB two units of each load (one at slow-scan, whose current row is
30 µA), and step 7 asks the PH2 crossing to put two of the loop's time constants into the
window (8.0 MHz at survey) as well as keeping the lag budget. Its shortest unit, 2/0.5 µm, is
the last it tries: with two of them on each side the noise row read 67 µVrms at the slow corner
(trial, CMFB pairs 2/1 µm).

Findings of the swing over mismatch
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 36 30 28

   * - ID
     - Failing case
     - Measured by
     - State
   * - DR-23
     - Over mismatch the CMFB lets go of the output common mode beyond about 0.5 V of
       differential output: at commit 4cec52a the swing row read 1.32 to 3.49 Vppd over the 20
       samples (2.84 to 4.03 Vppd at the corners), and a draw of 200 samples with another seed
       gave 1.20 Vppd, the row's limit. The 2/2 µm sense pairs are fully steered by 0.28 V
       (fast) to 0.37 V (slow) on each side, and with a sample's loads off balance their
       curvature moves the common mode with the swing until the lower output meets the NMOS
       cascode. The saturation row covered only the pair, cascodes and tail, while the fixed
       loads kept 0.04 V beyond VDSsat at slow (0.068 V at fast).
     - The swing bench prints each step's outputs, common mode and CMFB node, and cm_drop_v,
       cm_rise_v and cm_departure_v; the rows output_cm_drop and output_cm_drop_mc hold the fall
       to 0.08 V, the room under the lower output at the swing row's ends (doc/design.rst,
       Common mode over the swing). benches/ota_sense.sp measures the sense range, which the
       report holds within 10 % of the prediction. The saturation command now holds every device
       of the OTA in each static state. tests/test_benches.py checks the figures on a stand-in
       whose fall is 0.0805 V and 0.0795 V, against the bench's own node voltages on the
       schematic, and without a CMFB node.
     - Built. Step 7 asks the sense range to cover 1.2 times the row's single-ended swing plus
       three sigma of the pair's VT offset with the sense tail saturated: 2/4 µm pairs (0.383 V
       at fast against 0.370 V), VCMO 1.45 V, and a 2/6 µm VBPC diode for 0.4 V across the
       loads. In the CI run at commit e56e173 (doc/design.rst, Results): the swing 1.65 Vppd at
       worst over the 20 samples on the extracted OTA, the common mode's fall 0.049 V at worst,
       every device 0.084 V beyond VDSsat at least (slow, reset, the input pair; the fixed loads
       0.15 V or more at every corner). On the schematic, 60 samples of seed 2027 gave 1.575
       Vppd and 0.052 V at worst (sample 20270040). The slower common-mode loop raises the
       settling error to 0.022 % (fast, against the 0.05 % row), and the noise row reads
       57.7 µVrms at slow against 60.

Repairs of the tests, the probe's load and the noise bench
----------------------------------------------------------

A reading of the tests with changes planted one at a time in a scratch copy, and of the
documents against a clean clone's CI run, both at commit 4cec52a, found slips that no test
caught. Each repair below names the command that now fails under its planted change.

.. list-table::
   :header-rows: 1
   :widths: 6 36 30 28

   * - ID
     - Failing case
     - Repair
     - Planted change that now fails
   * - DR-24
     - The kick tests read the bench's own count of periods; the report's probe figures were
       checked through the report's own table; step 8's worst swing over the corners had no
       test; the probe bench hung 0.176 pF per side in PH1 hold with load while the sizing
       predicted 0.31 Cs (0.142 pF); the predicted differential crossings sat 18 to 26 % above
       the probe and the report allowed 45 %; the noise bench's operating points at the fast
       corner fell back to ngspice's transient op, which left the summing nodes at 1.58 V
       against 1.22 V.
     - tests/test_kick.py holds five periods and computes its hand ratios from that count; every
       probe figure of the report's stand-in is checked against its own line
       (test_every_probe_figure_from_its_own_line); step 8's swing is
       ``leash.integrator.sizing.level_swing``, the least corner, tested in both orders and on a choice
       of VCMO; levels.spice gives the probe its load (cload) from sizes.json's load_pf, which the
       prediction takes (tests/test_probe.py::test_probe_takes_the_sizings_load); the switches on
       the summing node enter the differential loop's prediction (every crossing of both loops
       within 15 % of the probe at every corner), and the report's crossing tolerance is 25 %;
       the noise bench's DC path to the summing nodes is 10 G and 1 G, which pins them where the
       circuit puts them and converges by gmin stepping at every corner (at fast the OTA term
       31.6 µVrms before, 29.8 µVrms after, and the sum 43.6 against 42.3 µVrms; the bench on the
       schematic, leash's own run).
     - ``.param periods=1`` in benches/integrator_kick.sp: six kick tests fail. The PH2 and PH1
       hold with load margins exchanged in leash/report.py's PROBE_FIGURES: the own-line test
       fails. max in place of min in level_swing: four level tests fail. A ``.param cload`` of
       the bench's own, or a load_pf that levels.spice does not carry: the load test fails.
   * - DR-25
     - The integrator's layout, extracted by Magic with R and C, could not be judged within the
       CI budget: each operating point of the extracted integrator needed ngspice's gmin stepping
       (20 to 60 s with KLU, 4 minutes without), a probe run took over 20 minutes and the noise
       bench did not finish in signoff's 30 minutes; with 100 GΩ and 10 GΩ DC paths the summing
       nodes' level sat on ngspice's current tolerance (1.54 V against 1.22 V). Once judged, the
       extracted integrator misses the settling row (0.263 % at slow, the worst of both steps,
       leash's run at commit 7b14e4f) and the noise row
       (60.5 µVrms) that its schematic met, since the extraction's wiring (80 fF on each summing
       node, 84 fF on each output) is above the sizing's allowance (20 and 80 fF); its predicted
       crossings lie up to twice the extracted probe's.
     - The sign-off takes the project's extracted netlist (``leash.extraction``): Magic's, with
       the resistors under 100 Ω and those of the supplies merged and every capacitor kept; the
       benches' DC paths to the summing nodes are 10 MΩ and 1 MΩ, and the probe and supply
       benches have a 1 TΩ shunt at every node and KLU, so the operating points converge in about
       3 s and the probe runs in under a minute. The settling bench reads 10 to 23 % lower on the
       project's netlist than on Magic's (doc/design.rst, Layout). The report holds the
       predictions to the integrator's schematic benches and prints the extracted figures
       beside (miss:predictions_against_the_extraction). The settling and noise misses stand in
       signoff/pending with their figures; a resizing with the extraction's wiring met both on
       its own extraction at slow and was not adopted (doc/design.rst, Results).
     - A resistor of 99.9 Ω kept or one of 100.1 Ω merged, or a supply resistor kept:
       tests/test_extraction.py fails. An extracted integrator without one of the OTA's devices:
       the saturation finder fails, naming it. The integrator's switch ring left open
       (tests/faults/integrator_guard_ring_open.patch): the guard-ring rule names each of its
       devices, and signoff's fault entry holds it.
   * - DR-26
     - In a closed loop through two columns the extracted integrator misread a dark pixel by 0.24
       to 0.41 V: unequal, P-to-N coupled bottom-plate lines.
     - high
     - Lines from the slices' foot; P and N apart.
     - Row joint_readout; fault bottom_plate_lines_unequal.
   * - DR-27
     - The settling bench stepped the output down only; stepping it up reads 0.263 % at slow
       against 0.160 %.
     - medium
     - Both steps at both ends; the worst counts.
     - tests/test_integrator.py, one-step test.
   * - DR-28
     - DR-26's lines, under the Cf rows, put 75 fF on the outputs; the falling step at -0.25 V
       read 0.062 % at slow.
     - low
     - Lines on Metal2 under the array: 32 fF, 0.041 %.
     - Row settling_falling_full.
