Column block
============

The column block shows that the slices place and route in a real block. Its netlist, ``blocks/column_block.v``, is a column periphery of 64 hits. Eight ``opwor_domino_or8_1`` (``u_or0`` to ``u_or7``) take HIT0 to HIT63, one for each column of eight hits, and one ``opwor_pseudo_nor8_1`` takes their outputs ``any0`` to ``any7`` and drives the block output ANY_N low while any hit is high. Each column's output also sets a column-end ``opwor_hit_latch_1`` (``u_lat0`` to ``u_lat7``), which HCLR_N clears. A ninth domino OR, ``u_event``, raises ``event_any`` while any latch is set and PCLK is high, and a chain of four ``opwor_count_bit_1`` (``u_cnt0`` to ``u_cnt3``) counts one event on each rising edge of CK with ``event_any`` high. With RD high the chain shifts instead, from SI through the four bits to SO. Every bus is a port of the block, so no bus floats. The tap slices are not in the netlist, because the flow places them.

==============================  =========  =================================================
Port                            Direction  Meaning
==============================  =========  =================================================
HIT0 to HIT63                   input      Hits, rising only while PCLK is high
PCLK                            input      Domino clock, low precharges and high evaluates
CK                              input      Counter clock, counts or shifts on its rising edge
RD                              input      Read-out mode, high shifts the counter chain
HCLR_N                          input      Clear of the column-end hit latches, active low
RST_N                           input      Reset of the counter, active low
EN_N                            input      Enable of the pseudo-NMOS NOR, active low
SI                              input      Shift input of the counter chain
ANY_N                           output     Low while any hit is high and PCLK is high
SO                              output     Last bit of the counter chain
VDD, VSS                        inout      Supply, on Metal5 at both sides
==============================  =========  =================================================

The block runs the event cycle of the design review page (section Event cycle of the column block). Its constraints, ``blocks/column_block.sdc``, describe one cycle of 10 ns. PCLK is high from 0 ns to 5 ns, the hits arrive against a virtual clock ``event`` in phase with PCLK, CK rises at 2.5 ns, and HCLR_N is timed from the fall of PCLK. SI, RD and RST_N are timed against the fall of CK, and SO against its rise.

Floorplan
---------

The block has 6 rows of 10 ``opwor_slice`` sites, alternating R0 and MX, so neighbouring rows share a rail. Three rows of the double-height site ``opwor_slice2`` overlap them, each from an R0 row up over the MX row above it, where a double-height slice finds VSS, VDD and VSS. The script makes these rows only after the supply grid, because ``pdngen`` draws a followpin on both edges of every row, and a double-height row's top edge would get VDD where the MX row below it needs VSS. The core's lower left corner lies at (4.80 um, 6.72 um), on the kit's Metal2 track grid, and every site is 13.44 um wide, so every bus centre of every placed slice lies on a Metal2 track (pitch 0.48 um, offset 0). The routing tracks come from the kit's technology LEF (``make_tracks`` without arguments), never from the platform's ``make_tracks.tcl``, which gives Metal2 a 0.42 um pitch.

``opwor_tap_1`` fills sites 0, 3, 6 and 9 of every row, so the taps stand at both ends of every row and form columns. A logic slice then always touches a tap, and no point of it lies more than 13.44 um from one, inside the 20 um of rules LU.a and LU.b. OpenROAD's ``tapcell`` is not used, because it staggers the taps of R0 and MX rows. Global and detailed placement put the 18 single-height logic slices and the four counter bits into the other 36 sites. Global placement is timing-driven under the block's constraints. Its timing-driven iterations size buffers virtually and always revert them, and because the library has no buffer yet, the kit's ``sg13g2_stdcell`` LEF and typical Liberty are read for that estimate only. The check ``cells`` below fails if any kit cell stays in the block.

The supply grid has three parts:

* Metal1 followpins, 0.44 um wide, on every row boundary over the full core width, so a rail stays whole beside an empty site.
* Metal4 straps, 0.96 um wide, over each tap column's VDD and VSS spines, with a Via3 array (2 by 2 cuts) onto each spine in every row. No other supply via reaches below Metal4.
* Metal5 stripes across the block, joined to the straps by Via4 arrays. The block's VDD and VSS pins are their ends at both sides.

The bus nets PCLK, CK, RD, HCLR_N, RST_N and EN_N are tied to every slice's bus pins by ``add_global_connection``, and each is marked special, because OpenROAD's detailed router stops with DRT-0206 on a net whose pins partly touch by abutment. The script draws their grid itself. A Metal4 strap runs over every bus track of every slice column, and in every placed slice a Via2 and a Via3 join it to the slice's Metal2 bus at the slice's mid-height. Below the core, one Metal5 trunk for each bus joins the straps through Via4 and ends in the bus's pin at the left side. The detailed router routes only the other nets, on Metal2 to Metal5.

Building it
-----------

``make`` builds the block after the slices, and ``make block`` builds it alone from the built layouts in build/gds, the extracted netlists in build/extracted and the committed LEF and Liberty views. ``python -m opwor.block`` runs these steps and stops at the first that fails:

==================  ================================  ==========================================================
Step                Runs                              Writes in build/block
==================  ================================  ==========================================================
Place and route     ``openroad flow/block.tcl``       ``opwor_column_block.odb`` and ``.def``, ``block.log``, ``route_drc.rpt``
Stream              ``python flow/stream.py``         ``opwor_column_block.gds``, with every slice's own layout merged in
Checks              ``python -m opwor.block.checks``  nothing (prints one line for each check)
Timing              ``openroad flow/timing.tcl``      ``opwor_column_block.spef``, ``timing_tt.rpt``, ``timing_ss.rpt``, ``path_tt.txt``, ``path_ss.txt``, ``timing.log``
Chain               ``python -m opwor.block.chain``   ``chain_tt/chain.txt`` and its ngspice deck
==================  ================================  ==========================================================

The stage removes build/block before it starts and again if any step fails, so a failed run leaves no database, DEF, GDS or report that ``signoff run`` or a later step could take for current. A new layout of any slice (``make gds``) also removes build/block. The router runs on one thread, so the block comes out the same on every machine. It takes about 15 s.

``signoff run signoff/opwor.toml`` judges the block in its ``routed`` check. It finds every row cell of the library in the block as now drawn, runs the kit's DRC deck on the GDS, and compares the GDS, extracted by Magic, with the database's netlist with each slice's schematic expanded.

The block's own checks
----------------------

``opwor/block/checks.py`` reads the DEF with the LEF views and the slice template, and fails with one line for each fault. A missing database or DEF, an unreadable file or a missing DEF section also fails.

===============  =====================================================================================
Check            What it asserts
===============  =====================================================================================
``cells``        Every placed cell is a macro of the library's LEF views
``bus_tracks``   Every bus pin of every placed slice has its centre on a Metal2 track of the DEF, at the template's x in the slice's own frame, and no slice is flipped left to right (FN or S), which would move its buses off the column's straps
``bus_special``  Every bus net is special and routed, has its block pin, and connects every slice that has the pin
``bus_vias``     Every placed slice has a Via2 and Via3 stack on each of its buses under a strap of the same net, and every strap reaches its trunk through a Via4
``supply_vias``  Every supply via below Metal4 is a Via3 that lies inside a tap spine of its own net
``spine_vias``   Every tap slice has a Via3 on each of its spines under a strap of the same net
``followpins``   Every row boundary carries a Metal1 followpin of the right net across the full width of the rows
``taps``         Every row has a tap slice on its first and last site, the taps stand in the same sites in every row, and every other slice lies within 20 um of a tap in its row
===============  =====================================================================================

``tests/test_block_checks.py`` runs each check on a passing case and on cases just past each limit, for example a bus 0.005 um off its track, a Via3 0.005 um outside its spine and a slice 20.005 um from a tap, and on a missing odb, a DEF with an unknown cell and a cut-off DEF.

Timing
------

``flow/timing.tcl`` extracts the routed wires with the platform's RC rules (``IHP_rcx_patterns.rules``), writes the SPEF, and times the block with OpenSTA on the committed Liberty at tt and ss under ``blocks/column_block.sdc``. The constraints time the hits against a virtual clock, ``event``, with a 100 ps input transition and 20 fF on ANY_N. PCLK is a clock of its own, so the domino ORs' setup checks of their inputs against PCLK are timed too, and EN_N is held low. The hit-to-ANY_N arcs are those that the characteriser measured with PCLK high after a full precharge.

The script sets ``sta_preset_clear_arcs_enabled``, so that the hit latches' set and clear arcs are searched, and the paths from a hit through a column-end latch and ``u_event`` to the counter's T input are timed against CK. It fails when any output or any pin of a setup, hold, recovery or removal check has no constrained path, and when no path runs from a HIT input to ANY_N at either corner. ``tests/test_block_flow.py`` shows each failure: PCLK held constant (64 unconstrained domino inputs), ANY_N without an output delay, and the domino ORs' input arcs disabled, which leaves ANY_N constrained only through PCLK.

The platform's rules hold one RC corner, so the ss timing uses the same typical parasitics as tt, not the worst-case wiring that the specification's ss corner names.

``opwor/block/chain.py`` then checks the tt path in ngspice. It runs the extracted netlists of the path's domino OR and pseudo-NMOS NOR, with the routed wire capacitance of the two nets from the SPEF as lumped loads and the SDC load on ANY_N. It precharges with PCLK low, raises PCLK, then drives the path's HIT input with a ramp of the same 100 ps and measures from its 50% point to ANY_N's. It fails when the two delays differ by more than 15% of ngspice's, or when an output moves on the other edge than the path states.

Figures
-------

The figures below come from ``python -m opwor.block`` (the steps above) on the committed Liberty of each corner and the SPEF of the routed block, with the wide gates at the sizes of the wide-gate study (the views committed with this page). The timing script found 91 endpoints, all constrained. The worst path from a hit to ANY_N runs through ``u_or1`` and ``u_nor`` at both corners, from HIT10 on input A2:

==================================  ===========  ===========
Point of the path                   tt (ns)      ss (ns)
==================================  ===========  ===========
HIT rises at the port               0.0000       0.0000
``u_or1`` input                     0.0006       0.0006
``u_or1/Y`` rises                   0.1189       0.1690
``u_nor/A1``                        0.1214       0.1715
``u_nor/Y`` falls                   0.2552       0.3937
ANY_N falls at the port             0.2607       0.3992
==================================  ===========  ===========

The chain in ngspice, at tt, from ``build/block/chain_tt/chain.txt``:

=========================================  ==========
Figure                                     Value
=========================================  ==========
Wire on ``any1`` (lumped)                  18.12 fF
Wire on ANY_N (lumped)                     12.52 fF
Load on ANY_N (SDC)                        20 fF
HIT10 to ``u_or1/Y``, STA                  0.1189 ns
HIT10 to ``u_or1/Y``, ngspice              0.1172 ns
HIT10 to ANY_N falling, STA                0.2607 ns
HIT10 to ANY_N falling, ngspice            0.2598 ns
STA over ngspice                           1.004
=========================================  ==========

Before the wide gates were resized, the worst hit path (from HIT30 through ``u_or3``) took 0.2947 ns at tt and 0.4547 ns at ss (commit 7abb38b).

STA and ngspice agree to 0.9 ps on the whole path, well within the 15% that the chain allows, and both see ANY_N fall. The chain leaves out the wires' resistance and grounds the coupling between nets, which the SPEF holds, and it drives the domino OR's input directly, without the HIT10 wire. Each stage takes about half of the path, so a factor of 2 on either stage moves the path by more than 15%.

Area
----

The die is 144.00 um by 54.60 um (7,862.4 um2), and its core of 6 rows of 10 sites is 134.40 um by 45.36 um (6,096.4 um2). The margins carry the block pins and, below the core, the six bus trunks. Of the 46 placed slices, 24 are taps, 18 are single-height logic slices and 4 are double-height counter bits. Of the 60 sites, 24 hold taps, 26 hold logic and 10 are empty. Taps take this share because the block is small. A row of the same tap pitch holds two logic slices for each tap, so a long row tends to a third of its sites.
