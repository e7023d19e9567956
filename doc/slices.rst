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

==========  ===========  ===============================================
Device      Size (um)    Role
==========  ===========  ===============================================
XP0, XP3    1.0 / 0.13   Precharge of X while PCLK is low, two fingers
XP1         0.3 / 0.40   Keeper, driven by Y
XN0-7       1.4 / 0.13   Evaluate tree, one per input
XN8         2.4 / 0.13   Foot, off while PCLK is low
XP2, XP4    2.25 / 0.13  Output inverter, pull-up, two fingers
XN9, XN10   0.6 / 0.13   Output inverter, pull-down, two fingers
==========  ===========  ===============================================

The precharged node is labelled X in the layout, with no pin shape, so a bench can probe it in the extracted netlist.

The gate is sized for a 20 fF load and a 100 ps input slew at the typical corner, to the lowest delay that it shows when a kit buffer (``sg13g2_buf_1``) drives its input. That figure counts the input capacitance that a wider evaluate tree adds. The sizing deck ``cells/opwor_domino_or8_1/sizing.sp`` holds the schematic with its widths as parameters and the drawn cell's wiring on X, F and Y, and sweeps the evaluate devices, the foot, the precharge and both halves of the output inverter. ``python -m opwor.sizing opwor_domino_or8_1`` runs it at tt and ss and writes the points to build/sizing. The worse of the two edges counts: A0 through the buffer to Y rising, and PCLK falling to Y falling. These points come from that run at tt, with ss beside them:

==================================================  =============  =============  =============
Evaluate, foot, precharge, pull-up, pull-down (um)  Worse edge tt  Worse edge ss  Precharge tt
==================================================  =============  =============  =============
1.4, 2.4, 2 x 1.0, 2 x 2.25, 2 x 0.6 (drawn)        188.7 ps       285.8 ps       141 ps
1.4, 2.4, 2 x 1.0, 2 x 3.0, 2 x 0.6                 187.1 ps       283.6 ps       151 ps
1.4, 4.0, 2 x 1.0, 2 x 3.0, 2 x 0.6                 179.3 ps       270.5 ps       151 ps
1.0, 2.4, 2 x 0.6, 2 x 1.3, 2 x 0.6                 201.6 ps       306.5 ps       165 ps
==================================================  =============  =============  =============

The deck ranks sizes and reads slower than the extracted cell. For the drawn sizes it gives 188.7 ps at tt where the wide-gate study measures 170.0 ps on the extracted netlist. The deck's lumped wiring to VSS is the likely cause, not checked by a run. The last row holds the sizes drawn before this sweep, with the foot at 2.4 um in place of 2.0 um and the keeper at 0.3 um. A wider evaluate tree still helps in the driven figure up to 1.4 um, and beyond that its input capacitance and the diffusion on X take back what its current gives. Only a wider foot and a wider pull-up would gain more. A foot of 4 um needs two fingers, and in this slice the second finger's F or PCLK must then cross the F strap or the X strap, and a pull-up finger above about 2.8 um leaves the PMOS band. Both are left out, and the drawn sizes lie within 1% of the best point that fits. The keeper was cut from 0.5 um to 0.3 um, which gains 3 ps and keeps X above 99.9% of VDD in the hold bench at ss.

The deck also sweeps the compound form, two four-input dynamic nodes with one foot into a NAND2, on the same grid, with each node's wiring taken as 2.4 fF and each series pull-down of the NAND2 twice the inverter's width. Its Y rises through one PMOS as the single node's does, but falls through two NMOS in series when PCLK falls. At the foot that fits, its best worse edge is 189.1 ps at tt against 187.1 ps for the single node, and with every PCLK-to-Y fall held under 170 ps its best rise is 222.0 ps against 188.7 ps. Only with the fall let out past 230 ps does its rise gain 1% to 3% on the single node's. The compound form therefore does not beat the single eight-input node in the driven figure, and it is not drawn.

The guide Wide gates against kit-cell trees compares the drawn gate with two ``sg13g2_nor4_1`` into an ``sg13g2_nand2_1`` after extraction.


The domino OR holds X with the clock stopped in evaluate. The hold bench ``benches/hold.sp`` precharges, then holds PCLK high for 50 us with every input at 0 V and 20 fF on Y. ``signoff sim signoff/opwor.toml hold`` reads the lowest level of X and the highest level of Y, as ``signoff run`` (check spec) does:

========  ==================  ==================
Corner    Lowest X (% VDD)    Highest Y (% VDD)
========  ==================  ==================
tt        99.996              0.062
ss        99.972              0.090
========  ==================  ==================

Without the keeper, which the fault ``keeper_deleted`` removes in a copy of the project, X ends at 56.0% of VDD at tt and 11.9% at ss (``signoff sim signoff/opwor.toml hold`` in a patched copy), and signoff's faults check finds that ``domino_hold`` fails.

opwor_pseudo_nor8_1
-------------------

Y is high only while every input A0 to A7 is low and EN_N is low, so Y = not (A0 or ... or A7 or EN_N). A PMOS pull-up, gated by EN_N, holds the ratioed node RATIO high, and any high input pulls it low against the pull-up, as in the static comparator of High Fan-In Circuit Design, Section IV-D. Two inverters buffer RATIO to full swing. While EN_N is high, the pull-up is off and an NMOS on EN_N holds RATIO low, so the gate draws only leakage and Y is low.

While EN_N is low and an input is high, the pull-up and that input's pull-down conduct together, and the cell draws a static current of about 200 uA at tt. Deassert EN_N whenever the gate is not in use.

=======  ===========  ==========================================
Device   Size (um)    Role
=======  ===========  ==========================================
XP0      1.0 / 0.13   Pull-up of RATIO, on while EN_N is low
XN0-7    1.4 / 0.13   Pull-downs of RATIO, one per input
XN8      1.4 / 0.13   Holds RATIO low while EN_N is high
XP1      2.0 / 0.13   First inverter, pull-up
XN9      1.6 / 0.13   First inverter, pull-down, the NMOS that RATIO drives
XP2      2.6 / 0.13   Output inverter, pull-up
XN10     1.6 / 0.13   Output inverter, pull-down
=======  ===========  ==========================================

The pull-downs share one Activ strip with the EN_N device, and EN_N reaches both its gates from its bus through one Via1. RATIO is labelled in the layout, with no pin shape, so that a bench can probe it in the extracted netlist.

The gate is sized for a 20 fF load and a 100 ps input slew at the typical corner, to the lowest delay that it shows when a kit buffer (``sg13g2_buf_1``) drives its input, taking the worse of Y falling and Y rising. RATIO rises only through the pull-up, and the pull-downs pull it low against the pull-up, so the two are sized as a pair. The ratio margin at ff (fast NMOS and fast PMOS, 125 C, 1.20 V) is the tightest of every corner and sets how wide the pull-up may be for a given pull-down. The pull-downs stop at 1.4 um, where the input pin pads begin.

The sizing deck ``cells/opwor_pseudo_nor8_1/sizing.sp`` holds the schematic with its widths as parameters and the drawn cell's wiring on RATIO, RB and Y, and loads the kit's models itself, so one run covers tt and ss for every point and sf, fs and ff wherever the pull-down, the pull-up or XN9 changes. For each point it prints the driven delays and the ratio margin, the disabled current and the ratioed current at each corner. ``python -m opwor.sizing opwor_pseudo_nor8_1`` runs it once and writes the points to build/sizing. These points come from that deck:

===================================================  ====================  ====================  =========  =========
Pull-down, pull-up, XN9, XP1, XN10, XP2 (um)         tt fall / rise (ps)   ss fall / rise (ps)   ff margin  EN_N low
===================================================  ====================  ====================  =========  =========
0.8, 0.45, 1.0, 2.0, 1.6, 2.6 (sizes before)         200.6 / 258.6         307.4 / 397.2         89.5 mV    93.9 uA
1.4, 1.0, 1.6, 2.0, 1.6, 2.6 (drawn)                 200.0 / 204.5         305.2 / 307.5         52.2 mV    206.8 uA
1.4, 0.95, 2.0, 2.0, 1.6, 2.6                        201.7 / 205.5         307.7 / 308.8         59.1 mV    196.9 uA
1.4, 1.0, 1.6, 2.0, 1.6, 3.0                         202.0 / 201.8         308.4 / 303.2         52.2 mV    206.8 uA
1.4, 1.05, 2.0, 2.5, 2.0, 3.0                        197.0 / 200.1         300.8 / 300.3         39.5 mV    --
===================================================  ====================  ====================  =========  =========

A wider pull-up cuts Y's rise, and a wider pull-down lets the pull-up grow within the ff margin. The drawn sizes give the lowest worse edge of every point that fits the slice and keeps 50 mV at ff, with 2.2 mV of ff margin to spare. The second row gives up 1.0 ps for 6.9 mV more ff margin. The third row is 2.5 ps faster than the drawn sizes, but needs XP2 wider than the PMOS band of the output inverter's column, and the fourth misses the 50 mV margin at ff. Wider pull-downs, which need the input pads moved, reach 189.7 ps (1.6 um with a 1.15 um pull-up) and 186.2 ps (1.8 um with 1.3 um) in the deck, with 53.5 mV to 57 mV at ff. The deck keeps XN8 at 0.8 um, while the drawn XN8 shares the pull-downs' strip and so is 1.4 um wide. Extracted, the drawn cell keeps 52.2 mV at ff (below), as the deck gave.

The guide Wide gates against kit-cell trees compares the drawn gate with two ``sg13g2_or4_1`` into an ``sg13g2_nor4_1`` after extraction.

The price is the ratioed current. With EN_N low and one input high, the gate draws 206.8 uA at tt, over the 100 uA stretch row ``static_on``, because every point whose pull-up is wide enough to beat the sizes before draws more than 100 uA. The stretch row is reported and gates nothing, and the current flows only while the gate is enabled and an input is high.

Two benches prove the ratioed node. Both are commands of ``python -m opwor.proof`` that ``signoff run`` calls at each corner on the extracted netlist:

* ``ratio`` runs ``benches/ratio.sp``, which holds EN_N low and drives each input high in turn with the others low, and reads the level of RATIO from an operating point. It then finds the NMOS that RATIO drives in the extracted netlist (XN9, 1.6 / 0.13) and sweeps the gate of a copy of it, with the corner's supply from drain to source, to the gate voltage at which it carries 100 nA times its W/L. ``margin_mv`` is that threshold less the highest low level.
* ``static`` runs ``benches/static.sp``, which reads the supply current in all 256 input states with EN_N high and with each input high in turn with EN_N low. ``idd_off_na`` and ``idd_on_ua`` are the largest of each set.

These figures come from ``signoff sim signoff/opwor.toml ratio static`` on the extracted netlist, the same benches that ``signoff run`` (check spec) judges:

========  ==================  ===============  ===========  ==================  =================
Corner    Highest RATIO (mV)  Threshold (mV)   Margin (mV)  EN_N high (nA)      EN_N low (uA)
========  ==================  ===============  ===========  ==================  =================
tt        113.5               372.4            258.9        0.25                206.8
ss        100.9               356.8            255.9        1.72                118.6
========  ==================  ===============  ===========  ==================  =================

Every input gives the same low level, because the eight pull-downs are drawn alike. The bench ``ratio_skew`` (``python -m opwor.proof corners``) runs the same ratio proof at the kit's skewed and fast MOS sections, 125 C and 1.20 V, which the specification's corners leave out, and signoff judges its margins against the project's rows ``ratio_low_sf``, ``ratio_low_fs`` and ``ratio_low_ff`` with the same 50 mV minimum. These margins come from ``python -m opwor.proof corners`` on the extracted netlist:

========  ========================  ===========
Process   Meaning                   Margin (mV)
========  ========================  ===========
sf        slow NMOS, fast PMOS      152.8
fs        fast NMOS, slow PMOS      137.8
ff        fast NMOS, fast PMOS      52.2
========  ========================  ===========

With the pull-up widened to 2.8 um, which the fault ``pullup_widened`` does in a copy of the project, RATIO sits at 527 mV at tt and 517 mV at ss (``signoff sim signoff/opwor.toml ratio`` in a patched copy), above the threshold, and signoff's faults check finds that ``ratio_low`` fails.

opwor_hit_latch_1
-----------------

Q is set while HIT is high and cleared while HCLR_N is low, and the clear wins while both are asserted. An OAI21 gives QB = not ((HIT or QI) and HCLR_N), a small inverter feeds QB back as QI, and an output inverter drives Q from QB. Once HIT has set the latch, QI holds it set after HIT falls, until you pull HCLR_N low.

=======  ===========  ==========================================
Device   Size (um)    Role
=======  ===========  ==========================================
XP0      0.84 / 0.13  Pull-up of QB from HIT, in series with XP1
XP1      0.84 / 0.13  Pull-up of QB from QI, in series with XP0
XP2      0.64 / 0.13  Pulls QB high while HCLR_N is low
XN0      0.74 / 0.13  Pulls QB low while HIT is high
XN1      0.42 / 0.13  Holds QB low while QI is high
XN2      0.74 / 0.13  Foot of XN0 and XN1, off while HCLR_N is low
XP3      0.64 / 0.13  Feedback inverter, pull-up
XN3      0.42 / 0.13  Feedback inverter, pull-down
XP4      1.12 / 0.13  Output inverter, pull-up
XN4      0.74 / 0.13  Output inverter, pull-down
=======  ===========  ==========================================

Each gate net has its own poly column, which joins an NMOS and a PMOS strip, and the five columns sit at a 1.02 um pitch from x = 8.145 um to 12.225 um. The HIT pin is a Metal1 pad over the HIT column, from 8.815 um to 9.515 um in x and from 4.05 um to 4.35 um in y, so it covers the router track at 9.12 um. The Q pin is a Metal1 bar from 12.33 um to 12.63 um in x and from 0.87 um to 6.81 um in y, over the router track at 12.48 um. HCLR_N reaches both clear gates from its bus through one Via1 at x = 2.40 um, y = 2.00 um, and a Metal1 wire under the bus field. The slice draws no other Metal2 and no internal label.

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

The cell was first planned and drawn on the single-height site ``opwor_slice`` (13.44 by 7.56 um). The clock inverters and the whole latch, 28 devices, fit in one row of gate columns from x = 0.12 um to 8.58 um. The other 20 devices (the mux, the XOR, the RD and T inverters, the QN and Q inverters and the NOR) and the four pins did not fit in the 4.5 um that was left. On gate columns that two devices share, the NMOS and PMOS halves of the mux and of the XOR swap sides, so several nets (SI, Q, QN, TN and TO) would have needed Metal2 to cross. Magic's ``lef write -hide`` turns all internal Metal2 into one bounding box of OBS, so those tracks would also have had to stand side by side and leave the pin tracks free. The cell is therefore drawn on the double-height site ``opwor_slice2`` (13.44 by 15.12 um).

The frame has VSS at y = 0, VDD at y = 7.56 um and VSS again at y = 15.12 um. The lower half is an ordinary row, with NMOS at the bottom (Activ from y = 0.48 um) and PMOS under the VDD rail (Activ up to y = 7.08 um). The upper half is its mirror, with PMOS above the VDD rail (Activ from y = 8.04 um) and NMOS under the top rail (Activ up to y = 14.64 um). The VDD rail and its NWell tie run the full width, so a net that passes from one half to the other cannot cross on Metal1 or on poly. The rows hold these devices, left to right:

=====  ================  ============================================
Half   x (um)            Devices
=====  ================  ============================================
Lower  0.12 to 1.44      Clock inverters (CK to CKN, CKN to CKP)
Lower  1.65 to 8.58      Latch with the NAND of D and RST_N
Lower  8.94 to 9.75      QN inverter
Lower  9.96 to 11.845    Mux (SI while RD is high, X while RD is low)
Lower  12.055 to 12.865  RD inverter
Upper  6.815 to 8.22     NOR TO of TN and QN
Upper  8.43 to 9.24      Output inverter (QN to Q)
Upper  9.45 to 10.855    XOR (QN while T is high, Q while T is low)
Upper  11.45 to 12.26    T inverter
=====  ================  ============================================

The clock and the latch are drawn as planned for the single-height site. CK enters from its bus at x = 1.44 um through a Via1 at y = 3.54 um onto the CK column of the clock inverter. RD enters from its bus at x = 1.92 um through a Via1 at y = 3.30 um onto a Metal1 track at y = 3.20 um, which runs through the latch to the mux. RST_N enters from its bus at x = 2.88 um through a Via1 at y = 3.84 um onto a Metal1 track at y = 3.88 um, which reaches the three RST_N columns of the latch. The bus field (x from 0.86 um to 7.30 um) holds no other Metal2, and neither does the rest of the cell outside the two crossings below.

S leaves the latch on a Metal1 track at y = 4.22 um to the gate of the QN inverter, and D comes back from the mux on a track at y = 3.54 um to the D column of the latch. The two gates of the mux carry RD in one transistor and RDN in the other, swapped between NMOS and PMOS. RD therefore crosses between them on a poly Z, which also runs on to the gate of the RD inverter, and RDN crosses on Metal1 beside the Metal1 wall that joins the two halves of D. The XOR is drawn in the same way, with T on the poly Z and TN on Metal1 beside the X column.

Only two nets cross the VDD rail, both on Metal2 in the free half:

======  ========  ====================  =================================================
Net     x (um)    y (um)                Lands on
======  ========  ====================  =================================================
QN      9.60      1.105 to 14.105       Both drains of the QN inverter, both QN sources
                                        of the XOR, and the QN track of the upper row
X       10.11     1.015 to 14.105       Both X sources of the mux and both X drains of
                                        the XOR
======  ========  ====================  =================================================

The LEF of ``make lef CELL=opwor_count_bit_1`` has one Metal2 OBS box over them, from x = 9.50 um to 10.21 um, which blocks the router tracks at x = 9.60 um and 10.08 um. Every other track from x = 7.68 um to 13.20 um stays free. The pins are Metal1 pads over router tracks outside that box, with room for the router's Via1:

======  ==================  ==================  =================
Pin     x (um)              y (um)              Router track (um)
======  ==================  ==================  =================
T       11.860 to 12.560    12.470 to 12.770    12.00
SI      11.245 to 11.945    1.450 to 1.750      11.52
Q       10.625 to 11.325    11.470 to 11.770    11.04
TO      7.820 to 8.520      13.470 to 13.770    8.16
======  ==================  ==================  =================

The LEF names ``SITE opwor_slice2`` and ``SIZE 13.440 BY 15.120``. The schematic needed no change, because every device keeps its width and the NOR's series pull-up keeps its order.

``signoff run signoff/opwor.toml --only drc,lvs,pex,lef,original,abutment -v`` judges the cell as follows. No figure of it depends on a corner.

==========  ===============================================================
Check       Result for opwor_count_bit_1
==========  ===============================================================
drc         No violation
lvs         48 devices and 12 ports match, 203.21 um2 of area
pex         52.92 fF of wiring
lef         13.44 by 15.12 um, 12 pins, no metal outside a PIN or OBS
original    Differs from all 168 kit cells
abutment    No violation on 15 side-by-side junctions in 8 rows 15.12 um tall
==========  ===============================================================

Timing checks of the sequential slices
--------------------------------------

The characteriser finds every constraint of ``opwor_hit_latch_1`` and ``opwor_count_bit_1`` by a bisection, and judges each trial in the same way:

* A setup, hold or recovery passes when the stored output (Q) reaches its new value, ends within 10% of VDD of that rail, and its delay from the clock's 50% point grows by no more than 10% over the delay with the data long settled. The latch's check of a HIT that rises after HCLR_N has risen passes on the same terms, with the delay taken from HIT.
* A removal passes when Q stays within 10% of VDD of its old rail from the clock edge to the end of the run. So does a setup or hold of a data edge that keeps Q where the old data would have changed it (T falling while Q counts, for example), and the latch's check of a HIT that falls before HCLR_N rises, from the rise of HCLR_N on.
* A minimum pulse width passes when Q ends within 10% of VDD of the rail that the pulse sets it to.

Each Liberty value is the passing end of the last bracket, so it lies at or above the true limit by at most one step of the bisection.

The latch's check of HIT against the end of the clear is written to Liberty as ``non_seq_setup_rising`` (HIT falling) and ``non_seq_hold_rising`` (HIT rising), with HCLR_N as the related pin. These are Liberty's checks between two pins of which neither is a clock, which is what HIT and HCLR_N are, whereas ``setup_rising`` and ``recovery_rising`` name a clock as the related pin. OpenSTA reads both without a warning, and ``report_lib_cell`` lists them as a non-sequential setup and hold from HCLR_N to HIT. In the routed column block, however, ``report_checks -to u_lat0/HIT`` finds no path for them under the block's constraints, so the block's timing does not judge this check yet, and ``signoff/pending`` keeps it with the block's event cycle. In Verilog the first becomes ``$setup(negedge HIT, posedge HCLR_N, ...)`` and the second ``$hold(posedge HCLR_N, posedge HIT, ...)``.
