CI cost
=======

.ci/run must stay at or under 60 core-minutes, half of the project's 120. A core-minute is a
minute of user plus system time of a step's processes, as /usr/bin/time reports it, so the
figure does not depend on how many cores the machine has. .ci/run prints both figures for each
of its steps. Every ngspice run of the sign-off uses one thread ([spice] init), so the sum of the
runs' wall times, from their files' times in build/signoff/integrator_survey/spec, stands for
their core time.

Latest run
----------

``bash .ci/run`` with an empty HOME on a clean clone of main at commit e56e173, on this 8-core
machine, the OTA extracted with R and C:

.. list-table:: Steps of .ci/run at commit e56e173
   :header-rows: 1

   * - Step
     - Wall time
     - Core-minutes
   * - make venv
     - 32 s
     - 0.5
   * - make all (tables, sizing of both configurations, loop, netlists, layout, report)
     - 180 s
     - 4.9
   * - make test (pytest 491 s, spec 268 s and faults 384 s of wall time, then the report
       against the extracted OTA)
     - 1148 s
     - 47.8
   * - total
     - 1360 s
     - 53.2

.. list-table:: Spec rows by bench, the same run
   :header-rows: 1

   * - Bench
     - Runs
     - Core-minutes
   * - probe (integrator schematic, 20 mismatch samples at typ)
     - 23
     - 10.7
   * - settling, with its span script
     - 3
     - 7.0
   * - swing (extracted OTA)
     - 23
     - 4.6
   * - noise
     - 3
     - 3.2
   * - saturation (the project's command)
     - 23
     - 1.7
   * - supply (integrator)
     - 23
     - 1.3
   * - gain (extracted OTA)
     - 23
     - 1.2
   * - input_range, ota_supply
     - 6
     - 0.5

pytest (671 tests and 34 expected failures) takes about 8 core-minutes in one process, and the
faults, the halved input pair's sizing and its gain and settling rows among them, most of the
rest. The run at commit 799bec0, before the sizing's sense-range search was made four times
faster and before the report kept its schematic runs, took 68.5 core-minutes (build 8.7, test
59.3), over the limit.

Tried and not adopted
---------------------

Runs since the first are in this file's history in git. The settling bench prints every 1 ns,
since 0.1 ns gave the same error with twice the time; its trials with reltol 1e-4, gear
integration, coarser print steps and the probe's starting guesses kept the figure or saved
little. KLU halves the settling and kick benches and stays there; it made the probe's operating
points fall back to gmin stepping, and .noise does not run with it, so those keep the default
solver. The probe and swing benches start every operating point from guesses on every net of the
OTA. The noise bench tried solving each state's operating point first and taking it as the
guesses of the analyses after it, as the probe does; its operating points still went through gmin
stepping, and it was left out.
