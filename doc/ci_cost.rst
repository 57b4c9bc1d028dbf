CI cost
=======

The whole of .ci/run must stay under 120 core-minutes. A core-minute here is a minute of user
plus system time of the step's processes, as /usr/bin/time reports it, so the figure does not
depend on how many cores the machine has. .ci/run prints both figures for each of its steps.

The figures below come from one run of ``bash .ci/run`` with an empty HOME on a clean clone of
main at commit c856dd3, on this 8-core machine, with the OTA extracted with R and C. The parts
of make all were then timed alone in the same clone, and the parts of make test are taken from
the run's own log.

.. list-table:: Steps of .ci/run
   :header-rows: 1

   * - Step
     - Wall time
     - Core-minutes
   * - make venv (pip install of requirements.txt)
     - 38 s
     - 0.6
   * - make all (invariants, gm/ID tables, sizing at both configurations, loop, netlists,
       layout, report at both configurations)
     - 561 s
     - 11.9
   * - make test (pytest, signoff run, report against the extracted OTA)
     - 457 s
     - 27.4
   * - total
     - 1056 s
     - 39.9

.. list-table:: Parts of make all and make test
   :header-rows: 1

   * - Part
     - Wall time
     - Core-minutes
   * - gm/ID tables, three corners side by side, timed alone
     - 16 s
     - 1.3
   * - sizing at survey, timed alone
     - 126 s
     - 2.1
   * - report at survey and at slow-scan (15 schematic runs each), timed alone
     - 12 s and 10 s
     - 0.8 and 0.6
   * - pytest (415 tests and 28 expected failures), in the CI run
     - 135 s
     - not measured apart
   * - drc, lvs and pex, in the CI run
     - 16 s
     - not measured apart
   * - spec, all rows, in the CI run
     - 163 s
     - not measured apart
   * - faults (layout short, c1 coefficient, gm/ID corner swap with its tables rebuilt, halved
       input pair with its sizing, layout, extraction and gain row), in the CI run
     - 144 s
     - not measured apart

Most of make all's time was the sizing, one core for each configuration, and most of the
sizing's time was the swing prediction. After that run the swing prediction was made lazy and
symmetric, which brought the survey sizing from 126 s to 52 s. A second run of ``bash .ci/run``
on a clean clone at commit 2f4000b gave the figures below; the halved-pair fault, which sizes
the OTA again in its copy, fell from 144 s to 57 s of the faults step with it.

.. list-table:: Steps of .ci/run at commit 2f4000b
   :header-rows: 1

   * - Step
     - Wall time
     - Core-minutes
   * - make venv
     - 37 s
     - 0.6
   * - make all
     - 212 s
     - 6.7
   * - make test (pytest 141 s, spec 184 s and faults 57 s of it)
     - 399 s
     - 29.7
   * - total
     - 648 s
     - 37.0

The spec rows on the extracted OTA remain the largest part, mostly the swing bench with its 595
wiring resistors. The whole stays under a third of the 120 core-minute budget.

Integrator benches
------------------

The integrator's benches entered the sign-off with this design's schematic. A run of
``bash .ci/run`` on a clean clone at commit c486acd gave the steps below; its make test stopped
after ``signoff run``, at the report against the extracted OTA, whose current row had moved to
the integrator (fixed at commit 25ec20d), so /usr/bin/time printed no figure for that step.

.. list-table:: Steps of .ci/run at commit c486acd
   :header-rows: 1

   * - Step
     - Wall time
     - Core-minutes
   * - make venv
     - 39 s
     - 0.6
   * - make all (the gm/ID tables now have 41 VDS points)
     - 231 s
     - 5.8
   * - pytest (449 tests and 30 expected failures), in make test
     - 616 s
     - about 10, one process
   * - spec, all rows, in make test
     - 720 s
     - about 83, see below
   * - faults, in make test
     - 1309 s
     - not measured apart

Each ngspice run of the sign-off uses one thread ([spice] init in the configuration), so the
sum of the runs' wall times, from their files' times in build/signoff/integrator_survey/spec,
stands for their core time. In the run at c486acd:

.. list-table:: Spec rows by bench, run at commit c486acd
   :header-rows: 1

   * - Bench
     - Runs
     - Core-minutes
   * - probe (17 operating points and 16 AC sweeps a run)
     - 23
     - 36.5
   * - swing (extracted OTA)
     - 23
     - 19.5
   * - settling (two transients a run; fast takes twice as long as typ)
     - 3
     - 19.1
   * - noise
     - 3
     - 4.3
   * - supply (integrator)
     - 23
     - 2.7
   * - gain
     - 23
     - 1.3

The faults step runs the settling row again for the halved input pair, which is most of its time.
With the whole of make test near 120 core-minutes by this count, the settling bench was then
made to print every 1 ns instead of every 0.1 ns, which let ngspice take longer steps where the
waveform allows: one fast-corner transient took 172 s of CPU time against 326 s, with the same
error figure within 2 % at typ and fast. The bench then had time points set at the window's end
and at the settled value, so that its figure is read at computed points rather than between them.

A run of ``bash .ci/run`` on a clean clone at commit 9b32cab, with that bench, gave:

.. list-table:: Steps of .ci/run at commit 9b32cab
   :header-rows: 1

   * - Step
     - Wall time
     - Core-minutes
   * - make venv
     - 53 s
     - 0.8
   * - make all
     - 264 s
     - 6.4
   * - make test (pytest 575 s, spec 710 s and faults 630 s of it)
     - 1933 s
     - 104.9
   * - total
     - 2250 s
     - 112.1

.. list-table:: Spec rows by bench, run at commit 9b32cab
   :header-rows: 1

   * - Bench
     - Runs
     - Core-minutes
   * - probe
     - 23
     - 42.8
   * - swing (extracted OTA)
     - 23
     - 18.2
   * - settling
     - 3
     - 10.7
   * - noise
     - 3
     - 4.4
   * - supply (integrator)
     - 23
     - 2.9
   * - gain
     - 23
     - 1.4
   * - ota_supply (extracted OTA, the report's current)
     - 3
     - 0.1

The whole is 112 of the 120 core-minutes. The probe bench is the largest part: each of its 23
runs solves 17 operating points, most of them by gmin stepping, and the next bench that joins
the sign-off needs room made there first.

Loop-margin benches and short forms
-----------------------------------

The probe bench solved 17 operating points a run, each by about 900 iterations of gmin
stepping, and the swing bench one per AC run, up to 45 a run. Both now start every operating
point from guesses on every net of the OTA (.nodeset through .param), which Newton takes in 50
to 70 iterations; the probe reads 50 points a decade instead of 100, and takes its guesses first
from the typical corner's PH2 levels and then from the run's own PH2 operating point. The
figures are the same: the probe's margins within 0.02° in every state, the swing to the last
digit at every corner and on all 20 mismatch samples. The CPU times below are user plus system
time of one ngspice run, alone on this machine, with the netlists the sign-off uses (the
integrator's schematic, the extracted OTA).

.. list-table:: Short forms, before (commit 256d00b) and after
   :header-rows: 1

   * - Bench, corner
     - Before
     - After
     - Figure before, after
   * - probe, typ
     - 112.4 s (1.87 core-minutes)
     - 26.9 s (0.45)
     - pm_diff_deg 62.214, 62.213; pm_cm_deg -0.417, -0.419
   * - probe, fast
     - 262.9 s (4.38)
     - 52.0 s (0.87)
     - pm_diff_deg 61.846, 61.844; pm_cm_deg -2.899, -2.882
   * - probe, slow
     - not run alone
     - 24.9 s (0.42)
     - pm_diff_deg 62.378, pm_cm_deg 0.784 after
   * - swing, typ
     - 51.8 s (0.86)
     - 8.1 to 10.3 s (0.14 to 0.17)
     - 2.69375, 2.69375 Vppd
   * - swing, slow
     - 47.2 s
     - 8.7 to 9.9 s
     - 2.0375, 2.0375 Vppd
   * - swing, fast
     - 75.6 s
     - 11.0 to 13.4 s
     - 3.35, 3.35 Vppd

The supply bench takes the probe's first guesses (about 2 s a run in place of 7 to 11 s, 39.433
against 39.434 µA at typ), and the settling and kick benches run with KLU, which halved the
settling bench at the fast corner (292 s to 148 s) and the kick bench (56 s to 26 s) and moved
the settling error by 0.2 % (fast) to 1.9 % (typ) of itself. KLU made the probe's operating
points fall back to gmin stepping at typ, and ngspice's .noise does not run with it, so those two
benches keep the default solver. The new parts cost, per run alone: the saturation command 4 to
6 s, the settling bench's span script 6 to 16 s, and the kick bench 26 s on the design and 54 s
on the delayed-sense copy.

Two runs of ``bash .ci/run`` on clean clones of main, with an empty HOME, gave:

.. list-table:: Steps of .ci/run
   :header-rows: 1

   * - Commit
     - make venv
     - make all
     - make test
     - Total
   * - cd37fe5
     - 0.7
     - 5.7
     - 70.9 (pytest 716 s of it)
     - 77.3 core-minutes, 2196 s
   * - f4308da
     - 0.7
     - 6.4
     - 59.2 (pytest 589 s, spec 377 s and faults 525 s of wall time)
     - 66.3 core-minutes, 1817 s
   * - 509b55f
     - 0.6
     - 5.2
     - 63.5 (pytest 612 s, spec 501 s and faults 524 s of wall time)
     - 69.3 core-minutes, 1899 s
   * - 4800b8d
     - 0.7
     - 4.7
     - 60.3 (pytest 622 s of it)
     - 65.7 core-minutes, 1785 s

The runs at f4308da and 509b55f differ by 3.0 core-minutes with the same benches (509b55f changed
documents only), so a run's figure moves by about 5 % with the machine's other load. All three
are over the 60 core-minutes set for CI, which then stood as
``miss:ci_within_60_core_minutes`` in signoff/pending (dropped at the run of bef658f below). By the runs' CPU times measured alone, the
settling bench is the largest part: its two transients per corner take 7.4 core-minutes for the
row and the same again for the halved-pair fault, which signoff runs at every corner although
the clean design already misses the row at fast, and 1.3 more in pytest. The probe's 23 runs take
about 11 (the 20 mismatch samples at typ, 27 s each), the noise bench's three about 4.3 and its
two pytest runs 2.8, and the kick tests 1.8. In the first of the two runs the halved-pair
settling fault stopped at its build: two KLayout runs of the planted faults removed the kit's
temporary PCell file under each other, which each KLayout run now avoids with a temporary folder
of its own (Makefile).

Trials on the settling bench, one end (INcm - REFcm = -0.25 V) at typ unless named, each against
0.0316 % and about 96 s of CPU with the committed options at the time, none adopted: reltol 1e-4
read 0.0386 % in 46 s; reltol 1e-4 for the preamble and 1e-5 from the step's PH1 through
``stop``, ``option`` and ``resume`` read the same 0.0386 %, so ngspice kept the first tolerance;
method=gear read 0.0330 % and took longer; a print step of 2 ns or 5 ns read 0.0317 % and
0.0345 % in the same time, because the local error sets the steps. Starting its first operating
point from the probe's guesses saved about 6 s a transient and moved the fast corner's figure by
0.17 %; it was not adopted for so little. Each of these keeps the figure or saves little, so the
settling bench's transients stand as the floor of this CI's cost until the bench itself changes.

Repairs of the benches' tests and the noise bench
-------------------------------------------------

The repair of the benches' tests added a second settling end at the slow corner to pytest (one
run of the bench, both ends, about 100 s of CPU in place of 63 s for one end), the input-range
rows (three runs of about 6 to 9 s on the extracted OTA, now walked out from 1.1 V on nodesets
in place of 26 levels from cold, which took 39 s at typ) and the halved pair's gain in the report
(three gain runs). Against that, three changes cut time without changing a figure:

- The gm/ID tables keep their answers by the exact arguments, and the sizing parses the limits
  file once per text: the survey sizing fell from 56 s to 26 s and slow-scan from 94 s to 39 s,
  alone, with the same sizes.json to the byte. Both halved-pair faults size the OTA again.
- The swing bench's fine-sweep test walks out from zero on nodesets: 64 s to 29 s, the same
  comparison within 0.02 Vppd.
- The noise bench starts its four operating points from the probe's guesses: each took about
  1000 iterations of gmin stepping (about 6 s) from cold, and none does now; the OTA term moved
  from 38.98922 to 38.98526 µVrms at typ. Its new .noise kT/C term adds about 4 s a run, and its
  planted-patch tests run 30 time constants of transient in place of 300.

A trial that was not adopted: the settling bench's first operating point from the probe's
guesses saved 1 to 3 s a transient and moved the error figure by 5.7 % (typ), 1.5 % (slow) and
0.25 % (fast) of itself.

.. list-table:: Steps of .ci/run
   :header-rows: 1

   * - Commit
     - make venv
     - make all
     - make test
     - Total
   * - cd5e1e8 (sizing kept answers, swing fine sweep; before the noise bench's change)
     - 0.7
     - 4.4
     - 61.1 (pytest 623 s of wall time)
     - 66.2 core-minutes
   * - 5694241 (noise bench with guesses and two kT/C terms); make test stopped at the report
       against the extracted OTA, which read the noise row's item wrongly (fixed at bc6af86)
     - 0.7
     - 4.6
     - 55.2 (pytest 565 s, spec 326 s and faults 531 s of wall time), without that report
     - 60.5 core-minutes, without that report
   * - bc6af86
     - 0.7
     - 3.7
     - 56.5 (pytest 499 s, spec 366 s and faults 451 s of wall time)
     - 60.9 core-minutes, 1502 s

   * - bef658f (one helper for the gain at both ends; benches and tests as at bc6af86)
     - 0.6
     - 3.5
     - 44.3 (pytest 408 s of wall time)
     - 48.4 core-minutes, 1235 s
   * - 0b01072 (documents only since bef658f)
     - 0.5
     - 3.9
     - 50.2
     - 54.6 core-minutes, 1418 s

The runs at bc6af86, bef658f and 0b01072 ran the same benches and tests and span 12.5 core-minutes:
pytest alone took 499, 408 and 463 s of wall time, so the machine's other load moves a run by
about a fifth, more than the 5 % seen before. The runs at bef658f and 0b01072 are within the 60
core-minutes set for CI and the one at bc6af86 0.9 over; the row miss:ci_within_60_core_minutes is dropped after
the later two, and 54.6 core-minutes leaves less margin than that spread. The settling bench's transients (its
row and the halved-pair fault, six each, about 14 core-minutes alone, the fast corner's twice the
typical one's while its common-mode loop rings) and the probe's 23 runs (about 11) remain the
largest parts.

Common-mode redesign
--------------------

The redesign of the common-mode loop adds to the tables two quantities (junction and overlap
capacitance), to the sizing steps 7 and 8 and a second pass of the switches and levels, and to
pytest the kick cases of the new planted patches, the wider fine swing sweep (421 points) and the
state and report tests. A run of ``bash .ci/run`` with an empty HOME on a clean clone of main
at commit e9e15f8 gave:

.. list-table:: Steps of .ci/run
   :header-rows: 1

   * - Commit
     - make venv
     - make all
     - make test
     - Total
   * - e9e15f8 (split-load CMFB, steps 7 and 8)
     - 0.5 (31 s)
     - 3.6 (118 s)
     - 51.0 (1292 s; pytest 533 s, spec 348 s and faults 399 s of wall time)
     - 55.1 core-minutes, 1441 s
   * - 3a7fc16 (a refactor of leash.states and documents since e9e15f8)
     - 0.6 (35 s)
     - 3.9 (131 s)
     - 54.7 (1379 s; pytest 492 s, spec 377 s and faults 496 s of wall time)
     - 59.2 core-minutes, 1545 s

Both are within the 60 core-minutes set for CI, the second by 0.8, less than the fifth that the
machine's other load has moved a run before; the two differ by 4.1 core-minutes with the same
benches and tests. The sizing tries two CMFB shares at slow-scan, the first of which
fails on the 30 µA current row, so slow-scan's search runs about twice.
