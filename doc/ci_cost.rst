CI cost
=======

.ci/run must stay under 120 core-minutes. A core-minute is a minute of user plus system time of a step's processes, as /usr/bin/time reports it, so the
figure does not depend on how many cores the machine has. .ci/run prints both figures for each
of its steps. Every ngspice run of the sign-off uses one thread ([spice] init), so the sum of the
runs' wall times, from their files' times in build/signoff/integrator_survey/spec, stands for
their core time.

Latest run
----------

``bash .ci/run`` with an empty HOME on a clean clone of main at commit 2a1636e, on this 8-core
machine, the OTA, the integrator and the pixel column extracted with R and C (the integrator's
rows on the project's netlist from Magic's, leash.extraction). It exited with code 0, with
105.3 core-minutes of the 120. The run at commit 6a50403, whose settling bench stepped one way
only, took 98.5 core-minutes, and the one at 3f6d430, before the closed-loop readout bench, 47.5.

.. list-table:: Steps of .ci/run at commit 2a1636e
   :header-rows: 1

   * - Step
     - Wall time
     - Core-minutes
   * - make venv
     - 20 s
     - 0.3
   * - make all (tables, sizing of both blocks at both configurations, loop, netlists, six
       layouts, the integrator's extraction, report with the integrator's schematic probe and
       noise)
     - 181 s
     - 6.0
   * - make test (guard-ring rule, pytest 692 s, both sign-offs, faults, report against the
       extracted figures)
     - 2208 s
     - 99.0
   * - total
     - 2409 s
     - 105.3

.. list-table:: Spec rows by bench, the same run
   :header-rows: 1

   * - Bench
     - Runs
     - Core-minutes
   * - readout (two extracted pixel columns driving the extracted integrator in a closed loop,
       two runs of 32 cycles a corner)
     - 3
     - 15.1
   * - settling, four runs a corner, with its span script (extracted integrator)
     - 3
     - 12.5
   * - probe (extracted integrator, 20 mismatch samples at typ)
     - 23
     - 9.5
   * - joint (three extracted pixel columns driving the extracted integrator)
     - 3
     - 7.3
   * - noise (extracted integrator)
     - 3
     - 5.7
   * - swing (extracted OTA)
     - 23
     - 3.4
   * - saturation (the project's command, extracted integrator)
     - 23
     - 1.2
   * - gain (extracted OTA)
     - 23
     - 1.1
   * - supply (extracted integrator)
     - 23
     - 0.9
   * - input_range, ota_supply
     - 6
     - 0.3
   * - pixel column: column, follower, supply (extracted column)
     - 69
     - 1.0

pytest (750 tests and 37 expected failures) takes about 12 core-minutes in one process, most of
it the settling bench's four runs on the schematic at three corners. The integrator's planted
faults take 872 s of wall time, most of it the restored bottom-plate lines
(bottom_plate_lines_unequal: a rebuilt and extracted integrator and the readout bench at three
corners, 866 s) and the halved pair's settling row on a rebuilt and extracted integrator at three
corners (652 s); the pixel column's fault takes 34 s. The readout and settling benches cost
about as much again in their faults as in the sign-off, so the two together take about half of
the run. On Magic's own netlist of the integrator, before its resistors were merged, one probe
run took over 20 minutes and the noise bench did not finish in 30 (doc/design.rst, Layout); the
integrator's rows would not have fitted the budget.

Tried and not adopted
---------------------

Runs since the first are in this file's history in git. The settling bench prints every 1 ns,
since 0.1 ns gave the same error with twice the time; its trials with reltol 1e-4, gear
integration, coarser print steps and the probe's starting guesses kept the figure or saved
little. KLU halves the settling and kick benches and stays there; on the schematic it once made
the probe's operating points fall back to gmin stepping, but with the 10 MΩ DC paths and the 1 TΩ
shunt the probe and supply benches converge directly with it, schematic and extracted alike, and
take it. .noise does not run with KLU, so the noise bench keeps the default solver. On the
extracted integrator, merging the resistors under 1 Ω or 10 Ω instead of 100 Ω, or keeping the
signal nets' resistors, brought gmin stepping back at 8 to 16 s an operating point, 17 of them in
a probe run. The probe and swing benches start every operating point from guesses on every net of the
OTA. The noise bench tried solving each state's operating point first and taking it as the
guesses of the analyses after it, as the probe does; its operating points still went through gmin
stepping, and it was left out.
