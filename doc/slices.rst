Slices
======

A slice is a cell exactly one array pitch wide, so that slices tile into a column and columns tile into an array. Its frame comes from ``template/slice.toml``, which the layout generator and the LEF writer read, so you change a rail, a well or a bus there and nowhere else. Each slice is built from ``cells/NAME/layout.py`` by ``make gds CELL=NAME`` and written to build/gds/NAME.gds.

Frame
-----

Every slice carries the same frame, drawn by ``opwor/layout/skeleton.py``:

* the prBoundary, 13.44 um wide and one or two rows tall,
* a Metal1 rail on each row boundary, VSS at the bottom and VDD one row up, with a tie under it (Activ in pSD under VSS, Activ in NWell under VDD) and contacts on the template's 0.48 um grid,
* NWell and a pSD band over the upper half of each row, running past both sides so that neighbours merge,
* every drawn column bus as a full-height Metal2 pin with its label.

Rows alternate R0 and MX in a block, so two rows share each rail. A bus keeps its x under an MX flip and therefore runs on through every row.

Devices and wires stay 0.12 um inside every side. Only the frame itself comes closer, so two slices meet safely in any order and flip.

The buses of version 1 of the template are:

=========  ==============  ===================================================
Net        Layer           Meaning
=========  ==============  ===================================================
PCLK       Metal2          Domino clock, low precharges and high evaluates
CK         Metal2          Counter and shift clock
RD         Metal2          Read-out mode, high shifts the counter chain
HCLR_N     Metal2          Clear of the hit latches, active low
RST_N      Metal2          Asynchronous reset of the counter bits, active low
EN_N       Metal2          Enable of the ratioed gates, active low
=========  ==============  ===================================================

The template also reserves the tracks of ADDR0 to ADDR7, DBUS and WOR, which later slices draw. Metal2 from 7.58 um to 13.32 um (the side keep-out) is free for the slices' pins and for the router, and every signal pin of a slice lies in that half.

Ports
-----

Every view lists a slice's ports in one order: its own ports, then the buses in template order, then VDD and VSS. A bus that a slice only passes through is still a port of the slice.

opwor_tap_1
-----------

The tap slice holds a substrate tie over the NMOS band and an NWell tie over the PMOS band, each joined to its rail, and two supply spines on Metal3 that run its full height (VDD from 7.68 um to 8.64 um, VSS from 9.12 um to 10.08 um). Each spine drops a via stack onto its rail. A column of tap slices therefore joins every rail of the rows it crosses. The tap has no logic. Its bench ``tap`` reports the capacitance that it adds to each bus.

opwor_domino_or8_1
------------------

Y is the OR of A0 to A7 while PCLK is high, and Y is low while PCLK is low. The inputs must rise only, never fall, while PCLK is high.

=======  ===========  ==========================================
Device   Size (um)    Role
=======  ===========  ==========================================
XP0      1.2 / 0.13   Precharge of X while PCLK is low
XP1      0.5 / 0.40   Keeper, driven by Y
XN0-7    1.0 / 0.13   Evaluate tree, one per input
XN8      2.0 / 0.13   Foot, off while PCLK is low
XP2      2.6 / 0.13   Output inverter, pull-up
XN9      1.2 / 0.13   Output inverter, pull-down
=======  ===========  ==========================================

The precharged node is labelled X in the layout, with no pin shape, so a bench can probe it in the extracted netlist.

The gate was sized for a 20 fF load and a 100 ps input slew at the typical corner. The sizing deck ``cells/opwor_domino_or8_1/sizing.sp`` gives these figures on the extracted netlist at tt (1.2 V, 25 C), run as ``ngspice -b`` from build/sizing with the kit's ngspice start-up file:

====================================  ========
Figure                                Value
====================================  ========
A0 rising to Y rising, 50% to 50%     141 ps
Y rise time, 20% to 80%               54 ps
PCLK falling to Y falling             152 ps
====================================  ========

These are sizing figures only. The Liberty tables in lib/ replace them, and doc/characterisation.rst gives their main figures.

The domino OR holds X with the clock stopped in evaluate. The hold bench ``benches/hold.sp`` precharges, then holds PCLK high for 50 us with every input at 0 V and 20 fF on Y. ``signoff run signoff/opwor.toml`` (check spec) reads the lowest level of X and the highest level of Y:

========  ==================  ==================
Corner    Lowest X (% VDD)    Highest Y (% VDD)
========  ==================  ==================
tt        99.998              0.047
ss        99.983              0.067
========  ==================  ==================

Without the keeper, which the fault ``keeper_deleted`` removes in a copy of the project, X ends at 56.0% of VDD at tt and 10.0% at ss, and signoff's faults check finds that ``domino_hold`` fails.
