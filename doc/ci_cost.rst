CI cost
=======

.ci/run must stay under 120 core-minutes. A core-minute is a minute of user plus system time of a step's processes, as /usr/bin/time reports it, so the
figure does not depend on how many cores the machine has. .ci/run prints both figures for each
of its steps. Every ngspice run of the sign-off uses one thread ([spice] init), so the sum of the
runs' wall times, from their files' times in build/signoff/integrator_survey/spec, stands for
their core time.

Latest run
----------

``bash .ci/run`` with an empty HOME on a clean clone of main at commit 9c99aa0, on this 8-core
machine, the OTA and the integrator extracted with R and C (the integrator's rows on the
project's netlist from Magic's, leash.extraction). Another of leash's simulations shared the
machine for part of the run.

.. list-table:: Steps of .ci/run at commit 9c99aa0
   :header-rows: 1

   * - Step
     - Wall time
     - Core-minutes
   * - make venv
     - 28 s
     - 0.5
   * - make all (tables, sizing of both configurations, loop, netlists, four layouts, the
       integrator's extraction, report with the integrator's schematic probe and noise)
     - 293 s
     - 9.6
   * - make test (guard-ring rule, pytest 751 s, spec 474 s and faults 551 s of wall time, then
       the report against the extracted figures)
     - 1796 s
     - 71.7
   * - total
     - 2117 s
     - 81.8

.. list-table:: Spec rows by bench, the same run
   :header-rows: 1

   * - Bench
     - Runs
     - Core-minutes
   * - probe (extracted integrator, 20 mismatch samples at typ)
     - 23
     - 16.9
   * - settling, with its span script (extracted integrator)
     - 3
     - 11.5
   * - noise (extracted integrator)
     - 3
     - 6.6
   * - swing (extracted OTA)
     - 23
     - 5.2
   * - saturation (the project's command, extracted integrator)
     - 23
     - 1.8
   * - gain (extracted OTA)
     - 23
     - 1.7
   * - supply (extracted integrator)
     - 23
     - 1.3
   * - input_range, ota_supply
     - 6
     - 0.5

pytest (715 tests and 37 expected failures) takes about 12 core-minutes in one process. The
planted faults take about 9 minutes of wall time, most of it the halved pair's settling row on a
rebuilt and extracted integrator at three corners. On Magic's own netlist of the integrator,
before its resistors were merged, one probe run took over 20 minutes and the noise bench did
not finish in 30 (doc/design.rst, Layout); the integrator's rows would not have fitted the
budget.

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
