CI cost
=======

The whole of .ci/run must stay under 120 core-minutes. A core-minute here is a minute of user
plus system time of the step's processes, as /usr/bin/time reports it, so the figure does not
depend on how many cores the machine has. .ci/run prints both figures for each of its steps.

The figures below come from one run of ``bash .ci/run`` with an empty HOME on a clean clone of
main at commit 1184059, on this 8-core machine, with the OTA extracted with R and C. The parts
of make test were then timed in the same clone, pytest and ``signoff run
signoff/integrator_survey.toml --only spec`` side by side, so their wall times are longer than
alone.

.. list-table:: Steps of .ci/run
   :header-rows: 1

   * - Step
     - Wall time
     - Core-minutes
   * - make venv (pip install of requirements.txt)
     - 43 s
     - 0.7
   * - make all (invariants, loop at both configurations, sizes, netlist, layout)
     - 31 s
     - 0.5
   * - make test (pytest and signoff run)
     - 306 s
     - 24.0
   * - total
     - 380 s
     - 25.2

.. list-table:: Parts of make test
   :header-rows: 1

   * - Part
     - Wall time
     - Core-minutes
   * - pytest (144 tests), in the CI run
     - 117 s
     - not measured apart
   * - pytest, timed apart
     - 251 s
     - 4.5
   * - of which the swing bench against its fine sweep, timed apart
     - 177 s
     - not measured apart
   * - drc, lvs and pex, in the CI run
     - 20 s
     - not measured apart
   * - faults (the layout short and the c1 coefficient), in the CI run
     - 10 s
     - not measured apart
   * - spec, all rows, timed apart
     - 183 s
     - 19.7

The spec rows cost twice what they did with capacitance only (9.9 core-minutes at commit
70184dd). Most of it is the swing bench, whose 23 runs each solve about 37 operating points on
the extracted netlist, now with its 553 wiring resistors. The total stays far under the budget,
so the bench is left as it is. The behavioural loop costs about 12 s of one core for each
configuration, and its tests about 40 s.
