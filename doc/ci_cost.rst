CI cost
=======

The whole of .ci/run must stay under 120 core-minutes. A core-minute here is a minute of user
plus system time of the step's processes, as /usr/bin/time reports it, so the figure does not
depend on how many cores the machine has. .ci/run prints both figures for each of its steps.

The figures below come from one run of ``bash .ci/run`` with an empty HOME on a clean clone of
main at commit 70184dd, on this 8-core machine, and from each check and bench run alone with
``signoff run signoff/integrator_survey.toml --only CHECK`` and ``signoff sim ... BENCH`` in the
same clone.

.. list-table:: Steps of .ci/run
   :header-rows: 1

   * - Step
     - Wall time
     - Core-minutes
   * - make venv (pip install of requirements.txt)
     - 31 s
     - 0.5
   * - make all (sizes, netlist, layout)
     - 4 s
     - 0.1
   * - make test (pytest and signoff run)
     - 121 s
     - 8.9
   * - total
     - 156 s
     - 9.5

A second run of .ci/run on a clean clone at commit f532208, which changed only documents, took
41 s and 0.7 core-minutes for the venv, 4 s and 0.1 for the build, and 170 s and 13.1 for
make test, so the same work varies by about half between runs on this machine.

.. list-table:: Parts of make test
   :header-rows: 1

   * - Part
     - Wall time
     - Core-minutes
   * - pytest (50 tests)
     - 50 s
     - 1.2
   * - drc
     - 11 s
     - 0.4
   * - lvs and pex
     - 2 s
     - under 0.1
   * - faults (the layout short)
     - 8 s
     - 0.2
   * - spec, all rows
     - 82 s
     - 9.9
   * - of which bench gain, 23 runs
     - 5 s
     - 0.4
   * - of which bench swing, 23 runs
     - 81 s
     - 9.8
   * - of which bench supply, 23 runs
     - 6 s
     - 0.5

The parts were timed alone and add up to 11.7 core-minutes, more than the 8.9 of the whole
step; each was timed once, so the spread between runs is not known. The swing
bench dominates: each of its runs solves about 37 operating points, and on the extracted netlist
(67 devices after Magic splits the fingers) one run takes about 21 s on one core, against 3 s on
the schematic.
