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

``bash .ci/run`` with an empty HOME on a clean clone of main at commit 760024e, on this 8-core
machine, the OTA extracted with R and C:

.. list-table:: Steps of .ci/run at commit 760024e
   :header-rows: 1

   * - Step
     - Wall time
     - Core-minutes
   * - make venv
     - 41 s
     - 0.7
   * - make all (tables, sizing of both configurations, loop, netlists, layout, report)
     - 160 s
     - 4.3
   * - make test (pytest 641 s, spec 270 s and faults 339 s of wall time, then the report
       against the extracted OTA)
     - 1255 s
     - 49.4
   * - total
     - 1456 s
     - 54.4

.. list-table:: Spec rows by bench, the same run
   :header-rows: 1

   * - Bench
     - Runs
     - Core-minutes
   * - probe (integrator schematic, 20 mismatch samples at typ)
     - 23
     - 11.1
   * - settling, with its span script
     - 3
     - 6.6
   * - swing (extracted OTA)
     - 23
     - 4.4
   * - noise
     - 3
     - 3.1
   * - saturation (the project's command)
     - 23
     - 1.6
   * - gain (extracted OTA)
     - 23
     - 1.5
   * - supply (integrator)
     - 23
     - 1.3
   * - input_range, ota_supply
     - 6
     - 0.5

pytest (678 tests and 36 expected failures) takes about 11 core-minutes in one process, of which
the settling bench at typ and fast for the prediction's listed miss is about 3; the faults, the
halved input pair's sizing and its gain and settling rows among them, take most of the rest.
Earlier runs of this change: 68.5 core-minutes at commit 799bec0 (build 8.7, test 59.3), over
the limit, before the sizing's sense-range search was made four times faster and before the
report kept its schematic runs; 53.2 at e56e173; 56.5 at e8e3bb0, which added the settling
test at typ and fast. Runs differ by a few core-minutes with the machine's other load.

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
