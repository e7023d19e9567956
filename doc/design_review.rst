Design review
=============

This page holds the findings that shaped the Opwor plan, the findings of the review that put the routed block ahead of the sequential cells, the cases found in a later reading of the plan, the findings of a design review of the rules written for those cases, and faults found later in the published views. Each row gives the failing case, how much it matters, what the plan does about it, and the test or signoff run that covers it. Where that test or run does not exist yet, the row is marked not yet covered and names the part that will cover it. Use the table to see why the template, the benches and the flow are as they are, and which check will tell you when a fix stops holding. The findings of the first table come from Design review of the Opwor plan, restated here in brief.

Findings that shaped the plan
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 3 30 10 27 30

   * - \#
     - Finding and failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - 1
     - Once rails, ties and bus tracks take their share, the comparator (about 139 um2 with XOR gates of kit size, 93 um2 with pass-gate XOR gates) and the counter bit with driver (about 109 um2) need more than the 101.6 um2 of one slice.
     - Blocks the mission
     - A second site, ``opwor_slice2``, is 15.12 um tall. Both cells are double height and are floorplanned before their issue starts.
     - For the counter bit, which also needed two rows: its floorplan in the slices guide, and its drc, lvs and abutment in ``signoff run signoff/opwor.toml`` (section Review of the double-height counter bit below). The comparator and the counter bit with driver are not floorplanned yet.
   * - 2
     - Delay tables of 7 by 7, constraint tables of 4 by 4 and an 8-step bisection come to about 7,200 transients for each corner. Two corners then take about 120 core-minutes, far past 60 minutes on 2 cores.
     - Breaks the CI limit
     - Delay tables are 5 by 5 and constraint tables 3 by 3. The bisection is seeded and stops after 6 steps, and the time step follows the input slew. Every stage has a budget in core-minutes that fits 55 minutes on 2 cores.
     - The characteriser uses 5 by 5 delay and energy tables, 3 by 3 constraint tables and bisections that check both ends of a bracket seeded by the clock-to-output delay and then halve it 6 times, with the time step set from the slew. ``bash .ci/run`` at commit 99a1f0e ran 1,018 transient analyses at each corner on three slices, and its characterisation stage took 167.4 s of wall time and 726.1 s of core time on 8 cores (368 s of wall time on 2 cores at commit 6bf72c0). The CI budget page projects the full library from these figures. The projected characterisation comes to 34 core-minutes, past its 30, while the whole run still fits 55 minutes on 2 cores.
   * - 3
     - With bus centres at 0.24 + 0.48 k, every bus sat between two of the kit's Metal2 tracks and blocked both, and no supply via stack fitted between the buses.
     - Breaks the routed block and wastes tracks
     - Every bus centre is a multiple of 0.48 um, and the buses are grouped from 0.96 um to 7.20 um. The supply enters only through the Metal3 spines of the tap slice.
     - The template loader refuses a bus centre that is not a multiple of 0.48 um, and ``tests/test_template.py`` tries it with cases just past that limit. ``tests/test_layout.py`` checks that each built slice draws its buses at the template's x. In the routed column block, the check ``bus_tracks`` of ``python -m opwor.block.checks`` finds all 108 bus pins of the 18 placed slices on Metal2 tracks, and ``tests/test_block_checks.py`` fails a bus 0.005 um off its track. The block's drc and lvs pass in the ``routed`` check of ``signoff run signoff/opwor.toml``.
   * - 4
     - ADDR0 to ADDR2 ran on Metal3 directly over PCLK, CK and RD, so a Via2 dropped onto ADDR0 would have shorted it to the domino clock.
     - Costs margin and a late template change
     - ADDR is on Metal2 beside the control buses. Metal3 carries only DBUS and WOR.
     - Not yet covered. The slice deck's ``continuity`` rule and the comparator's lvs.
   * - 5
     - The tap slice's ties in the device band reached the side. Against a neighbour they left 0.12 um of Activ spacing where Act.b asks for 0.21 um, and 0.05 um from pSD to N+ Activ where pSD.d asks for 0.18 um.
     - Breaks drc and abutment
     - Only the rail ties, the wells and the implants may come within the 0.12 um keep-out of a side.
     - signoff's drc and abutment checks on ``opwor_tap_1`` and ``opwor_domino_or8_1`` in every pair and flip (``signoff run signoff/opwor.toml``). Both checks passed, with no violation on 10 side-by-side junctions in 7 rows.
   * - 6
     - The 14 rows of the array alternate R0 and MX, which left VDD as seven separate rails and joined VSS only through the substrate.
     - Breaks lvs and the routed block
     - The tap slice carries Metal3 spines for VDD and VSS, joined to every rail that they cross. The upper supply grid lands on the spines only.
     - For the routed column block, the ``routed`` check of ``signoff run signoff/opwor.toml``. Its 3 rows leave VDD on two separate rails, which only the tap columns' spines and the Metal4 and Metal5 grid join, and its lvs matches with one VDD and one VSS. The check ``supply_vias`` finds every supply via below Metal4 on a tap spine of its own net. The array's lvs is not run yet, because no array exists.
   * - 7
     - The hit latches and the counters shared RST_N, so each clear of the hits also wiped every count and the block could not count events.
     - Breaks the block's function
     - The hit latches have their own clear on the HCLR_N bus.
     - In part. ``opwor_hit_latch_1`` has its clear on HCLR_N and ``opwor_count_bit_1`` its reset on RST_N, and each passes the other bus through. The lvs check of ``signoff run signoff/opwor.toml`` matches both against their schematics, the logic check finds the latch cleared by HCLR_N and the counter bit by RST_N, and the routed block ties both buses to every slice as separate nets. The column-periphery bench that counts three events between clears is not written yet (``plan:bench:column_event``, and case 3 below).
   * - 8
     - A bench can probe only labelled nets under a layout fault. X and RATIO had no label, so the keeper and pull-up faults crashed their benches, and a crash does not count as a catch.
     - Breaks the fault checks
     - X and RATIO carry text labels without pin shapes.
     - For X, the ``keeper_deleted`` fault in ``signoff run signoff/opwor.toml`` (check faults). Its patch keeps the label X, the hold bench probes X under the fault, and ``domino_hold`` fails with X at 11.9% of VDD at ss and 56.0% at tt (at the sizes of the wide-gate study, ``signoff sim`` in a patched copy), so the fault counts as caught. For RATIO, the ``pullup_widened`` fault in the same check. Its patch widens the pull-up from 1.0 um to 2.8 um in schematic and layout and keeps the label RATIO, the ratio bench probes RATIO in the netlist extracted from the rebuilt GDS, and ``ratio_low`` fails with RATIO at 527 mV at tt and 517 mV at ss (margins of -154.4 mV and -160.5 mV, ``signoff sim`` in a patched copy), so the fault counts as caught.
   * - 9
     - The fault patches changed sources without rebuilding anything. signoff extracts from the built GDS, so it never judged the patched cell.
     - Breaks the fault checks
     - Every fault entry names a ``build`` that regenerates the patched cell.
     - The faults check in ``signoff run signoff/opwor.toml``. The ``keeper_deleted`` entry has ``build = "make gds CELL=opwor_domino_or8_1"``, and the check caught it through the hold bench, which reads the netlist extracted from that rebuilt GDS. The ``pullup_widened`` entry has ``build = "make gds CELL=opwor_pseudo_nor8_1"``, and the check caught it through the ratio bench in the same way. Each later fault gets its own ``build``.
   * - 10
     - With more than 20 inputs the comparator is sampled. Swapping VALID_N and ADDR3 changes the output in about 1 input of 1024, so whether the fault was caught depended on the pin order.
     - Breaks the fault checks
     - The comparator has its own ``vectors``. The patch swaps VALID_N and ADDR3 in both schematic and layout, so lvs still matches and only the logic check can catch it.
     - Not yet covered. The ``valid_swapped`` fault in signoff.
   * - 11
     - The glitch bench toggled all eight address bits between two all-miss codes. With B fixed, that path runs through the all-match code, so a correct cell read 100%.
     - Breaks a check
     - VALID_N falls while ADDR moves from all-match to all-miss, with ADDR leading by 0, 50 and 100 ps.
     - Not yet covered. The ``match_glitch`` row in signoff, widened by case 2 and by the design review of its rule below.
   * - 12
     - Measured with 50 mV across the NMOS, the ratio threshold came out 74 mV to 82 mV above its value with the supply across it. A node at 397 mV then passed at ss while the NMOS that it drives carried 1.7 times its threshold current.
     - Lets a failing design pass a proof
     - The threshold is taken at 100 nA times W/L, with the corner's supply across the device.
     - The ``ratio_low`` row in ``signoff run signoff/opwor.toml`` (check spec), whose bench takes the threshold of the extracted NMOS that RATIO drives at 100 nA times W/L with the corner's supply across it: 372.4 mV at tt and 356.8 mV at ss, margins of 258.9 mV and 255.9 mV, at the sizes of the wide-gate study (``signoff sim signoff/opwor.toml ratio``). ``tests/test_proof.py`` compares the bench's threshold with a second ngspice measure of the same device and criterion at tt (372.353 mV against 372.350 mV, within 5 mV), and shows that a doubled W/L (401.1 mV) and 50 mV across the device (447.1 mV) both land outside that tolerance, and that the supply on the source side leaves no threshold to find. The model's own ``vth`` of PSP reads 451.5 mV at the same bias, 79 mV above the criterion by its definition, so it was not used as the reference.
   * - 13
     - The tap and fill benches bounded rail and bus resistance. signoff extracts no resistance from a cell without transistors, so those benches had nothing, or zero, to report.
     - Breaks a check
     - The benches bound the capacitance that a slice adds to each bus and rail. The slice deck computes resistance from the drawn geometry.
     - The ``tap`` bench (``benches/tap.sp``) under the spec row ``tap_bus_load`` at tt and ss, and ``tests/test_tap_bench.py``, which compares the bench with the capacitors of the extracted netlist. Its cut-short cases run the deck with the transient ended at 6.5 and 7.2 periods and show that ``rail_vss_ff`` then reads ``failed`` instead of zero. Every figure of the deck is tied to the same probe at the end of the last window. The slice deck's resistance report is not built yet.
   * - 14
     - The study set slice area (101.6 um2 for every cell) against kit-cell area, so the wide gates always came out 2.5 to 3.5 times larger, however well they were drawn.
     - Costs a headline result
     - Area is the bounding box of Activ and GatPoly over the gate's own devices, taken the same way for kit cells, and is given with transistor count and total gate width. Slice area is only a note.
     - ``tests/test_study.py::test_kit_area_by_hand`` measures the device box of ``sg13g2_nand2_1`` in the kit's GDS and compares it with 1.32 um by 2.95 um (3.894 um2) worked out from its drawn Activ and GatPoly. ``test_tie_left_out`` shows that a rail tie strip stays out of the box. The study's area table (doc/study/wide_gates.rst) gives the device boxes with transistor count and gate width, and slice area only as a note.
   * - 15
     - The budget had no line for transistor-level runs of the array. A chain of 1,440 transistors ran at 3.6 s per simulated ns on one thread.
     - Breaks the CI limit
     - Array-level benches simulate only the oscillator or chain and its first divider, within 20,000 transistor-nanoseconds for each corner.
     - Not yet covered. The CI stage times, once the ring oscillators and the chain exist.
   * - 16
     - Found in a trial abutment after the first design review. Rail tie contacts at 0.32 + 0.48 k half-overlapped those of a neighbour mirrored in x, which broke CntB.a1, CntB.b and CntB.b2.
     - Breaks abutment
     - Rail contacts are centred at 0.24 + 0.48 k on the rail's centre line. The side keep-out applies at all four sides.
     - signoff's abutment check in the same run as row 5, with the template placing the contacts at 0.24 + 0.48 k.
   * - 17
     - Found in a trial placement after the first design review. OpenROAD's detailed router stops with DRT-0206 on a bus net that has a group of pins joined by abutment and one pin elsewhere.
     - Blocks the routed block
     - Bus pins are tied to one net each by ``global_connect``, the bus nets are special, and the block script draws their grid (Metal4 straps with a via stack in every row, Metal5 trunks).
     - The routed column block. Its six bus nets are special, and the block script draws their grid. The detailed router ends with no violation, and the block's drc and lvs pass in the ``routed`` check of ``signoff run signoff/opwor.toml``. The check ``bus_special`` finds every bus net special, routed and tied to every slice, and ``bus_vias`` finds the via stack of every bus in every slice.

Review of the routed-block-first change
---------------------------------------

The order of work was changed so that the routed block comes with the central cells, and the pixel array became a cell that the block places as its LEF block. One reviewer read the requirements and the whole plan and worked cases through the change. The findings come from Design review of the Opwor plan, section Review of the routed-block-first change, restated here in brief.

.. list-table::
   :header-rows: 1
   :widths: 3 30 10 27 30

   * - \#
     - Finding and failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - 23
     - A block below full use leaves an empty site beside a slice that holds no tap. Rails exist only inside slices, so that slice's rails float. ``tapcell`` staggers the taps of R0 and MX rows, so straps over a tap column meet a spine only in every second row.
     - Breaks lvs of the routed block
     - Metal1 followpins on every rail. The block script places the tap slices itself, in columns at fixed site indices, and the straps run over those columns.
     - The routed column block, whose 3 rows of 7 sites leave 3 sites empty. The check ``followpins`` of ``python -m opwor.block.checks`` finds a Metal1 followpin of the right net on every row boundary across the full width, ``taps`` finds the taps on sites 0, 3 and 6 of every row, and ``spine_vias`` finds a Via3 on both spines of every tap, and the block's lvs passes in the ``routed`` check of ``signoff run signoff/opwor.toml``. ``tests/test_block_checks.py`` fails a missing followpin and one 0.005 um short of a row's end. With a tap every third site, each logic slice of this block touches a tap, so its lvs would also pass without the followpins. Only the check ``followpins`` shows that they are there.
   * - 24
     - Each array column's buses end as separate pins at the bottom edge, and nothing joins them, so the array's lvs reports the ports open and the bus grid lands only on slices in rows.
     - Breaks lvs of the array and the block
     - The array builder joins each bus across all columns in a strip at the array's bottom, one pin a bus. The macro sits on the block's site grid.
     - Not yet covered. The array's lvs and the routed block's lvs with the array in it.
   * - 25
     - Eight hit lines of one column on Metal3 must pass between the NOR's leftmost input and the DBUS keep-out, which holds five wires.
     - Blocks the array
     - Hit lines on Metal4, with a Via3, a Metal3 jog and a Via2 onto each input. Array Metal3 stays out of the DBUS and WOR keep-outs, and array Metal4 off the bus tracks and the spines.
     - Not yet covered. The array floorplan's review, then the array's drc and lvs.
   * - 26
     - signoff's logic check runs on every listed cell. The array has logic and no model, so the check cannot run, and without vectors it samples 300 vectors of 6 ns on about 400 transistors, about 30 minutes a corner.
     - Breaks the CI limit
     - A Verilog model of the array from the plan, ``precharge = "!PCLK"`` and about 40 steps of 2 ns a column as its own ``vectors``, within 32,000 transistor-nanoseconds a corner.
     - Not yet covered. The array's logic check in signoff and the CI stage times.
   * - 27
     - OpenSTA on the block reports the worst of the other paths and passes, because the array macro has no Liberty and the hit latch's set is a preset arc that OpenSTA does not search by default.
     - Lets a timing report pass without its main path
     - The characteriser writes the array's Liberty. The timing script sets ``sta_preset_clear_arcs_enabled`` and fails on an unconstrained endpoint.
     - ``flow/timing.tcl`` in ``make block`` sets ``sta_preset_clear_arcs_enabled``, fails when an output or a pin of a setup, hold, recovery or removal check has no constrained path, and fails when no path runs from a HIT input to ANY_N. In ``make block`` it found 65 such endpoints and none unconstrained, and reported the path from HIT48 to ANY_N at tt and ss. ``tests/test_block_flow.py`` shows the three failures with PCLK held constant, with no output delay on ANY_N, and with the domino ORs' input arcs disabled. The array's Liberty waits for the array, and the hit latch's arcs for the hit latch.

Cases from the second review
----------------------------

A second reading of the plan and the specification raised five more cases. Four concern parts that are not built yet (the comparator, the pseudo-NMOS NOR, the hit latch and the column block), so the rules in the sections below are the description of those parts until they exist. Case 5 concerns the domino OR, which exists and was simulated, but its checks wait for the characteriser. The rules were then put to a design review of their own, and they include its fixes (see `Design review of these rules`_). Every case has a row in signoff/pending until its rule is built and covered.

.. list-table::
   :header-rows: 1
   :widths: 3 27 32 10 28

   * - \#
     - Case
     - What was found
     - Status
     - Where its rule stands
   * - 1
     - With VALID_N low, an ADDR step between two misses can pass through ADDR = B while its bits switch, and MATCH pulses.
     - The case holds, as a matter of logic. The plan's claim that ADDR alone cannot cause a glitch while VALID_N is low is wrong. Not simulated, because the comparator is not drawn.
     - Not built yet
     - `Comparator address changes`_, with findings 2, 3 and 11b of `Design review of these rules`_. Pending as ``plan:case:compare_addr_step``.
   * - 2
     - The glitch bench takes the easiest miss. With all eight bits missing, eight pull-downs act at once, but a one-bit miss leaves a single pull-down, behind what may be the slowest XOR gate, to stop RATIO.
     - The case holds for the plan, whose bench has no one-bit miss. Not simulated, because the comparator is not drawn.
     - Not built yet
     - `Comparator address changes`_, with findings 2 to 4 of `Design review of these rules`_. Pending as ``plan:case:glitch_one_bit_miss``.
   * - 3
     - A clear of the hits while PCLK is high sets the column-end latch again, because the domino OR's Y cannot fall until PCLK is low.
     - The case holds for the plan, which gives no order for PCLK, HCLR_N and CK. Not simulated, because the hit latch and the block are not built.
     - Not built yet
     - `Event cycle of the column block`_, with findings 9 and 10 of `Design review of these rules`_. Pending as ``plan:case:event_cycle``.
   * - 4
     - The ratio margins are run only at tt and ss, where NMOS and PMOS shift together. The case named a slow NMOS with a fast PMOS, which raises the ratioed node's low level most.
     - The case holds for the plan, whose ratio runs cover only tt and ss. The corner that it named (``mos_sf``) is not the worst, because its slow NMOS also raises the threshold. The worst margin comes with a fast NMOS at 125 C (finding 1 of `Design review of these rules`_). On ``opwor_pseudo_nor8_1`` at the sizes of the wide-gate study, the bench ``ratio_skew`` (``python -m opwor.proof corners``) gives margins of 152.8 mV at ``mos_sf``, 137.8 mV at ``mos_fs`` and 52.2 mV at ``mos_ff``, all at 125 C and 1.20 V. Before the study resized it, they were 192.4 mV, 165.2 mV and 89.5 mV.
     - Built in part
     - `Ratio margin at skewed and fast corners`_. The pseudo-NMOS NOR's margins are the project's rows ``ratio_low_sf``, ``ratio_low_fs`` and ``ratio_low_ff`` in ``signoff run signoff/opwor.toml`` (check spec). The comparator's margins and one-bit misses wait for the comparator, so ``plan:case:ratio_sf_corner`` stays pending for them.
   * - 5
     - The domino OR's Liberty has no minimum PCLK widths and no setup of a falling input before PCLK rises.
     - Both failures show at tt on the extracted netlist. The case's own example, an input falling 100 ps after PCLK rises, is slightly too early to fail at tt.
     - Built in part
     - `Domino OR timing checks`_, with findings 5 to 8 of `Design review of these rules`_. The minimum PCLK low width and the setup of a falling input are characterised and written to Liberty and Verilog (see the page Characterisation). The high width and the setup of a rising input wait for the hit latch's minimum HIT width, so ``plan:case:domino_pclk_constraints`` stays pending for them.

Comparator address changes
~~~~~~~~~~~~~~~~~~~~~~~~~~

These rules hold for ``opwor_compare8_1`` and its datasheet, and for every block that uses the comparator.

* VALID_N must be high whenever ADDR or B changes. It may fall only once the setup time has passed since the last change of ADDR or B, and it must rise again at least the hold time before either changes next. While VALID_N is low, MATCH is not protected against glitches.
* The reason is that an address step between two misses can pass through the matching code. With B = 00000000, a step of ADDR from 00000001 to 00000010 matches for as long as ADDR0 falls ahead of ADDR1. The statement in the Opwor architecture, section Benches and proofs, that ADDR alone cannot glitch MATCH while VALID_N is low does not hold, and this rule replaces it.
* The setup and the hold are characterised at every corner and written to Liberty and to the datasheet. The setup is the shortest lead of ADDR or B before the fall of VALID_N that keeps MATCH at or below 10% of VDD in the worst one-bit miss, found by bisection. The hold is the shortest time from the rise of VALID_N to the next change of ADDR or B that keeps MATCH at or below 10% of VDD while ADDR steps between two misses through the matching code.
* The comparator's ``vectors`` raise VALID_N before every change of ADDR or B, so that the logic check keeps the same rule.

The glitch bench checks the edge of these rules. In every case B is chosen so that ADDR matches it before the change, and MATCH is watched while VALID_N falls.

.. list-table::
   :header-rows: 1
   :widths: 30 50 20

   * - Case
     - What changes
     - Count
   * - All miss
     - ADDR moves from B to its complement
     - 1
   * - One-bit miss from ADDR
     - One ADDR bit, once rising and once falling, for each of the 8 bits
     - 16
   * - One-bit miss from B
     - One B bit, once rising and once falling, for each of the 8 bits
     - 16

* Every case runs with ADDR or B leading the fall of VALID_N by 0, 50 and 100 ps, the plan's leads. That makes 99 transients for each corner, where the first bench, which moved ADDR only, had 51.
* ``glitch.match_peak_pct`` is the highest MATCH peak over these 99 transients, so the ``match_glitch`` row judges the worst miss at the plan's leads and its limit stays as it is.
* A lead of 0 ps breaks the rule above, because ADDR or B then switches while VALID_N falls. The locked ``match_glitch`` row still asks for it, so the comparator must be designed to pass it. The characterised setup is the datasheet's guarantee on top of that.
* The bench also runs every case at the characterised setup, and one case at the characterised hold, in which VALID_N rises and ADDR then steps through the matching code. The project's own rows judge these runs against the same 10% limit.
* The 32 one-bit-miss cases also run at the skewed and fast corners of `Ratio margin at skewed and fast corners`_.

Event cycle of the column block
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A hit latch is set while HIT is high and cleared while HCLR_N is low. A domino OR's Y stays high until PCLK falls, so a clear that ends during the evaluate phase leaves the column-end latch to be set again by the same hit, and the next CK edge counts it twice. The column block therefore runs each event in this order:

#. While PCLK is high, the hits evaluate and set the column-end latch.
#. One rising edge of CK counts the event.
#. PCLK falls and precharges every domino OR.
#. HCLR_N falls and clears the pixel latches and the column-end latch. Their outputs then fall while PCLK is low, so the domino inputs stay monotonic during evaluate.
#. HCLR_N rises only once HIT is low at every hit latch and that latch's check of HIT before HCLR_N rises has passed. The block names the path that drives each hit latch, and HCLR_N waits for the later of the two paths:

   * through a domino OR, the fall of PCLK plus the slowest PCLK-to-Y fall delay in Liberty,
   * through the pseudo-NMOS NOR, the fall of HCLR_N plus the clear of the pixel latches plus the delays of the NOR and the column buffer.

#. PCLK rises once HCLR_N has been high for the hit latch's removal time, the domino OR's minimum PCLK low width has passed, and the domino inputs have met the setup of a falling input.

Hits are lost by design in the dead time, which runs from the counting edge of CK to the rise of HCLR_N. A hit that starts and ends inside it is cleared before it is counted. A pixel's HIT must also be low, by the hit latch's check, before HCLR_N rises, or the pixel latch sets again and the next event counts the same hit. The block and its datasheet therefore state the dead time and a maximum width of a pixel's HIT, which is the dead time less that check.

The block's netlist, its timing constraints and the column-periphery bench use this cycle. The bench counts three events between clears, and it must show that the column-end latch stays clear after HCLR_N rises and that the count rises exactly once for each event with a hit. It also runs the cases below, each against its expected count. The event with no hit catches a latch that sets again after its clear, which three events that each carry a hit cannot show.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Case
     - Expected count
   * - An event with no hit
     - Unchanged
   * - A hit during the precharge, after HCLR_N rises
     - One more, at the next event
   * - A hit that starts after the counting edge and is still high when HCLR_N rises
     - One more, at the next event
   * - A hit that starts after the counting edge and ends before HCLR_N rises
     - Unchanged, because it falls in the dead time

The hit latch's characterisation measures two checks against HCLR_N. The first is the time by which HIT must be low before HCLR_N rises. The second is a removal time, the shortest time from the rise of HCLR_N to a rise of HIT that still sets the latch cleanly.

Ratio margin at skewed and fast corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

RATIO's low level is set by the PMOS pull-up against one NMOS. The margin is the threshold of the NMOS that RATIO drives less that low level, and both come from the same corner. A slow NMOS with a fast PMOS (the kit's ``mos_sf``) raises the low level most, but its slow NMOS also raises the threshold, so the worst margin comes with a fast NMOS at 125 C. The margin falls as the supply rises, so the highest supply binds and the lowest never does.

* The ``ratio`` bench of ``opwor_pseudo_nor8_1`` and the ``ratio_compare`` bench of ``opwor_compare8_1`` also run at the ``mos_sf``, ``mos_ff`` and ``mos_fs`` sections of the kit's MOS corner library, each at 125 C and the highest supply of the specification's corners (1.20 V now, and the fast corner's supply once that corner is added). They still run at tt and ss. Each run is an operating point, so the extra runs cost little.
* signoff runs its benches only over the locked corners. These runs therefore have their own ``[[bench]]`` in ``signoff/opwor.toml``, whose ``command`` fixes the MOS section and the temperature and whose ``no_corners`` gives that reason.
* They are the project's own rows, and the locked limits stay unchanged. They use the same 50 mV margin and the same threshold method, with the supply of the run across the NMOS.
* The 32 one-bit-miss cases of the glitch bench run at the same three corners in the same way, at the plan's three leads and with the 10% limit of ``match_glitch``, because a one-bit miss is the same race of the pull-up against one pull-down.
* The pull-ups of both gates are sized to meet the margin at these three corners as well as at tt and ss.

Domino OR timing checks
~~~~~~~~~~~~~~~~~~~~~~~

Two timing cases of ``opwor_domino_or8_1`` were run with ngspice on the extracted netlist, tt corner, 20 fF load on Y and 100 ps input ramps (20% to 80%). Times are between 50% points. The script is ``cells/opwor_domino_or8_1/constraints_probe.sp``. It is a probe that signoff does not run. To repeat it after ``make`` has extracted the cell, run this from the project's root::

   PDK=ihp-sg13g2 SPICE_USERINIT_DIR=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice \
       ngspice -b cells/opwor_domino_or8_1/constraints_probe.sp

In the first case, A0 is high through the precharge and falls near the rise of PCLK, with every other input low. The evaluate phase lasts 2 ns.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - A0 falls after PCLK rises (ps)
     - Lowest X (% of VDD)
     - Highest Y (% of VDD)
     - Y at the end of evaluate (% of VDD)
   * - -100
     - 96.4
     - 0.03
     - 0.0
   * - 0
     - 94.8
     - 0.04
     - 0.0
   * - 100
     - 77.2
     - 0.2
     - 0.0
   * - 120
     - 59.8
     - 0.9
     - 0.0
   * - 125
     - 54.5
     - 2.6
     - 0.0
   * - 130
     - 49.0
     - 6.6
     - 0.0
   * - 135
     - 43.4
     - 16.4
     - 0.0
   * - 140
     - 37.7
     - 38.4
     - 0.0
   * - 150
     - 26.5
     - 99.5
     - 99.5
   * - 200
     - 1.0
     - 100
     - 100

Y first rises above 10% of VDD when A0 falls between 130 ps and 135 ps after PCLK rises, so with one input falling the setup of a falling input at tt is about -130 ps. From 150 ps on, X is discharged and Y stays high through the whole evaluate phase although every input is low. The probe lets one input fall. When the event cycle clears the pixel latches, several inputs fall together, and each one that is still high adds a path that discharges X. The characteriser therefore takes all eight inputs falling together as the worst case.

In the second case, A0 is high from 1.2 ns to 2.0 ns in an evaluate phase and discharges X. PCLK then falls at 2.5 ns for the low width in the table and rises again with every input low.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - PCLK low width (ps)
     - Y in the next evaluate phase
   * - 500
     - Below 10% from 304 ps before PCLK rises
   * - 200
     - Below 10% from 2 ps before PCLK rises
   * - 150
     - Below 10% from 126 ps after PCLK rises
   * - 130
     - Below 10% from 459 ps after PCLK rises
   * - 125
     - Below 10% from 754 ps after PCLK rises
   * - 122
     - Below 10% from 1.18 ns after PCLK rises
   * - 120
     - Below 10% from 1.97 ns after PCLK rises
   * - 118
     - Never falls, 71.7% at the end
   * - 115
     - Never falls, 85.2% at the end
   * - 110
     - Never falls, 94.5% at the end

X recharges only if PCLK stays low for about 120 ps or more. Between that and about 200 ps, Y still reports the old hit for part of the next evaluate phase. The table judges the low width on Y, as it was first defined, and is kept as a record. The low width below is defined on X at the rise of PCLK. The level of X there also depends on the load on Y and on the edge of the input that discharged X, so the width is stated with the load and the edge that it was measured with. The late fall of Y is the PCLK-to-Y fall arc, which step 5 of the event cycle waits for. Note that with 100 ps ramps PCLK reaches 0 V only for widths of 167 ps and more.

The characteriser must measure the following at every corner, with the plan's constraint tables and bisection, and write them to Liberty and to the Verilog specify blocks. Where a check can be negative, the bisection bracket extends below zero instead of starting from the clock-to-output delay.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Check
     - Measured as
     - Written as
   * - Minimum PCLK low width
     - The shortest low pulse, after an evaluation in which one input discharged X, for which X is at least 90% of VDD when PCLK crosses 50% on its rise and Y then falls without rising again. The input that discharged X stays high through the precharge and falls at the setup of a falling input, which covers a pixel latch's Q that is still high in the precharge of the event cycle. Measured with 20 fF on Y and the discharging input falling with a 0.1 ns edge. With a lighter load or a faster edge X is lower at the rise, but Y still falls and stays low
     - ``min_pulse_width`` on PCLK in Liberty, ``$width(negedge PCLK)`` in Verilog
   * - Minimum PCLK high width
     - The shortest high pulse in which one input that is high before PCLK rises keeps Y above 90% of VDD for at least the minimum HIT pulse width of ``opwor_hit_latch_1``
     - ``min_pulse_width`` on PCLK in Liberty, ``$width(posedge PCLK)`` in Verilog
   * - Setup of a falling input
     - The latest fall of inputs that were high through the precharge, relative to the rise of PCLK, for which Y stays below 10% of VDD over the evaluate phase. The worst side state has all eight inputs falling together, and one input falling alone is recorded as a side state too. The value may be negative
     - ``setup_rising`` against PCLK with a fall constraint on each input in Liberty, ``$setup`` in Verilog, both clamped to at least 0. The measured value, negative or not, is given only in the datasheet
   * - Setup of a rising input
     - The latest rise of an input, relative to the fall of PCLK, for which Y still rises above 90% of VDD and stays there for at least the minimum HIT pulse width of ``opwor_hit_latch_1``. An input that rises later leaves a runt on Y
     - ``setup_falling`` against PCLK with a rise constraint on each input in Liberty, ``$setup`` in Verilog

The clamp is needed because a negative setup in ``$setuphold`` counts as 0 unless the simulator's negative timing checks are on, and with them a setup and hold that add up to 0 or less leave no window. The probe above did not measure the high width or the setup of a rising input. The hold bench and the arcs check both start from a full precharge, so neither of them covers these checks.

Design review of these rules
----------------------------

The four rule sections above change the plan, so they were put to a separate design review. That review was given only the plan (Opwor architecture), the slice template of version 1 and those four sections. For findings 1, 5 and 7, stand-in circuits were simulated, not the project's cells, so their numbers show direction and size only.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 34 18

   * - \#
     - Failing case
     - Severity
     - Fix
     - Status
   * - 1
     - The ratio margin takes the threshold from the same corner's NMOS. At ``mos_sf`` the slow NMOS raises that threshold by about 38 mV, which offsets the higher low level, so ``mos_sf`` is not the worst corner and a fast NMOS at 125 C is. The stand-in passed with 232 mV at tt, 209 mV at ss, and 120 mV and 98 mV at ``mos_sf`` (1.08 V and 1.20 V). It failed with 13 mV at ``mos_ff``, 125 C and 1.20 V. The margin falls as the supply rises, so the lowest supply never binds.
     - Breaks a check
     - ``ratio`` and ``ratio_compare`` also run at 125 C and the highest supply for ``mos_sf``, ``mos_ff`` and ``mos_fs``, from their own bench command with the 50 mV limit. The rule's title and text now name these corners.
     - Adopted in the rule above
   * - 2
     - The glitch bench's 0 ps lead switches ADDR while VALID_N falls, which the new rule forbids, and the rule gave no number for "settled".
     - Breaks a check
     - A setup from ADDR or B to the fall of VALID_N is characterised by bisection on the worst one-bit miss (MATCH peak at most 10% of VDD) and written to Liberty and the datasheet. The bench runs at that lead and at the plan's 0, 50 and 100 ps. The locked ``match_glitch`` row judges the plan's leads, so the cell must pass even at 0 ps.
     - Adopted in the rule above
   * - 3
     - The bench moved only ADDR, although a change of B switches an XOR gate through its other input. It had no hold case either. If ADDR steps through the matching code 20 ps after VALID_N rises, MATCH can glitch.
     - Breaks a check
     - 16 cases driven by B (8 bits in both directions) are added, so 33 cases at 3 leads make 99 transients for each corner instead of 51. A hold from the rise of VALID_N to the next change of ADDR or B is characterised, and the bench has one case at it.
     - Adopted in the rule above
   * - 4
     - A one-bit miss is the same race of the pull-up against one pull-down as in finding 1, yet the glitch bench runs it only at tt and ss.
     - Costs margin
     - The one-bit-miss cases also run at the skewed and fast corners of finding 1, as project rows.
     - Adopted in the rule above
   * - 5
     - The setup of a falling input was measured with one input falling, but the event cycle clears many latches at once, so several inputs fall together. On a stand-in, Y failed with one input falling 150 ps after PCLK rose, with two at 130 ps and with eight at 100 ps.
     - Breaks a check
     - The setup is measured with all eight inputs falling together as the worst side state, and with one input as a recorded side state.
     - Adopted in the rule above
   * - 6
     - A negative setup in ``$setuphold`` counts as 0 without the simulator's option for negative checks, and with that option a setup and hold that add up to 0 or less leave no window. A bisection bracket seeded by the clock-to-output delay may never reach negative values.
     - Breaks a check
     - Liberty and Verilog clamp the setup of a falling input to at least 0, and only the datasheet gives the measured value, which can be negative. The bisection bracket extends below zero.
     - Adopted in the rule above
   * - 7
     - The minimum PCLK low width was judged on Y, whose fall depends on the load, which ``min_pulse_width`` cannot index. On a stand-in, X reached 93% of VDD about 220 ps into the low pulse at every load, while Y needed 200 ps at 5 fF, 310 ps at 20 fF and over 500 ps at 60 fF to be below 10% when PCLK rose. In the event cycle a pixel's Q also stays high into the precharge and charges the foot node.
     - Breaks a check
     - The low width is defined on X, which must be at least 90% of VDD when PCLK crosses 50% on its rise, after which Y falls without rising again. It is measured with one input still high through the precharge. The late fall of Y is the PCLK-to-Y fall arc.
     - Adopted in the rule above. The probe's low-width table measured the criterion on Y and is kept as a record
   * - 8
     - No check covers an input that rises late in evaluate, which leaves a runt on Y. The high width only asked for Y above 90% of VDD before PCLK falls, which can be shorter than the hit latch's minimum HIT width.
     - Costs margin
     - A setup of a rising input against the fall of PCLK is added. The minimum high width keeps Y above 90% of VDD for at least the hit latch's minimum HIT pulse width.
     - Adopted in the rule above
   * - 9
     - A pixel HIT held from before CK rises until after HCLR_N rises is counted, cleared, set again and counted at the next event. A hit between the rise of CK and the rise of HCLR_N is cleared and never counted. A hit in each of the bench's three events gives three counts even if the latch sets again after its clear.
     - Breaks a check
     - The block states the dead time, from the counting CK edge to the rise of HCLR_N, in which hits are lost by design, and a maximum pixel HIT width, so that HIT is low before HCLR_N rises at the pixel latches too. The column-periphery bench adds an event with no hit, a hit during the precharge after HCLR_N rises, a hit held across the rise of HCLR_N and a hit after CK rises, each with its expected count.
     - Adopted in the rule above
   * - 10
     - Step 5 assumed that every OR output falls with PCLK. A hit latch fed through the pseudo-NMOS NOR sees HIT fall only after HCLR_N falls, the pixel latches clear, and the NOR and the buffer switch. Step 6 let PCLK rise as soon as HCLR_N rose, with no check at the latch.
     - Breaks a check if the NOR path feeds a latch
     - The block names the path that drives each hit latch. HCLR_N rises after the later of the two paths plus the latch's check, and the hit latch gets a removal check for HIT rising after HCLR_N rises.
     - Adopted in the rule above
   * - 11a
     - The runs at the skewed and fast corners lie outside the locked corners, which are the only ones that signoff runs benches over.
     - Minor
     - Their own bench command, as in finding 1.
     - Adopted in the rule above
   * - 11b
     - If the comparator's ``vectors`` change ADDR or B while VALID_N is low, they break the new rule.
     - Minor
     - The vectors raise VALID_N around every change of ADDR or B.
     - Adopted in the rule above
   * - 11c
     - The plan gives Metal2 as free up to 13.34 um, but the 0.12 um keep-out at the side ends it at 13.32 um.
     - Minor
     - The project's documents give 13.32 um. The plan's figure (Opwor architecture, section Column buses) is 0.02 um too high.
     - Corrected in Slices, section Frame

The same review found the following sound, and they stand as written:

* ``mos_sf`` is slow NMOS and fast PMOS in the kit's MOS corner library.
* The highest supply binds the ratio margin.
* 51 was the right count of transients for the glitch bench as first written.
* The logic of case 1 holds.
* The event order holds. Precharge before the clear keeps the domino inputs falling only while PCLK is low. The other order works only with step 5 and breaks ``precharge = "!PCLK"``.
* The two probe tables are consistent.
* ``$width(negedge PCLK)`` and ``$width(posedge PCLK)`` are the right way round.
* Every number of the slice template equals the plan's table.

Review of the double-height counter bit
---------------------------------------

A first layout of ``opwor_count_bit_1`` on the single-height site drew the clock inverters and the whole latch, 28 devices in one gate row from x = 0.12 um to 8.58 um, and left about 4.5 um for the other 20 devices and four pins. Several nets then had to cross the inner device strips on Metal2, and Magic's ``lef write -hide`` turns all internal Metal2 into one OBS box, so the crossings also closed the pin tracks. As the plan allows, the counter bit moved to ``opwor_slice2``, and the routed block gained rows of that site. One reviewer, who saw only the plan and this change, worked cases through it. Its findings and what was done about each follow.

.. list-table::
   :header-rows: 1
   :widths: 3 30 10 27 30

   * - \#
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - pdngen draws a followpin on both edges of every row. A row of ``opwor_slice2`` from row 0 up (R0, 15.12 um tall) gets a VDD followpin on its top edge, where row 1 (MX) has its VSS followpin, which shorts the supplies.
     - Blocks the mission
     - ``flow/block.tcl`` makes the double-height rows only after ``pdngen``, just before placement.
     - The ``followpins`` check of ``python -m opwor.block.checks`` on the routed block, which finds every followpin on a row edge of its own supply, and the block's lvs in the ``routed`` check of ``signoff run``.
   * - 2
     - The floorplan of 3 rows of 7 sites, with taps on sites 0, 3 and 6, holds 12 logic sites, and the new netlist needs 18 single-height slices and 4 double-height ones (26 sites). A double-height row from row 2 of 3 would also stick out of the die.
     - Blocks the routed block
     - The block has 6 rows of 10 sites, with taps on sites 0, 3, 6 and 9 (36 logic sites). Double-height rows start only on even rows with a row above them, and the script fails for an odd number of rows.
     - The block stage of ``make``, which fails when placement or routing fails.
   * - 3
     - If any internal Metal2 lies outside the span of the crossings, the single OBS box that ``lef write -hide`` writes grows over the pin tracks, and the router cannot drop a Via1 onto a pin.
     - Breaks a check
     - The counter bit's internal Metal2 sits on adjacent tracks, and its pins lie on tracks outside that span. The block routes the counter bit's pins.
     - The block's routing (which fails on any violation) and the ``routed`` check. The LEF writer is not changed in this issue.
   * - 4
     - A double-height slice placed with its bottom on an MX row puts its VSS rail and substrate tie on a VDD rail. The slice deck, not yet written, would need to accept the double-height rails and refuse the wrong parity.
     - Breaks a check
     - Double-height rows exist only from R0 rows up. The ``followpins`` check also reads the rails of a double-height row from the template, so a double-height row over an MX row disagrees with the rows under it and fails.
     - ``tests/test_block_checks.py``: a double-height row over rows 0 and 1 passes, and one from row 1 up fails ``followpins`` and ``taps``. The slice deck's rules for double-height slices wait for the slice deck (``plan:deck:slice``).
   * - 5
     - The bus nets are special nets, drawn as a grid of special wires. If the parasitic extraction leaves them out, OpenSTA sees no wire delay and no skew on CK among the counter bits, and the hold checks of Q into the next SI are optimistic. The new endpoints also need constraints.
     - Costs margin
     - ``blocks/column_block.sdc`` defines CK as a clock and times SI, RD, RST_N, HCLR_N and SO. The timing script still fails on any unconstrained endpoint.
     - The block's timing step. The skew of the bus grid is not computed.
   * - 6
     - The plan's cell table still gives the counter bit as 7.56 um tall, and the template's estimate of 110 um2 to 140 um2 for the counter bit with driver is doubtful now that the plain bit needs more than one slice.
     - Minor
     - The template's comment on ``opwor_slice2`` gives the reason, and the slices guide describes the counter bit as double height. The counter bit with driver must be floorplanned against two slices (203 um2) before its issue.
     - Not covered by a test.

Faults found in the views
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 3 40 25 32

   * - \#
     - Fault
     - Fix
     - Covered by
   * - 1
     - Every hold table of ``opwor_count_bit_1`` sat under the opposite data edge, so static timing passed holds that the cell fails.
     - Filed under the edge that its runs make.
     - ``tests/test_char_sequential.py``: SI at its Liberty hold on each edge, and 30 ps earlier.
   * - 2
     - SI's capacitance, the CK to Q transition and the latch's clear with HIT high came from states that were not the worst allowed.
     - Largest over the quiet states, slowest transition, both histories.
     - ``test_si_capacitance_while_shifting``, ``test_clock_to_q_rise_transition_at_ss`` and ``test_latch_clear_with_hit_held``, against ngspice.
