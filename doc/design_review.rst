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
       without_slewing holds the error to k·exp(-t/tau). The settling row needs the integrator:
       not built yet.
   * - DR-2
     - The phase-margin probe had nowhere to cut either loop: the OTA output, Cf and the CMFB
       sense were one net, and the common-mode loop lay inside the OTA.
     - high
     - The OTA has separate CMFB sense inputs (SENP, SENN); the integrator will bring OTAP and
       OTAN out apart from OUTP and OUTN, joined by every bench and tile.
     - The OTA's ports are checked by tests/test_netlist.py. The probe bench needs the
       integrator: not built yet.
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
       integrator's DC-level check: not built yet.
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
     - Not built yet (noise bench).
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
       comes with the settling bench; its predicted error at slow is 0.031 %, under the 0.05 % row.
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

Four more cases came from a second reading of the plan. Each concerns a part that is not built
yet, so each rule is written into the part's description in doc/design.rst and the case stands
as a ``miss:`` row in signoff/pending until the part and its bench exist.

.. list-table::
   :header-rows: 1
   :widths: 6 44 30 20

   * - Case
     - Failing case
     - Rule for the part
     - State
   * - 1
     - The column line can sit near 2.8 V at the fast corner. With references centred at 1.8 V,
       charge balance moves the summing nodes to VCMI + REFcm - INcm, about VCMI - 1.0 V, where
       the NMOS pair stops working. The OTA alone shows the edge: with the offset servo holding
       its outputs, its gain stays at or above 60 dB for an input common mode from 0.2 V
       (0.3 V at the fast corner) to 1.4 V, so 0.1 V lies outside at every corner (bench
       input_range, ``signoff sim signoff/integrator_survey.toml input_range --schematic``).
     - The INP/INN common-mode range is set from the column's corner results, the reference
       common mode or a level shift suits it, and the integrator's gain and settling benches run
       at both ends of that range.
     - not built yet (integrator, pixel column)
   * - 2
     - Without a row-select device a column of more than one pixel cannot be read: a freshly
       reset pixel drives the line over any pixel being read.
     - A row-select transistor and its port are part of the pixel, and the follower is sized and
       benched through it with an unselected pixel at the reset level on the same line.
     - not built yet (pixel column)
   * - 3
     - Phase margin probed only in PH2. In PH1 the feedback factor rises to about 0.75 and in
       reset to 1, so the loop's unity-gain frequency is 1.8 and 2.2 times higher, and a loop
       with 60° in PH2 has about 48° and 45° there.
     - The probe bench measures the PH2, PH1-hold (with and without the second stage's load) and
       reset states, and the rows report the lowest differential and common-mode margins.
     - not built yet (probe bench)
   * - 4
     - The noise bench counts one side's kT/C. A differential sample has 2kT/Cs, so two events
       give 4kT/(Cs OSR): 39.3 µV at 0.40 pF, OSR 32 and 85 °C, not 27.8 µV. The hand check
       n kT/(Cs OSR) repeats the error.
     - The bench measures the variance of the differential sampled voltage with independent
       sources on the two sides, and the hand check and the report predict 2n kT/(Cs OSR).
     - not built yet (noise bench)
