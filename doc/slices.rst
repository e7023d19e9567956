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

opwor_pseudo_nor8_1
-------------------

Y is high only while every input A0 to A7 is low and EN_N is low, so Y = not (A0 or ... or A7 or EN_N). A PMOS pull-up, gated by EN_N, holds the ratioed node RATIO high, and any high input pulls it low against the pull-up, as in the static comparator of High Fan-In Circuit Design, Section IV-D. Two inverters buffer RATIO to full swing. While EN_N is high, the pull-up is off and an NMOS on EN_N holds RATIO low, so the gate draws only leakage and Y is low.

While EN_N is low and an input is high, the pull-up and that input's pull-down conduct together, and the cell draws a static current of tens of microamps. Deassert EN_N whenever the gate is not in use.

=======  ===========  ==========================================
Device   Size (um)    Role
=======  ===========  ==========================================
XP0      0.45 / 0.13  Pull-up of RATIO, on while EN_N is low
XN0-7    0.8 / 0.13   Pull-downs of RATIO, one per input
XN8      0.8 / 0.13   Holds RATIO low while EN_N is high
XP1      2.0 / 0.13   First inverter, pull-up
XN9      1.0 / 0.13   First inverter, pull-down, the NMOS that RATIO drives
XP2      2.6 / 0.13   Output inverter, pull-up
XN10     1.6 / 0.13   Output inverter, pull-down
=======  ===========  ==========================================

The pull-downs share one Activ strip with the EN_N device, and EN_N reaches both its gates from its bus through one Via1. RATIO is labelled in the layout, with no pin shape, so that a bench can probe it in the extracted netlist.

The gate was sized for a 20 fF load and a 100 ps input slew at the typical corner. RATIO rises only through the pull-up, so the pull-up is as wide as the 100 uA row on the static current leaves room for at tt (93.9 uA in the table below). The pull-downs set how fast RATIO falls against it, and at 0.8 um they hold RATIO below 100 mV at tt and ss, far below the threshold of XN9. A falling output follows RATIO's fall through both inverters, so XP1 and XN10 are the wide devices of the buffer.

Two benches prove the ratioed node. Both are commands of ``python -m opwor.proof`` that ``signoff run`` calls at each corner on the extracted netlist:

* ``ratio`` runs ``benches/ratio.sp``, which holds EN_N low and drives each input high in turn with the others low, and reads the level of RATIO from an operating point. It then finds the NMOS that RATIO drives in the extracted netlist (XN9, 1.0 / 0.13) and sweeps the gate of a copy of it, with the corner's supply from drain to source, to the gate voltage at which it carries 100 nA times its W/L. ``margin_mv`` is that threshold less the highest low level.
* ``static`` runs ``benches/static.sp``, which reads the supply current in all 256 input states with EN_N high and with each input high in turn with EN_N low. ``idd_off_na`` and ``idd_on_ua`` are the largest of each set.

These figures come from ``signoff run signoff/opwor.toml`` (check spec) on the extracted netlist:

========  ==================  ===============  ===========  ==================  =================
Corner    Highest RATIO (mV)  Threshold (mV)   Margin (mV)  EN_N high (nA)      EN_N low (uA)
========  ==================  ===============  ===========  ==================  =================
tt        92.3                379.2            286.9        0.21                93.9
ss        81.8                365.5            283.7        1.35                53.3
========  ==================  ===============  ===========  ==================  =================

Every input gives the same low level, because the eight pull-downs are drawn alike. The bench ``ratio_skew`` (``python -m opwor.proof corners``) runs the same ratio proof at the kit's skewed and fast MOS sections, 125 C and 1.20 V, which the specification's corners leave out, and signoff judges its margins against the project's rows ``ratio_low_sf``, ``ratio_low_fs`` and ``ratio_low_ff`` with the same 50 mV minimum:

========  ========================  ===========
Process   Meaning                   Margin (mV)
========  ========================  ===========
sf        slow NMOS, fast PMOS      192.4
fs        fast NMOS, slow PMOS      165.2
ff        fast NMOS, fast PMOS      89.5
========  ========================  ===========

With the pull-up widened to 1.5 um, which the fault ``pullup_widened`` does in a copy of the project, RATIO sits at 532 mV at tt and 537 mV at ss, above the threshold, and signoff's faults check finds that ``ratio_low`` fails.

opwor_count_bit_1
-----------------

The counter bit is a master-slave flip-flop with its own next-state logic. On the rising edge of CK, Q takes SI while RD is high and Q xor T while RD is low. RST_N low clears Q at once, whatever the clock does. TO is T and Q, which you pass to the T input of the next bit to build a ripple-free synchronous counter.

=======  ==========  =====================================================
Port     Direction   Meaning
=======  ==========  =====================================================
T        input       Toggle enable, Q inverts on the clock edge when high
SI       input       Shift input, taken while RD is high
Q        output      State of the bit
TO       output      T and Q, the toggle enable of the next bit
=======  ==========  =====================================================

CK, RD and RST_N come from their column buses. The cell passes PCLK, HCLR_N and EN_N through.

Transistors
~~~~~~~~~~~

Every device has L = 0.13 um.

===========  =============  =========================================================
Device       Size (um)      Role
===========  =============  =========================================================
XP0, XN0     0.74, 0.50     Clock inverter, CK to CKN
XP1, XN1     0.74, 0.50     Clock inverter, CKN to CKP
XP2, XN2     0.64, 0.42     Inverter, T to TN
XP3, XN3     0.64, 0.42     Inverter, RD to RDN
XN4, XP4     0.42, 0.64     XOR gate passing QN to X while T is high
XN5, XP5     0.42, 0.64     XOR gate passing Q to X while T is low
XN6, XP6     0.42, 0.64     Mux gate passing SI to D while RD is high
XN7, XP7     0.42, 0.64     Mux gate passing X to D while RD is low
XP8, XP9     0.42 each      NAND DB of D and RST_N, pull-ups
XN8, XN9     0.42 each      NAND DB, series pull-downs
XN10, XP10   0.42 each      Master transmission gate, DB to M while CK is low
XP11, XN11   0.84, 0.55     Master inverter, M to MB
XP12-XP14    0.42 each      Master hold, M = not (MB and RST_N) while CK is high
XN12-XN14    0.42 each      Master hold, series pull-down (CKP, MB, RST_N)
XN15, XP15   0.55, 0.84     Slave transmission gate, MB to S while CK is high
XP16, XP17   0.42 each      NAND SB of S and RST_N, pull-ups
XN16, XN17   0.42 each      NAND SB, series pull-downs
XP18, XP19   0.42 each      Slave hold, series pull-up (SB, CKP)
XN18, XN19   0.42 each      Slave hold, series pull-down (CKN, SB)
XP20, XN20   0.84, 0.55     Inverter, S to QN
XP21, XN21   1.12, 0.74     Output inverter, QN to Q
XP22, XP23   1.12 each      NOR TO of TN and QN, series pull-up
XN22, XN23   0.50 each      NOR TO, parallel pull-downs
===========  =============  =========================================================

Floorplan
~~~~~~~~~

This is the plan drawn up before the layout. It aims at the single-height site. A row of 24 complementary gate columns would need about 15 um, so the cell stacks two device strips in each band.

The main strips hold the 36 devices that reach a rail. The NMOS strip stands on the bottom of the NMOS band (Activ from y = 0.48 um) and the PMOS strip hangs from the top of the PMOS band (Activ up to y = 7.08 um), so every source on VSS or VDD drops straight onto its rail. Their gates are vertical poly columns that run from one strip to the other.

The inner strips hold the 12 transmission-gate devices, which reach no rail. The inner NMOS strip ends at y = 3.47 um, 0.31 um below the NWell, and the inner PMOS strip starts at y = 4.09 um. Each inner device sits on a column of the main strips that carries the same gate net, so it needs no poly of its own:

* the slave gate on the master hold's clock column (CKP in the NMOS band, CKN in the PMOS band, cut apart between the inner strips),
* the master gate on the slave hold's clock column (CKN below, CKP above),
* the mux on the column of the RD inverter, with a short column of its own for RDN,
* the XOR on the columns of the T inverter and of the NOR's TN input.

The Metal1 channels run between the main and the inner strips of each band and, where no inner strip stands, across the whole middle of the cell. The columns, left to right, are:

=====  ================  ==========================================  ===========================
Group  x (um)            Main strips                                 Inner strips
=====  ================  ==========================================  ===========================
A      0.12 to 1.44      Clock inverters (CK, CKN)
B      1.65 to 3.48      NAND DB and master inverter
C      3.69 to 7.05      Master hold and NAND SB                     Slave gate
D      7.26 to 9.09      Slave hold and QN inverter                  Master gate
E      9.33 to 10.68     RD inverter and output inverter             Mux
F      10.89 to 12.78    T inverter and NOR                          XOR
=====  ================  ==========================================  ===========================

The clock enters from its bus at x = 1.44 um onto the CK column of group A. CKN leaves the clock inverter on the poly of the CKN column, which reaches both channels, and CKP on a Metal1 strap at the left edge. Both run to the right in the lower and the upper channel to the clock columns of groups C and D. RST_N drops from its bus at x = 2.88 um onto a Metal1 track in the middle of the cell and reaches the RST_N columns of groups B and C. RD drops from its bus at x = 1.92 um onto another middle track and runs to the RD column of group E. D runs back from the mux to the D column of group B, and DB from group B to the master gate in group D.

Every column of the bus field (x from 0.86 um to 7.30 um) is wired in Metal1 and GatPoly only. In the free half, the cell plans to use Metal2 only where a net must cross an inner strip: SI, whose two halves of the mux face opposite channels, on the track at x = 10.08 um, and TO, from the NOR's pull-down to its pull-up, on the track at x = 12.96 um. The other tracks from x = 7.68 um to 13.20 um are left to the router. The pins are Metal1 pads over router tracks near their nets: SI at x = 9.12 um, Q at x = 10.56 um, T at x = 11.52 um and TO at x = 12.48 um.

The columns are estimated to end at x = 12.78 um, so the cell uses about 12.7 um of the 13.2 um inside the side keep-outs. For comparison, the kit builds the same function from sg13g2_sdfrbpq_1, an XOR and an AND in about 23 um of one 3.78 um row, and the slice holds 26.9 um of such rows.
