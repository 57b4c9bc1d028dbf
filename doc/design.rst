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

The ideal loop peaks at 87.1 dB SQNR at -0.5 dBFS, beside the reference's 88 dB, which is never
used as a pass mark. At the overload level of 0.9 the first integrator swings to 0.150 of full
scale and the second to 0.165, and the first integrator's largest step in one cycle is 1.74 LSB,
under the 2 LSB step of the settling bench.

The non-ideal runs give only the first integrator circuit effects: finite OTA gain as a leaky
integrator, linear settling from an initial error of k steps (with slewing where the initial
slope exceeds the tail current over C_L,eff) for the time that PH2 leaves after the comparators,
two events of differential kT/C noise per cycle at 85 °C, and unit-capacitor mismatch from the
kit's cap_cmim model (1 %·µm over the unit's side) with a fixed seed. For now the OTA is the first-cut survey estimate (β = 0.430,
C_L,eff = 0.308 pF, gm = 156 µS, 30 µA tail), with its DC gain at the gain row's 60 dB. That
gives τ = 4.83 ns with 5 % for the PH2 switches and k = 1.56 from the capacitors.

.. list-table:: SNDR at 0.9 of full scale, survey (run at commit 1184059)
   :header-rows: 1

   * - Non-ideality
     - SNDR
   * - none
     - 87.1 dB
   * - finite DC gain (60 dB)
     - 87.5 dB
   * - settling and slewing
     - 87.1 dB
   * - kT/C noise
     - 82.2 dB
   * - unit mismatch
     - 75.5 dB
   * - all four
     - 75.0 dB

Mismatch of the 16 units dominates. D[15:0] takes the units in thermometer order, so the DAC's
static error reaches the output unshaped as harmonics. DWA, which would shape it, belongs to the
next release. With this OTA the borrow hardly moves the SNDR: the error of a 2 LSB step falls
from 0.046 % at zero borrow to 0.017 % at 0.12 and 0.011 % at 0.18, and settling alone costs
nothing measurable at any of them. The borrow matters for the settling row and for the clock
invariant, which fails at zero borrow, more than for the loop's SNDR. Slow-scan, with four times
the time, settles fully at every borrow.

Two second checks stand behind these figures. The pure second-order loop (b2 = c1 = 2) gives
81.8 dB at -6 dBFS against 82.2 dB from 6.02 N + 1.76 - 12.9 + 50 log10(OSR), and the spectrum
routine reads a sine with added white noise within 0.5 dB of the hand value
(tests/test_loop.py). The kT/C lane agrees with the quantization noise plus 2n kT/(Cs OSR) within
0.5 dB, and the mismatch lane agrees with the ideal output less the DAC's static error at each
code within 1.5 dB.

Telescopic OTA
--------------

The signal path is an NMOS input pair (M1, M2) under NMOS cascodes (M3, M4), loaded by PMOS
cascodes (M5, M6) on PMOS current sources (M7, M8), with an NMOS tail (M9). The inverting
output OUTN sits on M1's side, so OUTP - OUTN follows INP - INN.

The output common mode is held by a continuous-time CMFB amplifier of two NMOS pairs. MC1 and
MC2 compare SENP with VCMO, MC3 and MC4 compare SENN with VCMO, and the VCMO halves' drains meet
at the diode MC8, whose gate drives the load gates of M7 and M8. When the outputs rise, less
current reaches MC8, its gate rises, and the loads give less current. SENP and SENN are ports of
their own, so that a bench can cut the common-mode loop apart from the differential one; every
bench here joins them to OUTP and OUTN.

Bias comes from IBIAS, sunk by the diode MB0, whose gate is the IBIAS port itself. MB0's
mirrors feed the tail, both CMFB tails and the PMOS cascode bias. The PMOS cascode gate VBPC is
the gate of a narrow diode (MB2) that runs at about three times the loads' current density,
which leaves about 0.35 V across the loads. MB3 mirrors MB2 into two stacked NMOS diodes (MB4 on
MB5) that set the NMOS cascode gate VBNC, so that the pair's drains sit about 0.45 V above its
source.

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
     - differential input, common mode about 1.1 V
   * - OUTP, OUTN
     - output
     - differential output
   * - SENP, SENN
     - input
     - CMFB sense, joined to OUTP and OUTN outside the cell
   * - VCMO
     - input
     - output common-mode reference, 1.6 V in the benches
   * - IBIAS
     - input
     - 5 µA reference current, sunk by the cell

First-cut sizing
----------------

``leash.sizing.first_cut_survey`` sizes the OTA with a hand calculation from the survey
estimate. With Cs = Cf = 0.40 pF, Cp = 0.13 pF and C_L = 0.08 pF, β = 0.43 and C_L,eff = C_L + Cf (1 - β)
= 0.31 pF. The settling window of 40 ns, an error of 0.05 % and an initial error of k = 1.6
steps give τ ≤ 40 ns / ln(1.6 / 0.0005) = 4.96 ns, of which the OTA gets 95 %, so
gm1 = C_L,eff / (β τ_OTA) = 152 µS.

The input pair gets 50 µm² per device for flicker noise, drawn as 25 µm / 2 µm in four fingers.
Its current comes in whole mirror units of 2.5 µA. The function takes the smallest number of
units whose gm, from the EKV interpolation gm/ID = 2 / (n U_T (1 + sqrt(1 + 4 IC))) with
n = 1.3 and a specific current of 0.226 µA per square, reaches the target: twelve units, 15 µA
a side, 156 µS. The tail, the two CMFB tails (2.5 µA each) and the two bias branches (2.5 µA
each) draw 40 µA from VDD, 45 µA with IBIAS.

The result goes to build/survey/sizes.json with each device's nets, which the netlist and the
layout read. Every size is on the 5 nm grid and inside the model and PCell ranges
(``leash.grid``).

Layout
------

The layout is drawn by leash/layout/ota.py in KLayout from the SG13_dev PCells. The input pair
is a common-centroid array, ABBA over BAAB, with a dummy finger at both ends of each row. The
NMOS devices sit in one closed ptap ring and the PMOS devices in an ntap ring inside their
NWell. Every port is labelled once on metal in the top cell.

Benches
-------

The OTA benches hold the operating point with an offset servo: a transconductor integrates the
differential output error onto 1 F and drives the input pair's differential voltage. At DC the
servo's loop gain is about 10^3 times the OTA's, so every mismatch sample sits at its own
balance; at 1 Hz the servo's contribution is under 0.2 % of the input.

.. list-table:: Benches
   :header-rows: 1

   * - Bench
     - Deck
     - Figure
   * - gain
     - benches/ota_gain.sp
     - dc_gain_db, differential gain at 1 Hz
   * - swing
     - benches/ota_swing.sp
     - linear_swing_vppd, the differential output span where the gain at 1 Hz stays at or
       above 60 dB; 0.1 V strides from zero on each side, then five halvings (3 mV)
   * - supply
     - benches/ota_supply.sp
     - iq_ua, the current from VDD plus IBIAS
   * - input_range
     - benches/ota_input_range.sp
     - icmr_low_v and icmr_high_v, the input common-mode span around 1.1 V where the gain stays
       at or above 60 dB, in 0.1 V steps (no specification row)

Rules for the parts not built yet
---------------------------------

These rules come from the second review of the plan (doc/design_review.rst) and bind the parts
when they are built.

- Integrator: the INP/INN common-mode range is specified from the pixel column's corner
  results, and the reference common mode, or a level shift, is chosen so that the summing
  nodes stay inside the OTA's input range (0.3 V to 1.4 V today). The gain and settling benches
  run at both ends of the input range.
- Pixel column: each pixel has a row-select transistor and its port. The follower is sized and
  benched through it, with at least one unselected pixel at the reset level on the same line.
- Probe bench: the loop is probed in the PH2, PH1-hold (with and without the second stage's
  load) and reset states, and the rows report the lowest differential and common-mode margins.
- Noise bench: the variance is taken of the differential sampled voltage, with independent
  trrandom sources on the two sides; the hand check and the report predict 2n kT/(Cs OSR).

Results
-------

The figures below are from ``signoff run signoff/integrator_survey.toml`` inside the .ci/run of
a clean clone at commit 1184059, on Magic's extracted netlist with R and C (parasitics = "rc",
553 resistors and 189 fF of wiring capacitance). Each row holds at the typical, slow and fast
corners and over 20 mismatch samples at the typical corner.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst, corners
     - Worst, 20 samples
     - Margin
   * - DC gain
     - at least 60 dB
     - 79.7 dB (slow)
     - 79.6 dB
     - 19.6 dB
   * - Linear output swing
     - at least 1.2 Vppd
     - 1.89 Vppd (slow)
     - 1.75 Vppd
     - 0.55 V
   * - Quiescent current
     - at most 60 µA
     - 43.9 µA (fast)
     - 46.1 µA
     - 13.9 µA

The layout measures 23.4 µm by 79.6 µm (1862 µm²) and passes the kit's DRC deck and LVS. In the
extracted netlist one input-pair dummy carries the guard ring's diffusion as its source area
(as = 75.9 µm², ps = 568 µm). All its terminals are on VSS, so it changes nothing,
but its area figures are not the dummy's own.

The capacitance-only extraction (.ci/run at commit 70184dd) gave the same worst corner figures,
and 79.7 dB, 1.75 Vppd and 46.1 µA as the worst of the 20 samples.
