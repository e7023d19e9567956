CI budget
=========

CI must finish within 60 minutes on a machine that has 8 cores now and may have 2. The budget is therefore kept in counts and core-minutes, and ``.ci/run`` prints the wall and core time of every stage at the end of each run, so that you can compare a run with this page. Core time is the user and system time of the stage's processes, as ``opwor/stage.py`` reads it from the operating system.

Measured stages
---------------

These figures come from ``bash .ci/run`` on a clean clone of main at commit 7162b7c, with HOME unset, on the 8-core machine of this release. The library then held ``opwor_tap_1`` and ``opwor_domino_or8_1``.

================  ========  ========  ==========================================
Stage             Wall (s)  Core (s)  What it runs
================  ========  ========  ==========================================
setup             5.2       5.1       build/venv, with jinja2 and pytest
layouts           0.2       0.2       ``python -m opwor.layout``, two slices
lef               0.9       0.9       ``python -m opwor.views.lef`` (Magic)
extraction        1.1       2.1       ``signoff extract``
characterisation  111.7     417.8     ``python -m opwor.char``, both corners
liberty           0.1       0.1       ``python -m opwor.char.liberty``
verilog           0.1       0.1       ``python -m opwor.views.verilog``
tests             11.3      11.5      pytest, 251 cases and one listed miss
signoff           25.2      74.1      ``signoff run signoff/opwor.toml``
================  ========  ========  ==========================================

The whole run took 157 s of wall time. The first release's run, before the characteriser, took 43 s, with 22.6 s of wall time and 103.6 s of core time in ``signoff run``, so expect a spread of about a quarter between runs.

The characterisation ran 743 transient analyses and 512 operating points at each corner. Pinned to 2 cores (``taskset -c 0,1``), the same characterisation took 219 s of wall time and 398 s of core time, and its results were the same to the last digit as on 8 cores. It costs about 0.27 core-seconds for each transient analysis, leakage included.

The first release's ``signoff run`` pinned to 2 cores took 54 s of wall time and 97 s of core time.

Inside ``signoff run``, the checks that take time were run one group at a time with ``--only`` on the same two slices, on 8 cores:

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
Characterisation (projected)       27               4                   14
Block place and route (plan)       8                3                   5
Own tests (plan budget)            6                1                   3
Array-level benches (plan budget)  5                1                   3
``signoff run`` (projected)        35               10                  20
Total                              83               20                  46
=================================  ===============  ==================  ==================

The characterisation line assumes about 3,000 transient analyses for each corner once all 15 cells are characterised, against the plan's cap of 3,500, at the measured 0.27 core-seconds each. The domino OR alone takes 737 of them, most for its 255 side states of PCLK, its 200 data arcs and the bisections of its clock checks.

The ``signoff run`` line adds up drc (15 slices at 23 core-seconds and about 2 core-minutes for the array, 8 core-minutes), abutment (about 6 core-minutes for 14 row cells as measured, 7 for 15), logic (about 13 cells, 5 core-minutes), lvs, pex and LEF (1 core-minute), and an estimate for the checks that have nothing to judge yet: arcs at both corners (5), the routed block's DRC and LVS (6) and the four faults (3). Those last three are guesses and will be replaced by measurements as the parts are built.

The projection fits the 55 minutes of wall time on 2 cores with about 9 minutes to spare, so the plan stands. The margin is thin, and two items can take it away. The abutment check's wall time is set by one long job (about 4 minutes for 14 row cells), and the characterisation's projected 27 core-minutes must hold as cells are added (the plan gives it 30). ``signoff run`` gets a budget of 35 core-minutes, and the stage times that CI prints are compared with it on each run.
