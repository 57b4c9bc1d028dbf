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
       at the slow corner (leash.integrator). The settling bench on the integrator's schematic
       (signoff run at commit 9b32cab, see doc/design.rst, Results) measured 0.024 % at slow
       against 0.0099 % predicted by k·exp(-t/tau), which tests/test_integrator.py::test_settling_
       against_the_single_pole_prediction holds within a factor of 2. The row is missed at the
       fast corner (0.197 %), where the summing nodes sit at 1.41 V, past the OTA's input range.
   * - DR-2
     - The phase-margin probe had nowhere to cut either loop: the OTA output, Cf and the CMFB
       sense were one net, and the common-mode loop lay inside the OTA.
     - high
     - The OTA has separate CMFB sense inputs (SENP, SENN); the integrator will bring OTAP and
       OTAN out apart from OUTP and OUTN, joined by every bench and tile.
     - The integrator brings OTAP and OTAN out apart from OUTP and OUTN
       (tests/test_integrator.py::test_ports_match_the_design_and_the_signoff_configuration).
       The probe bench cuts both loops there; tests/test_probe.py::test_bench_against_open_loop
       holds its PH2 margins against a loop opened with a 1 TH inductor (86.6° against 85.9°
       differential, 25.1° against 22.4° common mode), and a swapped injection voids the run.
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
       0.1 V of VCMO in the probe bench's PH2 operating point: 4.3 mV at worst over the corners and
       20.1 mV over the 20 samples. ngspice finds no operating point with 10 TΩ and 1 TΩ, so the
       resistors are 100 GΩ and 10 GΩ at DC and 10 TΩ and 1 TΩ in AC and noise (ac= value).
   * - DR-4
     - The input pair that the plan implied (5.5 µm / 0.45 µm at 10 µA) gives 43.5 µVrms of
       flicker noise per device from 20 Hz to 156 kHz at the slow corner, 131 µVrms at the input
       after a noise gain of 2.125, against 60 µVrms. Slow-scan fails the same way.
     - high
     - Choose the pair's gate area from the flicker and thermal densities, iterate Cp and β, and
       never shrink it at slow-scan. The gm/ID sizing chose 29.3 µm² per device at 0.6 µm with
       Cs = 0.62 pF, which predicts 53.5 µVrms at slow (survey).
     - tests/test_gmid.py::test_inband_noise_matches_table holds one device's .noise against the
       tables' prediction (+3.1 %); the report holds the OTA's predicted noise against its .noise
       bench at every corner (8 to 14 % high); tests/test_sizing.py::test_slow_scan_pair_area_at_
       least_survey. The noise row needs the integrator: not built yet.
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
     - benches/integrator_noise.sp. Its kT/C term is within 5 % of 4kT/(C·32) on the input
       port's capacitance (tests/test_integrator_noise.py::test_ktc_term_against_port_
       capacitance) but 16 to 19 % under it on Cs alone, because Rn also charges the bottom
       plates' parasitics and the top-plate switch's noise is not in the transient
       (miss:ktc_term_against_hand in signoff/pending).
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
     - The sizing predicts the halved pair's gain and error at each corner. The gain entry of
       the fault (input_pair_halved_gain) does not catch: the halved pair measured 70.9, 70.8
       and 70.7 dB at typ, slow and fast on the extracted netlist against 70.9, 70.6 and
       70.4 dB predicted and a 60 dB row, so it stands in signoff/pending. The settling entry
       (input_pair_halved_settling) is in the configuration; its predicted error at slow is
       0.029 %, under the 0.05 % row, and the clean design already misses the row at the fast
       corner, so the entry has no passing item to turn.
   * - DR-10
     - An NMOS reset leaves the pixel node at 2.09 V at the slow corner, which pushes the
       follower into its least linear range.
     - medium
     - A PMOS reset transistor resets the node fully to VDD.
     - Not built yet (pixel column).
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
       its outputs, its gain stays at or above 60 dB for an input common mode from 0.2 V
       (0.3 V at the fast corner) to 1.4 V (bench input_range).
     - REFcm tracks the column's reset level less a quarter of the swing, and the integrator's
       gain and settling benches run at both ends of INcm - REFcm.
     - The gain bench takes the lower gain of 0.85 V and 1.35 V at the OTA's inputs (68.1 dB
       at worst on the extracted OTA). The settling bench runs both ends with the sizing's
       estimate of the column level; at the fast corner the summing nodes settle at 1.41 V,
       past the input range, and the row is missed there (0.197 %). The joint bench of column
       and integrator is not built yet (miss:review2_column_common_mode).
   * - DR-13
     - Without a row-select device a column of more than one pixel cannot be read: a freshly
       reset pixel drives the line over any pixel being read.
     - A row-select transistor and its port are part of the pixel, and the follower is sized and
       benched through it with an unselected pixel at the reset level on the same line.
     - not built yet (pixel column)
   * - DR-14
     - Phase margin probed only in PH2. In PH1 the feedback factor rises to about 0.75 and in
       reset to 1, so the loop's unity-gain frequency is 1.8 and 2.2 times higher, and a loop
       with 60° in PH2 has about 48° and 45° there.
     - The probe bench measures the PH2, PH1-hold (with and without the second stage's load) and
       reset states, and the rows report the lowest differential and common-mode margins.
     - Built (benches/integrator_probe.sp). The differential loop's lowest state is PH1 hold
       without load, 61.8° at worst against 84.8° to 87.0° in PH2. The common-mode loop has
       -2.9° to 0.8° at its lowest state (reset) and 20° to 25° in PH2; see DR-16.
   * - DR-15
     - The noise bench counts one side's kT/C. A differential sample has 2kT/Cs, so two events
       give 4kT/(Cs OSR): 39.3 µV at 0.40 pF, OSR 32 and 85 °C, not 27.8 µV. The hand check
       n kT/(Cs OSR) repeats the error.
     - The bench measures the variance of the differential sampled voltage with independent
       sources on the two sides, and the hand check and the report predict 2n kT/(Cs OSR).
     - Built (benches/integrator_noise.sp); a planted one-sided term falls outside the hand
       check (tests/test_integrator_noise.py::test_one_sided_ktc_term_falls_outside_hand).

Findings of the integrator's benches
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 44 30 20

   * - ID
     - Failing case
     - Work so far
     - State
   * - DR-16
     - The common-mode loop of the OTA in the integrator has a margin of -2.9° to 0.8° in reset
       and 4.5° to 7.6° in PH1 hold, so it is unstable or nearly so; its crossing lies near
       55 MHz, where the CMFB node (the gates of the 10 µm by 2 µm PMOS loads, driven by a
       one-unit diode) already turns the phase. Besides the CMFB amplifier, the outputs reach
       the inputs through Cf (and the reset switch), and the pair's sources drive the large tail
       node, which closes a second common-mode loop that does not pass the CMFB amplifier.
     - Trials on the fast corner's probe, each on a copy of the OTA netlist with the named devices
       changed by a script (none adopted):
       CMFB pairs 1/4, 1/2 and 1/8 µm instead of 4/1 µm: reset 2.6° to 5.9°, PH2 33° to 43°;
       20 pF or 1 pF on the CMFB node: reset 3.9° and 0.8°; CMFB tails and loads of 2 units:
       reset 21°, and of 4 units (20 µA more): 62° to 81° in every state with 1/8 µm pairs,
       but the OTA stops working at the slow corner (gain -36 dB), and 14° in reset with
       2/2 µm pairs; one fifth of each PMOS load driven by the CMFB and four fifths from a
       fixed bias (2.5 µA more): PH2 70°, PH1 hold 39° and 66° with load, reset 17°.
     - open: cmfb_phase_margin and cmfb_phase_margin_mc in signoff/pending
