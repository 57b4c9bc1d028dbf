CI cost
=======

.ci/run must stay under 120 core-minutes. A core-minute is a minute of user plus system time of a step's processes, as /usr/bin/time reports it, so the
figure does not depend on how many cores the machine has. .ci/run prints both figures for each
of its steps. Every ngspice run of the sign-off uses one thread ([spice] init), so the sum of the
runs' wall times, from their files' times in build/signoff/integrator_survey/spec, stands for
their core time.

Latest run
----------

``bash .ci/run`` with an empty HOME on a clean clone of main at commit 3f6d430, on this 8-core
machine, the OTA, the integrator and the pixel column extracted with R and C (the integrator's
rows on the project's netlist from Magic's, leash.extraction). It exited with code 0. The run
before it, at commit e599375, went through the same steps in 94.8 core-minutes (venv 0.4, build
9.8, test 84.6), twice this run in every step; the machine's load during that run was not
recorded, so the cause is not known.

.. list-table:: Steps of .ci/run at commit 3f6d430
   :header-rows: 1

   * - Step
     - Wall time
     - Core-minutes
   * - make venv
     - 19 s
     - 0.3
   * - make all (tables, sizing of both blocks at both configurations, loop, netlists, six
       layouts, the integrator's extraction, report with the integrator's schematic probe and
       noise)
     - 168 s
     - 5.4
   * - make test (guard-ring rule, pytest 398 s, both sign-offs, faults, report against the
       extracted figures)
     - 1004 s
     - 41.8
   * - total
     - 1191 s
     - 47.5

.. list-table:: Spec rows by bench, the same run
   :header-rows: 1

   * - Bench
     - Runs
     - Core-minutes
   * - joint (three schematic pixel columns driving the extracted integrator)
     - 3
     - 6.4
   * - probe (extracted integrator, 20 mismatch samples at typ)
     - 23
     - 5.9
   * - settling, with its span script (extracted integrator)
     - 3
     - 4.8
   * - noise (extracted integrator)
     - 3
     - 3.9
   * - swing (extracted OTA)
     - 23
     - 2.7
   * - saturation (the project's command, extracted integrator)
     - 23
     - 0.8
   * - gain (extracted OTA)
     - 23
     - 0.8
   * - supply (extracted integrator)
     - 23
     - 0.6
   * - input_range, ota_supply
     - 6
     - 0.3
   * - pixel column: column, follower, supply (extracted column)
     - 69
     - 0.8

pytest (739 tests and 37 expected failures) takes about 7 core-minutes in one process. The
integrator's planted faults take 288 s of wall time, most of it the halved pair's settling row
on a rebuilt and extracted integrator at three corners; the pixel column's fault takes 30 s. On Magic's own netlist of the integrator, before its resistors were merged, one
probe run took over 20 minutes and the noise bench did not finish in 30 (doc/design.rst,
Layout); the integrator's rows would not have fitted the budget.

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
