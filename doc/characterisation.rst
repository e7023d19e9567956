Characterisation
================

The Liberty and Verilog views of every slice are made from the netlist that ``signoff extract`` writes, the same netlist that ``signoff run`` simulates. The characteriser in ``opwor/char/`` runs ngspice 45 on it at each corner of the specification, with the kit's model libraries and the same corner sections as signoff's own decks, and writes one result file for each cell and corner. The Liberty writer renders those results into one library for each corner, and the Verilog writer adds a ``specify`` block to each cell's behavioural model.

Commands
--------

==================  ========================================================================
Command             What it does
==================  ========================================================================
``make char``       Characterises every cell at every corner into build/char/CORNER/NAME.json
``make lib``        Renders build/lib/opwor_typ_1p20V_25C.lib and build/lib/opwor_slow_1p08V_125C.lib
``make verilog``    Writes build/verilog/NAME.v from ``cells/NAME/model.v`` and the built Liberty
``make views``      Copies the built views that signoff/opwor.toml names over the committed ones in lef/, lib/ and verilog/
==================  ========================================================================

``make`` runs all of them but the copy. A stage that fails removes its outputs and those of every later stage, so no older result stays in build/. ``signoff run`` reads the committed lib/ and verilog/ files, and its ``rebuilt`` check compares them with the ones just built. After a change to a cell or to the characteriser, run ``make views`` and commit the views with the change.

The libraries are named as the kit names its own, after process, supply and temperature:

=======  ==============================  =======  ===========
Corner   Library                         Supply   Temperature
=======  ==============================  =======  ===========
tt       ``opwor_typ_1p20V_25C``         1.20 V   25 C
ss       ``opwor_slow_1p08V_125C``       1.08 V   125 C
=======  ==============================  =======  ===========

The corners are read from the locked specification, so a corner added there is characterised without a change here.

Cell description
----------------

Each cell has a ``cells/NAME/char.toml`` beside its schematic. The ports come from the schematic's ``.subckt`` line, in its order, and the area from the cell's LEF.

========================  ==================================================================================
Key                       Meaning
========================  ==================================================================================
``kind``                  ``combinational``, ``precharged``, ``ratioed``, ``sequential`` or ``passive`` (no logic: only input capacitance)
``outputs``               A table of output = Liberty function, for example ``Y = "(A0|A1)&PCLK"``
``clock``                 The precharge clock of a precharged cell, low while it precharges
``probe``                 The labelled inner node that the clock checks of a precharged cell watch (X)
``slews_ns``              The input slews of the delay and energy tables, rising
``loads_pf``              The loads of the delay and energy tables, rising, sized for the drive
``constraint_slews_ns``   The data and clock slews of the constraint tables
``state``                 A sequential cell's storage as Liberty states it: ``clocked_on`` and ``next_state`` for a flip-flop, ``preset`` for a latch, and ``clear`` for both. Functions read the state as ``IQ``
``state.nodes``           The storage nodes of a sequential cell, each with its level as a function of the inputs and ``IQ``, from which each leakage operating point starts
========================  ==================================================================================

Every input port that no function reads is a pass-through bus. It is characterised for capacitance and energy and has no arc.

Conventions
-----------

The conventions are the kit's. Delays run from 50% to 50% of the supply and transitions from 20% to 80%. Every input edge is a straight ramp whose 20% to 80% time is the table's slew, so the full ramp lasts the slew divided by 0.6. Time is in ns, capacitance in pF, energy in pJ and leakage in nW. The maximum time step of every transient is a twentieth of the fastest input slew of that run and at most 5 ps, and it is given to ngspice as the maximum step, never left to the print step. Every deck runs in its own worker folder with one ngspice thread, and each corner runs as many decks at once as the machine has cores. The corners run at the same time, so that one corner's decks fill the cores that the other leaves idle between the steps of its searches. The results do not depend on this order.

A measurement fails, and no result file is written, when ngspice reports an error anywhere in its output, when a waveform file is missing, garbled or ends before its run, when an output is not settled on a rail at the start and end of its window, or when a figure lies outside the range that its unit allows. The range check catches a value in seconds or picoseconds where nanoseconds belong, and in farads or femtofarads where picofarads belong. An input's internal energy is checked in its two parts, the energy drawn from VDD and the static energy taken out, each against the energy range. A ratioed cell's internal energy can itself lie well below zero at a slow slew, because its static current changes along the ramp while the split charges the whole ramp at the levels before and after. The pseudo-NMOS NOR's EN_N gives -0.109 pJ rising and -0.106 pJ falling at a 1 ns slew at tt.

What is measured
----------------

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - How it is measured
   * - Delay and transition
     - For each input and output that the function links, every side state of the other inputs in which the input alone moves the output is found from the function. Where there are more than two, each is simulated once at the middle of the table, and the two slowest for each output edge are kept. The kept side states are then simulated over the whole table. At each point the delay and the energy come from the side state with the slowest delay, and the transition is the slowest transition of the kept side states, which can come from the other one.
   * - Precharged arcs
     - A data input rises with the clock high, after a precharge of 1 ns with every input low, so only the output's rising edge has a table. The clock rises and falls with the data inputs held in each side state, which gives both edges of the clock arc.
   * - Arc energy
     - The energy drawn from VDD over the edge's window, less the static current of the state before the edge (up to the output's 50% point) and of the state after it, and less the load's C times VDD squared on a rising output, where the supply charges the load. In a ratioed cell the input opens and closes the static path, so the split is at the input's 50% point.
   * - Pin capacitance
     - The pin rises and falls with a 0.1 ns slew in each of its quiet states, the states in which no output and no stored state moves. A ratioed cell's logic input uses the middle slew of its tables. The charge that its source delivers on each edge, divided by the supply, gives the rise and fall capacitance, each the largest over the quiet states, and ``capacitance`` is the larger of the two. A sequential cell's input is run in every quiet state that the clear and the load reach, so its capacitance comes from a state in which the cell reads it (SI of the counter bit while RD and RST_N are high and CK is low). A precharged cell's data input is run in its two energy states, because it may move only while the clock is low, and there every state is quiet. Any other input is run in each quiet state from which no other input can be lowered with the pin still quiet, which for the pseudo-NMOS NOR is every state with one other input high. Over all 255 quiet states of its A0 and of its EN_N at tt, the largest lies in such a state. That run was made once, when this rule was written, and is not part of CI.
   * - Pin energy
     - The energy from VDD on the same two edges, less the static current, in one quiet state, which the ``when`` of its ``internal_power`` names. A precharged cell's data input has two groups. With the clock low and every other input low, its rise shares the foot node, which the last evaluation discharged, with the precharged node. In every other state that node is already charged. A ratioed cell's logic inputs are run at every slew of the delay tables, and their energy is a table over the input slew, because the static current changes gradually while the input ramps. Its pass-through buses keep a single figure.
   * - Leakage
     - An operating point in every state of the inputs that the functions read, with each output started at its functional value, because a node held by a keeper also has a false solution. The power is summed over every source, the inputs included, because gate leakage from a high input is a real share of it. In a ratioed cell this is the static current of the state, contention included, and it goes into that state's ``leakage_power``.
   * - Clock checks of a precharged cell
     - The setup of a falling input and the minimum clock low width, as defined in the section Domino OR timing checks of the design review page. Each point is a bisection that first checks both ends of its bracket and then halves it 6 times, and it reports the passing end. Every constraint is searched with the middle load of the cell's table on each output (20 fF for the domino OR and the hit latch, 10 fF for the counter bit). A lighter load can lengthen a constraint. The low width is measured with 20 fF on Y and the input that discharged X falling with a 0.1 ns edge. With a lighter load or a faster edge X is lower at the rise of PCLK, but Y still falls and stays low.

Sequential cells
----------------

Every run of a flip-flop or a latch starts with its clear asserted, so the stored state is known, and then loads the state that the run needs. A flip-flop is loaded by one clock pulse with a data state that stores a 1, and a latch by a pulse of its preset. The side state is applied 2.0 ns into the run, and the measured edge comes 0.6 ns later. The side state moves later by 30 ps for each femtofarad of load, and the measured edge by 60 ps, so that a heavily loaded output has settled after the load of the state and again after the side state.

The side states of an arc are found from the ``[state]`` table and the output functions. They are every stable input state and stored state, reachable from the clear in this way, in which the related pin's edge moves the output. A clock edge gives a ``rising_edge`` arc, a clear gives a ``clear`` arc, a preset gives a ``preset`` arc, and an edge that leaves the state alone gives a ``combinational`` arc (T to TO of the counter bit). The end of a latch's clear with its preset still asserted sets the latch again. That is a violation of the latch's check against its clear, so it gets no arc. A latch set by its preset reaches a side state in which the preset is asserted in two ways: with the preset held from the set to the measured edge, or with the preset pulsed for the set and asserted again at the side state. The two leave the latch's inner nodes at different levels, so both are run as side states of the arc, and the tables keep the slower (the clear of the hit latch with HIT high). Where an output edge has more than two side states, each is simulated once at the middle of the table and the two slowest are kept, as for the other cells.

Each constraint is a bisection of at most 6 steps in a bracket seeded by the clock-to-output delay (``rising_edge`` for a flip-flop, ``preset`` for a latch), and each bracket's ends are checked first. Every constraint is searched with the middle load of the cell's table on each output (20 fF for the domino OR and the hit latch, 10 fF for the counter bit). A lighter load can lengthen a constraint. What counts as a pass is given in the section Timing checks of the sequential slices of the slices guide. Each bisection runs on its own, one deck for each run, so that no bisection waits for the slowest run of another, and the checks of one cell search side by side.

==============================  ====================================  ==================================================
Check                           Liberty                               How it is found
==============================  ====================================  ==================================================
Setup and hold of a data pin    ``setup_rising``, ``hold_rising``     Every side state in which the pin's edge changes what the next clock edge stores is searched at the centre of the 3 by 3 table, and the largest value's side state fills the table. Side states that differ only in pins that change neither stored value are searched once. A setup is filed under the edge that brings the new value, and a hold under the edge that takes it away after the clock
Recovery and removal            ``recovery_rising``,                  The clear ends before or after the clock edge, with a 1 waiting at the data inputs
                                ``removal_rising``
Clock high and low widths       ``min_pulse_width``                   A high pulse stores a 1. A low pulse follows a change of the data while the clock is high
Clear and preset widths         ``min_pulse_width``                   The pulse clears a stored 1, or sets a stored 0
Latch preset against its clear  ``non_seq_setup_rising``,             The preset falls before the clear ends, or rises after it
                                ``non_seq_hold_rising``
==============================  ====================================  ==================================================

The latch's two checks against its clear use the non-sequential timing types, because the clear is no clock. The slices guide says why, and what OpenSTA makes of them.

Leakage of a sequential cell is an operating point in every input state and in each stored state that the inputs allow. The storage nodes start from the levels that ``state.nodes`` gives, and the run fails if an output settles away from the level of its state, because a bistable loop can otherwise settle in the other state.

The setup of a falling input is measured with all data inputs falling together at every point of a 3 by 3 table, and with each input falling alone at the middle point. At ss every value is negative, so the inputs may fall after the clock rises. At tt two points are positive, both at a 1 ns data slew (24 ps at a 0.02 ns clock slew and 11 ps at 0.15 ns), so a slowly falling input must be down that long before PCLK rises. Before the resizing of the wide-gate study every value was negative at both corners. Liberty and Verilog carry the setup clamped to 0, because a negative setup in ``$setup`` counts as 0 unless a simulator's negative timing checks are on. The measured values are kept in the result files for the datasheet.

The domino OR's minimum clock high width and the setup of a rising input depend on the minimum HIT width of ``opwor_hit_latch_1``. The latch and its HIT width now exist, but these two checks of the domino OR are not measured yet, and ``signoff/pending`` lists them.

Verilog
-------

``python -m opwor.views.verilog`` reads the typical and the slow library, refuses them if they disagree on cells, pins or arcs, and writes each delay of the typical library at an input slew of 0.1 ns and a load of 0.02 pF, the sizing point of the wide gates, interpolated in the table. An arc with one edge gets one delay. Each constraint gets the largest entry of its table.

A setup and a hold on the same edges become one ``$setuphold``, and a recovery and a removal one ``$recrem``. Both tasks take negative limits, so their values are written as Liberty gives them. A check without its partner (the domino OR's setup of a falling input, the hit latch's checks against HCLR_N) becomes ``$setup`` or ``$hold``, whose limit must not be negative, so a negative value is written as 0 with a comment that gives Liberty's value. Each minimum pulse width becomes ``$width``.

Results
-------

These figures come from ``python -m opwor.char`` on the extracted netlists of the sizes that the wide-gate study chose, at the corner named, the results that ``make views`` publishes. The input capacitances, each the largest over the pin's quiet states, come from ``make`` at commit a992996. The delays are at an input slew of 0.15 ns and a load of 0.02 pF.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18

   * - ``opwor_domino_or8_1``
     - tt
     - ss
   * - A0 to Y, rising (ps)
     - 137.4
     - 188.0
   * - PCLK to Y, rising (ps)
     - 137.8
     - 200.2
   * - PCLK to Y, falling (ps)
     - 193.7
     - 272.0
   * - A0 capacitance, rise and fall (fF)
     - 1.74, 1.76
     - 1.72, 1.73
   * - PCLK capacitance (fF)
     - 7.83
     - 7.58
   * - Leakage over the 512 states, least to most (nW)
     - 0.30 to 0.71
     - 1.15 to 4.27
   * - Setup of all inputs falling, middle point (ps)
     - -75
     - -101
   * - PCLK low width at a 0.15 ns clock slew (ps)
     - 224
     - 280

The slowest side state of the PCLK rise is a single high input, and of the PCLK fall all eight inputs high.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18

   * - ``opwor_pseudo_nor8_1``
     - tt
     - ss
   * - A0 to Y, rising (ps)
     - 89.9
     - 161.5
   * - A0 to Y, falling (ps)
     - 185.7
     - 256.8
   * - EN_N to Y, rising (ps)
     - 207.2
     - 295.5
   * - EN_N to Y, falling (ps)
     - 153.0
     - 217.1
   * - A0 to Y energy, Y rising and falling (fJ)
     - 21.2, 0.7
     - 19.2, 3.0
   * - A0 capacitance (fF)
     - 2.22
     - 2.12
   * - EN_N capacitance (fF)
     - 5.49
     - 5.35
   * - Static power over the 512 states, least to most (nW)
     - 0.36 to 253,396
     - 1.87 to 130,688

Each input's arc has one side state, every other input low. EN_N is slow to raise Y because it turns the pull-up on from off, where an input only releases a pull-down. The 255 states with EN_N low and an input high draw the static current, and the others leakage only.

Sequential results
~~~~~~~~~~~~~~~~~~

These figures come from ``make`` at commit 7abb38b (the views committed there), on the extracted netlists, but for two that later fixes to the characteriser changed: the hold of T rising comes from ``make`` at commit a41cf0e, and the hit latch's clear with HIT high, which is now the run with HIT held from the set, from ``make`` at commit a992996. Delays are at an input slew of 0.15 ns and each cell's middle load (20 fF for the hit latch, 10 fF for the counter bit), and constraints at 0.15 ns on both pins.

=====================  ===============================  ========  ========
Cell                   Figure                           tt (ps)   ss (ps)
=====================  ===============================  ========  ========
``opwor_count_bit_1``  CK to Q rising                      401.6     615.0
``opwor_count_bit_1``  CK to Q falling                     405.8     624.3
``opwor_count_bit_1``  CK to TO rising                     433.1     663.6
``opwor_count_bit_1``  T to TO rising                      205.9     298.7
``opwor_count_bit_1``  RST_N to Q falling                  421.5     651.2
``opwor_count_bit_1``  Setup of T rising                   367.2     585.4
``opwor_count_bit_1``  Hold of T rising                   -202.9    -345.3
``opwor_count_bit_1``  Setup of SI rising                  199.8     306.0
``opwor_count_bit_1``  Setup of RD falling                 263.3     431.5
``opwor_count_bit_1``  Recovery of RST_N                   158.6     245.0
``opwor_count_bit_1``  Removal of RST_N                   -108.9    -174.7
``opwor_count_bit_1``  CK high width                       224.0     297.3
``opwor_count_bit_1``  CK low width                        224.0     324.4
``opwor_count_bit_1``  RST_N low width                     183.3     243.3
``opwor_hit_latch_1``  HIT to Q rising                     197.9     286.5
``opwor_hit_latch_1``  HCLR_N to Q falling, HIT low        211.1     302.8
``opwor_hit_latch_1``  HCLR_N to Q falling, HIT high       221.5     318.3
``opwor_hit_latch_1``  HIT low before HCLR_N rises        -150.2    -207.0
``opwor_hit_latch_1``  HIT rising after HCLR_N rises         3.6     -15.8
``opwor_hit_latch_1``  HIT high width                      154.0     218.0
``opwor_hit_latch_1``  HCLR_N low width                    196.0     251.5
=====================  ===============================  ========  ========

SI of the counter bit takes 8.22 fF at tt and 8.28 fF at ss, in the shift state with CK low, where the bit reads it (``make`` at commit a992996). With RD low it takes 2.16 fF. The counter bit's clock to Q of about 0.40 ns at tt comes from five stages after the clock (two clock inverters, the slave gate, S to QN and QN to Q) and from the 52.9 fF of wiring that the double-height layout adds. Its negative holds mean that the data may change that long before the clock edge without being lost.

Run cost
--------

One corner takes 3,125 transient analyses (737 for the domino OR, 338 for the pseudo-NMOS NOR, 303 for the hit latch, 1,741 for the counter bit, 6 for the tap slice) and 1,077 operating points, within the plan's budget of 3,500 transients for each corner (``make`` at commit a992996). ``python -m opwor.char`` prints the count of each cell and corner as it goes. The wall and core time of the ``characterisation`` stage are printed by ``.ci/run`` and recorded on the CI budget page.

Tests
-----

=====================================  ===================================================================================
Test file                              What it checks
=====================================  ===================================================================================
``tests/test_char_units.py``           Waveform reading, threshold crossings, delay, transition, energy and charge on synthetic waveforms, the choice of the slowest side state, the states in which a pin's capacitance is measured and the largest of them picked in both orders, unit ranges, functions, cell descriptions, ngspice error detection, leakage output parsing and the Liberty writer's checks
``tests/test_char_checks.py``          Pin capacitance against the extracted capacitors, energy against a hand calculation on a switch cell, leakage against a separate operating point, and table values between grid points against direct ngspice runs
``tests/test_char_constraints.py``     The bisection, and each clock check against a separate ngspice run at one point and 30% short of it
``tests/test_char_ratioed.py``         The pseudo-NMOS NOR's static power in two states against an operating point, and its A0 to Y energies against a second transient whose static power comes from operating points
``tests/test_proof.py``                The threshold search, the choice of the highest low level and the worst static current, the bench output checks, the finder of the driven NMOS, and the bench's threshold against a second ngspice measure of the same device
``tests/test_char_sequential.py``      The storage model of both sequential slices and the side states it finds, the transition table taken from the slowest transition in both orders, the bisection ending on a threshold just past its last step, the worst side state picked in both orders, the pass judges, a missing output vector, a garbled waveform, a leakage state that settles in the wrong state and a garbled netlist failing the cell, the setup of SI and clock to Q against one ngspice sweep of the data arrival, SI on each edge at its Liberty hold and 30 ps earlier, SI's capacitance while the bit shifts, CK to Q rising at ss in the shift and the count state, the latch's clear with HIT held from the set and with HIT raised again, and the latch's two checks against HCLR_N against sweeps of their own
``tests/test_verilog.py``              The Liberty reader and the Verilog writer, with the pairing of setup and hold into ``$setuphold`` and of recovery and removal into ``$recrem``
=====================================  ===================================================================================

One case in ``tests/test_char_checks.py`` fails and is kept as a listed miss: it bounds A0's capacitance by three times its wiring, which is below the gate's own oxide capacitance, so the bound was wrong and the measured value is not.
