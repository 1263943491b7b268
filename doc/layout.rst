First-stage layout
==================

The first stage is drawn as one assembled cell, ``weipa_stage1``: its two bootstrapped samplers, the
switching opamp weipa_ota_a, the capacitor array and switches of weipa_mdac_a and the two weipa_cmp_q. The
cell is drawn by one Magic script (``layout/weipa_stage1.tcl``, ``make layout``) from the kit's own device
generators, with every device size read from the cell's LVS schematic (``spice/weipa_stage1.spice`` and the
netlists of its children). Only the script is kept; the GDS is built in ``build/layout``.

=================================  ==============================================================
result                             value (sign-off run of signoff/weipa_stage1.toml, extracted)
=================================  ==============================================================
DRC, KLayout deck and Magic rules  0 errors
LVS (netgen)                       match, 275 devices of the schematic
area (``weipa_stage1.area_um2``)   42 084 um2 (87.8 x 439.9 um)
wiring capacitance                 2399 fF in all (``weipa_stage1.wiring_fF``)
stage-1 phase margin, worst        51.0 deg at ff, -20 C (row: at least 50)
planted layout fault               ``layout_wells_on_vdd``, caught by LVS
=================================  ==============================================================

Floorplan
---------
The devices sit in rows, and every row has a routing channel below it and one above it. Source, drain and
guard-ring stubs rise on metal2 to metal3 tracks in the channel above, gate stubs fall to the channel below,
and MIM top plates rise through a metal4 strip while bottom plates fall through a metal3 tab. A net that
reaches more than one channel is joined by one vertical metal4 line. From the bottom, the rows hold the two
comparators (NMOS, NMOS, PMOS), the samplers with the reference switches and their decoders (NMOS, PMOS),
the two 1.2 pF boost capacitors, the 6 x 6 capacitor array, the opamp's first stage (two PMOS rows, then the
NMOS row with the summing-node reset switches), the transmission-gate units (NMOS row, PMOS row), the four
resistors and the opamp's capacitors (Cc, CM sense, CMFB, cascode hold).

Every device has its own guard ring from the generator. PMOS whose wells share a net abut, so their wells
merge (the transmission-gate PMOS of one side share one well on their output node).

Matching
--------
The 16 unit capacitors of Cf, Cs_a and Cs_b (both sides) fill the inner 4 x 4 of the array, each net's
units placed in point-symmetric pairs so that every net has its centroid at the array's centre; the 20
dummies (both plates on VSS) form the outer ring. The map lists the bottom row first.

::

    D   D   D   D   D   D
    D  FP  AP  FN  BN   D
    D  FN  BP  FP  AN   D
    D  AN  FP  BP  FN   D
    D  BN  FN  AP  FP   D
    D   D   D   D   D   D

The input pair is a cross-coupled quad: each device is split into two identical units of two fingers, placed
diagonally in the two first-stage PMOS rows (M1a M2a in the lower row, M2b M1b above them, aligned in x).
The transmission gates are the cell's own identical units, placed side by side per side and branch. The
comparators' signal and reference units are interleaved (P N N P P N N P, then the reference pair).

The summing nodes and the opamp's high-impedance nodes (G1P, G1N, VC) get a track of their own with an
empty track beside it, and no other vertical line within 3 um; the two summing-node verticals pass the array
on opposite sides. On the first floorplan, where the comparator rows lay between the array and the input
pair and the two summing nodes shared neighbouring tracks, XP carried 155 fF with 53 fF of it to XN; with the
rules above it carries 67 fF and 4.5 fF to XN.

Extracted results
-----------------
The extracted netlist (Magic, capacitance only) replaces the schematic of stage 1 in every bench of
signoff/weipa.toml that instantiates ``weipa_stage1`` (stage1, adc, wake); stage 2 keeps its schematic and
the route estimates from stage 1's outputs to it stay in weipa_core. The table compares the stb_stage1
bench on the extracted cell with the same bench on the schematic (``--schematic``), opamp as of the
commit "Opamps: larger CMFB sense capacitors".

======  ======  ====================  ====================  ===================
corner  temp    PM extracted (deg)    PM schematic (deg)    crossover ext./sch.
======  ======  ====================  ====================  ===================
tt      -20 C   53.2                  62.9                  86 / 109 MHz
tt      85 C    52.3                  61.0                  64 / 79 MHz
ss      -20 C   57.7                  68.9                  77 / 96 MHz
ss      85 C    55.9                  65.8                  59 / 74 MHz
ff      -20 C   51.0                  59.4                  92 / 118 MHz
ff      85 C    53.6                  61.9                  58 / 68 MHz
======  ======  ====================  ====================  ===================

The CMFB loop keeps 81-87 deg extracted. In the stage1 bench at tt (``signoff sim signoff/weipa.toml
stage1 --corner tt --samples 0``, then with ``--schematic``; opamp of the commit before, "Opamps: nulling
resistors for Cc on the output node"):

=======  ==================  ==================  ======================  ======================
temp     gain extracted      gain schematic      settled gain ext./sch.  branches ext./sch. (mV)
=======  ==================  ==================  ======================  ======================
27 C     2.0051              2.0030              2.0054 / 2.0009         0.53 / 0.48
-20 C    2.0052              2.0043              2.0069 / 2.0015         0.67 / 0.58
=======  ==================  ==================  ======================  ======================

The extracted stage has an output offset of about 23 mV differential (residues -0.097 and +0.144 V for
+/-60 mV in), which the schematic does not have. The two summing nodes' wiring is unequal (XP 67 fF, XN 86
fF), the likely cause; the offset is well inside the 125 mV redundancy.

The stb_stage1 bench's ``a0beta_db`` reads about 38 dB extracted against 60-87 dB on the schematic. With every
extracted capacitor removed the same deck reads 69.8 dB at tt, 85 C, so the drop is the bench and not the
opamp: at 1 kHz the DC network's resistors (R*C = 1e-4 s) are no longer small against the capacitive paths
from the output side to the summing nodes that the probe does not break. Those paths hold a few fF against
Cf's 250 fF, so at the crossover they move the phase by about a degree.

The margin falls 8-11 deg from the schematic, and the wiring capacitance is the whole of it: with every
extracted capacitor removed the deck read 61.9 deg at tt, 85 C against 62.1 deg on the schematic (opamp of
the commit before). On an earlier extraction (the opamp before the nulling resistors moved), removing
capacitor groups at tt, 85 C gave +1.7 deg for G1 and the Rz node, +1.9 deg for the fold, tail and CMFB
nodes and +2.3 deg for the branch plates, so no single net dominates. Each output node carries about 120 fF
of extracted capacitance, the n-wells of the transmission-gate PMOS (which sit on the output node) among it.

Run times: ``signoff extract`` (LVS and the netlist) 5 s; the whole ``signoff run
signoff/weipa_stage1.toml`` (DRC in KLayout and Magic, LVS, extraction, stb_stage1 at 3 corners and 2
temperatures, the planted fault) 68 s wall and 117 s CPU with two cores (``-j 2``).

Failures on the way
-------------------
Duplicate device placement
    Magic refuses to place a generated device exactly on an identical one. The refused devices were missing
    and the script read their sizes from a stale box, so the rows came out far too wide. Each device is now
    generated at a place of its own and moved into its row afterwards.

Names that Magic already uses
    The script's first helper procedures were called ``snap``, ``rect`` and ``flatten``, which replaced
    Magic's own commands of those names and broke the generators. The helpers were renamed.

Integer sizes
    Tcl divides integers as integers: a 9 um, two-finger device was drawn with 4 um fingers and a 5 x 5 um
    capacitor's bottom-plate tab missed its plate. Sizes are read as real numbers.

Resistor contacts
    A straight res_high_po comes with contacts and metal1 on its ends, a serpentine one does not; a second
    contact on the straight ones broke the contact rules. The stack on a resistor end now starts on metal1
    or on local interconnect by the resistor's form. A 720 um resistor in 19 segments of 38 um broke the
    poly-resistor rules and extracted 1.6 % short; segments of up to 80 um (9 for 720 um) pass both.

Phase wrap in the bench
    The continuous phase of the extracted loop starts a turn away at 1 kHz, so the first margins read about
    414 deg and hid the real figure; the bench now folds every margin into (-180, 180] deg.
