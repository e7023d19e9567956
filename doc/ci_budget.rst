CI budget
=========

CI must finish within 60 minutes on a machine that has 8 cores now and may have 2. The budget is therefore kept in counts and core-minutes, and ``.ci/run`` prints the wall and core time of every stage at the end of each run, so that you can compare a run with this page. Core time is the user and system time of the stage's processes, as ``opwor/stage.py`` reads it from the operating system.

Measured stages
---------------

These figures come from ``bash .ci/run`` on a clean clone of main at commit 286e60e, with HOME unset, on the 8-core machine of this release. The library then held the first five slices, ``opwor_hit_latch_1`` and ``opwor_count_bit_1`` among them, and ``make`` built the routed column block with its latches and counter chain.

================  ========  ========  ==========================================
Stage             Wall (s)  Core (s)  What it runs
================  ========  ========  ==========================================
setup             22.8      12.8      build/venv, with jinja2 and pytest
layouts           0.5       0.5       ``python -m opwor.layout``, five slices
lef               3.9       3.4       ``python -m opwor.views.lef`` (Magic)
extraction        2.7       5.3       ``signoff extract``
characterisation  2339.6    17773.2   ``python -m opwor.char``, both corners at once
liberty           0.5       0.4       ``python -m opwor.char.liberty``
verilog           0.7       0.7       ``python -m opwor.views.verilog``
block             14.3      15.0      ``python -m opwor.block``
tests             138.8     150.6     pytest, 581 cases and one listed miss
signoff           185.7     1019.0    ``signoff run signoff/opwor.toml``
================  ========  ========  ==========================================

The whole run took 2,712 s of wall time, within 60 minutes on 8 cores but with little to spare. The characterisation ran 2,945 transients for each corner, within the plan's 3,500, of which the counter bit took 1,650 (1,915 s at tt and 1,978 s at ss, the corners running at once). Its 17,773 core-seconds (296 core-minutes) are far past the 30 core-minutes that the plan gives the stage, and on 2 cores they alone would take about 150 minutes, so the plan's 55 minutes on 2 cores is not met. This was not run on 2 cores. ``signoff/pending`` lists it as ``plan:budget:ci_two_cores``. Most of the counter bit's cost lies in its bisections at a 1 ps time step and in the waits for heavily loaded outputs to settle.

Earlier release
---------------


These figures come from ``bash .ci/run`` on a clean clone of main at commit 7d28bde, with HOME unset, on the 8-core machine of this release. The library then held ``opwor_tap_1``, ``opwor_domino_or8_1`` and ``opwor_pseudo_nor8_1``, and ``make`` built the routed column block.

================  ========  ========  ==========================================
Stage             Wall (s)  Core (s)  What it runs
================  ========  ========  ==========================================
setup             10.6      10.2      build/venv, with jinja2 and pytest
layouts           0.6       0.6       ``python -m opwor.layout``, three slices
lef               2.2       2.1       ``python -m opwor.views.lef`` (Magic)
extraction        2.2       4.2       ``signoff extract``
characterisation  317.5     1381.3    ``python -m opwor.char``, both corners
liberty           0.3       0.3       ``python -m opwor.char.liberty``
verilog           0.5       0.5       ``python -m opwor.views.verilog``
block             13.5      14.4      ``python -m opwor.block``: place and route, stream, checks, timing, ngspice chain
tests             89.3      98.3      pytest, 534 cases and one listed miss
signoff           109.2     332.8     ``signoff run signoff/opwor.toml``, with the routed check
================  ========  ========  ==========================================

The whole run took 548 s of wall time. The characterisation ran the same 1,018 transients for each corner as at commit 99a1f0e, where it took 167.4 s of wall time and 726.1 s of core time, and this release changed nothing in it. It took about twice as long here on the same 8 cores, so expect machines and runs to differ by that much, and compare core time between runs of the same day. The ``routed`` check took 18 s of the signoff stage. The block's tests (``tests/test_block_*.py``) take about 60 s of the tests stage, most of it in the 100 or so runs of the block's checks on small DEF cases and in the OpenROAD runs of the timing script.

The characterisation ran 1,018 transient analyses and 1,024 operating points at each corner. At commit 6bf72c0, with 1,038 transients for each corner, the same characterisation pinned to 2 cores (``taskset -c 0,1``) took 368 s of wall time and 689 s of core time, and its results were the same to the last digit as on 8 cores. It costs about 0.34 core-seconds for each transient analysis, leakage included, against 0.27 measured when the library held only the domino OR and the tap slice.

The first release's ``signoff run`` pinned to 2 cores took 54 s of wall time and 97 s of core time.

Inside ``signoff run``, the checks that take time were run one group at a time with ``--only`` on the domino OR and the tap slice, before the pseudo-NMOS NOR was added, on 8 cores:

============================================  ========  ========
Checks                                        Wall (s)  Core (s)
============================================  ========  ========
drc                                           22.7      46.4
abutment                                      25.8      61.4
logic (the domino OR only)                    12.6      19.3
lvs, pex, lef, original, rebuilt, spec, lock  3.3       4.8
============================================  ========  ========

So drc costs about 23 core-seconds per slice, most of it the fixed start of the kit's two decks, and logic about 19 core-seconds for a combinational slice sampled by signoff.

The abutment check grows with the number of row cells, because it meets every pair in every flip. It was run on renamed copies of the two slices (each copy listed as its own cell) to see the growth:

=========  ========  ========  ================
Row cells  Wall (s)  Core (s)  Cores
=========  ========  ========  ================
2          25.8      61.4      8
4          50.4      93.8      8
8          81.9      138.7     8
14         230.3     357.4     8
14         210.8     337.4     2 (``taskset``)
=========  ========  ========  ================

The check runs mostly on one core, so its wall time hardly changes between 8 and 2 cores.

Projection for the full library
-------------------------------

The full library has 15 cells and the array. The projection scales the per-slice figures above and adds the plan's budgets for the stages that do not exist yet.

=================================  ===============  ==================  ==================
Stage                              Core-minutes     Wall on 8 cores     Wall on 2 cores
=================================  ===============  ==================  ==================
Setup                              0.2              0.3                 0.3
Layouts, extraction, LEF           1.5              0.5                 1
Characterisation (projected)       34               5                   17
Block place and route (plan)       8                3                   5
Own tests (plan budget)            6                1                   3
Array-level benches (plan budget)  5                1                   3
``signoff run`` (projected)        35               10                  20
Total                              90               21                  49
=================================  ===============  ==================  ==================

The characterisation line assumes about 3,000 transient analyses for each corner once all 15 cells are characterised, against the plan's cap of 3,500, at the measured 0.34 core-seconds each. The domino OR alone takes 737 of them, most for its 255 side states of PCLK, its 200 data arcs and the bisections of its clock checks, and the pseudo-NMOS NOR 275. At this cost the line comes to 34 core-minutes, past the 30 that the plan gives it, so either the later cells stay under about 2,600 transients for each corner or the cost of a run comes down.

The ``signoff run`` line adds up drc (15 slices at 23 core-seconds and about 2 core-minutes for the array, 8 core-minutes), abutment (about 6 core-minutes for 14 row cells as measured, 7 for 15), logic (about 13 cells, 5 core-minutes), lvs, pex and LEF (1 core-minute), and an estimate for the checks that have nothing to judge yet or judge only part of the library: arcs at both corners (5), the routed block's DRC and LVS (6) and the four faults (3). With three slices, arcs took 51 s of wall time and the two faults 3 s, so the estimates still stand.

The block line keeps the plan's 8 core-minutes for a block of up to 200 slices and the array. The block of this release, 18 slices, took 14.4 core-seconds at commit 7d28bde.

The run at commit 7d28bde spent about 0.68 core-seconds on each transient analysis, twice the 0.34 above. If that rate holds on the CI machine, the characterisation line doubles to about 68 core-minutes and the whole run no longer fits 55 minutes on 2 cores. Only a run at the two rates on one machine on one day can tell whether the machine or the runs changed, and none was made for this release.

The projection fits the 55 minutes of wall time on 2 cores with about 6 minutes to spare, so the plan stands. The margin is thin, and two items can take it away. The abutment check's wall time is set by one long job (about 4 minutes for 14 row cells), and the characterisation already projects past its own line. ``signoff run`` gets a budget of 35 core-minutes, and the stage times that CI prints are compared with it on each run.
