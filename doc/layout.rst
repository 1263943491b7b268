First-stage layout
==================

The first stage is drawn as one assembled cell, ``weipa_stage1``: its two bootstrapped samplers, the
switching opamp weipa_ota_a, the capacitor array and switches of weipa_mdac_a and the two weipa_cmp_q. The
cell is drawn by one Magic script (``layout/weipa_stage1.tcl``, ``make layout``) from the kit's own device
generators, with every device size read from the cell's LVS schematic (``spice/weipa_stage1.spice`` and the
netlists of its children). Only the script is kept; the GDS is built in ``build/layout``.

=================================  ==============================================================
result                             value (``signoff/weipa_stage1.toml`` in ``.ci/run`` of 3f45407)
=================================  ==============================================================
DRC, KLayout deck and Magic rules  0 errors
LVS (netgen)                       match, 291 devices of the schematic
area (``weipa_stage1.area_um2``)   58 734 um2
wiring capacitance                 2798 fF in all (``weipa_stage1.wiring_fF``)
stage-1 phase margin, worst        56.9 deg at ff, 85 C (row: at least 50)
output CM error, worst             5.8 mV at ff, 85 C (review R6: within 10 mV)
planted layout fault               ``layout_wells_on_vdd``, caught by LVS
stage-1 output offset              +0.7 mV at tt, 27 C (stage1 bench before the sampler change, see below; -47.5 mV before
                                   the summing-node rework)
=================================  ==============================================================

Floorplan
---------
The devices sit in rows, and every row has a routing channel below it and one above it. Source, drain and
guard-ring stubs rise on metal2 to metal3 tracks in the channel above, gate stubs fall to the channel below,
and MIM top plates rise through a metal4 strip while bottom plates fall through a metal3 tab. A net that
reaches more than one channel is joined by one vertical metal4 line. From the bottom, the rows hold the two
comparators (NMOS, NMOS, PMOS), the samplers with the reference switches and their decoders (NMOS, PMOS;
each sampler's break-before-make gate at the right end of these two rows),
the two 1.2 pF boost capacitors and the 6 x 6 capacitor array. The opamp follows in eight rows, laid out
so that the first stage's outputs G1P and G1N, the nodes whose wiring costs the most phase margin, stay
within four rows:

=====  ==============================================================================================
row    devices
=====  ==============================================================================================
1      PMOS: cascode-bias source, input quad (M1a, M2a), tail source
2      PMOS: fold sources with their switches (drains on G1P and G1N), input quad (M2b, M1b)
3      NMOS: summing-node reset switches, CM sinks, cascodes, output NMOS with their drain switches,
       cascode-bias diode
4      CM sense capacitors (top plates on G1), cascode hold capacitor
5      the two 720 um CM sense resistors and the two nulling resistors, all with their G1 end down
6      Cc and the CMFB capacitors
7      transmission-gate NMOS units, CMFB refresh switches (NMOS)
8      output PMOS with their drain switches, transmission-gate PMOS units, CMFB refresh switches (PMOS)
=====  ==============================================================================================

The input quad sits in the middle of rows 1 and 2 with each side's fold devices on its own side. The sense
resistors snake in ten segments of 72 um, an even count, so that both ends face row 4; on the first
floorplan they sat in nine segments above the gate units with the capacitors above them, and G1, VC, CMS
and each output ran a metal4 line of 130 to 175 um across the resistors.

Every device has its own guard ring from the generator, except the transmission-gate NMOS units. They sit
0.34 um apart with the substrate as their body, tied by the rings of the devices beside them, so that
each side's 13 units take 13.6 um of row instead of 30 um. Each side's 13 PMOS units are drawn as the 13
identical fingers of one device in one n-well on the output node, the branch plates on its drain strips
(two fingers to a strip, the CMFB unit alone on the last). As 13 devices with their own wells they put
about 40 fF of n-well on each output. PMOS whose wells share a net abut, so their wells merge.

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
The transmission gates are identical units: the NMOS units side by side per side and branch, the PMOS
units as the equal fingers of one device per side. The comparators' signal and reference units are
interleaved (P N N P P N N P, then the reference pair).

The summing nodes, the opamp's high-impedance and held nodes (G1P, G1N, VC, CMS, VCN), its bias line VBP
and its outputs get a track of their own with an empty track beside it, and no other vertical line within
3 um; the two summing-node verticals pass the array on opposite sides. On the first floorplan, where the
comparator rows lay between the array and the input pair and the two summing nodes shared neighbouring
tracks, XP carried 155 fF with 53 fF of it to XN; with the rules above it carried 67 fF and 4.5 fF to XN.

The summing nodes are routed as a mirrored pair. In each of the seven channels that carry them, XP and XN
lie between three VSS shield tracks, one empty track from each, on the side of the channel away from the
row whose stubs feed it, so that no other net's stub crosses them. Each runs over its own span and over the
mirror image of the other's about the middle of the two verticals, so both see the same shields and the
same crossings. A metal4 VSS line runs 1.5 um outside each vertical. The plates' verticals are mirrored
too, with CFP, CAP and CBP to the left of XP's and CFN, CAN and CBN to the right of XN's, and AMP and AMPB
pass beyond the supplies on the right. In a channel with the summing nodes, the clocks take the far side
behind one more VSS shield, and a clock track that passes under one summing-node vertical runs on under the
other. Coupling to the clocks, in fF, from ``signoff extract signoff/weipa_stage1.toml weipa_stage1`` before
and after this rework (the plates' remaining couplings are to the sampler's boosted gates and the reference
switches' decoder gates, in the rows below the array):

==========  ======================================  ======================================
net         before: AMP / AMPB / RST, all digital   after: AMP / AMPB / RST, all digital
==========  ======================================  ======================================
XP          1.31 / 1.20 / 0.06, 2.6                 0.08 / 0.44 / 0.05, 0.6
XN          0.01 / 6.90 / 0.04, 7.0                 0.08 / 0.42 / 0.04, 0.5
CFP         5.89 / 0 / 0, 6.2                       0 / 0 / 0, 0.3
CFN         0.16 / 0 / 0, 0.8                       0.07 / 0.07 / 0, 4.5
CAP         0.07 / 0 / 0, 4.4                       0 / 0 / 0, 4.4
CAN         0 / 7.31 / 0, 11.3                      0.07 / 0.07 / 0, 7.5
CBP         0.24 / 0.32 / 0, 10.1                   0 / 0 / 0, 1.9
CBN         0.50 / 0.98 / 0, 6.5                    0.07 / 0.07 / 0, 6.7
==========  ======================================  ======================================

XP and XN now carry 101 and 100 fF, against 69 and 82 fF before. Their couplings to every other net agree
within 1 fF (to VSS 65 and 64 fF, to their own Cf plates 14.0 and 13.8 fF, to their own Cs plates 13.9
and 13.7 fF).

Extracted results
-----------------
The extracted netlist (Magic, capacitance only) replaces the schematic of stage 1 in every bench of
signoff/weipa.toml that instantiates ``weipa_stage1`` (stage1, stb, adc, wake); stage 2 keeps its schematic
and the route estimates from stage 1's outputs to it stay in weipa_core. The table gives the stb_stage1 bench
three times with the opamp of the commit "ota_a: cascode bias at 20 uA": on the extracted cell of this
floorplan with the mirrored summing nodes (``signoff run -j 2 signoff/weipa_stage1.toml``), on the extracted
cell of the first floorplan (the layout script of that commit, ``signoff sim -j 2 signoff/weipa_stage1.toml
stb_stage1``) and on the schematic (the same with ``--schematic``). The supply is 1.8 V at tt, 1.62 V at ss
and 1.98 V at ff.

======  ======  ====================  ====================  ====================
corner  temp    PM (deg)              crossover (MHz)       output CM error (mV)
                this / first / sch.   this / first / sch.   this / first / sch.
======  ======  ====================  ====================  ====================
tt      -20 C   60.0 / 55.0 / 65.5    100 / 95 / 123        -1.0 / 5.3 / -2.5
tt      85 C    58.9 / 54.5 / 64.2    74 / 70 / 90          2.7 / 9.0 / 0.3
ss      -20 C   64.7 / 59.6 / 71.9    90 / 86 / 111         -1.6 / 4.7 / -4.2
ss      85 C    63.3 / 58.8 / 69.9    67 / 65 / 82          1.8 / 7.5 / -1.4
ff      -20 C   58.3 / 53.4 / 62.7    105 / 99 / 129        -0.3 / 5.5 / -2.2
ff      85 C    57.0 / 52.6 / 61.2    75 / 72 / 92          5.9 / 12.3 / 3.3
======  ======  ====================  ====================  ====================

Before the summing-node rework this floorplan read 56.4 to 63.6 deg and at most 6.1 mV; the added
summing-node capacitance lowers the feedback factor and the crossover slightly and adds 0.6 to 1.1 deg.
The CMFB loop keeps 90.7-96.3 deg on this floorplan (82.4-88.2 deg on the first). The output CM error is
``op_err_mv``, the output common mode at the end of amplification against the bench's DC point (review R6).
In the main stability bench (``signoff sim -j 2 signoff/weipa.toml stb --corner ff``), whose opamp 1 is this
extracted cell, opamp 1 reads 58.2 deg and an output CM error of -2.8 mV at ff, -20 C and 56.7 deg and
3.0 mV at ff, 85 C (57.4 deg, -1.4 mV and 56.1 deg, 3.4 mV before the summing-node rework).

Wiring capacitance per net, from ``signoff extract signoff/weipa_stage1.toml weipa_stage1`` on both
floorplans (same opamp; this floorplan with the mirrored summing nodes), in fF. "To VSS" is the part to
the substrate and ground; the rest couples to other nets, the branch plates mostly to their own output
across their closed gates.

==============================  =================  =================
net                             first floorplan    this floorplan
                                (to VSS)           (to VSS)
==============================  =================  =================
OUTP, OUTN                      121, 120 (46, 51)  89, 102 (27, 30)
G1P, G1N                        41, 47 (21, 25)    19, 22 (9, 9)
VC                              54 (16)            43 (8)
CMS                             37 (9)             30 (14)
VCN (cascode bias, held)        50 (27)            28 (14)
XP, XN (summing nodes)          67, 86 (24, 32)    101, 100 (65, 64)
Cc nodes zP, zN                 24, 27 (8, 9)      20, 26 (9, 14)
fold nodes, P and N side        21, 27 (5, 5)      21, 27 (6, 9)
feedback plates OFBP, OFBN      16, 16 (2, 2)      20, 26 (3, 3)
Cf plates OCFP, OCFN            17, 17 (2, 2)      20, 27 (2, 3)
stage-2 plates OCAP to OCBN     8 to 9 (1)         13 to 17 (1 to 3)
CMFB plates OCMP, OCMN          32, 27 (8, 13)     34, 28 (7, 10)
whole cell                      2401               2519
==============================  =================  =================

About 5 fF of each G1 node, 8 fF between each output and its Cc node and 6 fF between VC and each CMFB plate
are the fringe of the MIM capacitors' own plates, which no placement removes. The branch plates carry more
than before because the NMOS gate units now sit closer together. Their added part couples them to their
own output or to each other across gates that are closed while the opamp amplifies.

With the extracted capacitors of one group of nets removed from the stb_stage1 deck of this floorplan
before the summing-node rework at ff, 85 C (56.35 deg when run alone), the margin moves as below. With
every extracted capacitor removed it reads 61.1 deg against 61.2 deg on the schematic, so the wiring is
the whole of the loss.

==========================================  ===========
capacitors removed                          PM change
==========================================  ===========
G1P, G1N                                    +2.4 deg
fold, tail and fold-source nodes            +1.7 deg
VC, VCN, CMS and the hold switch nodes      +1.4 deg
branch and CMFB plates                      +0.5 deg
outputs and output drain-switch nodes       -0.9 deg
summing nodes                               -1.0 deg
Cc nodes zP, zN                             -2.7 deg
==========================================  ===========

G1 is the costliest net per fF, so the floorplan shortens G1 first. The output node is not: its
capacitance lowers the crossover about as much as it lowers the second pole.

The output CM error follows the held and slowly driven bias lines more than any signal node; see
"Clocks beside bias lines" below. On this floorplan VBP couples 2.0 fF to clock lines and VCN 1.0 fF.

The stb_stage1 bench's ``a0beta_db`` reads 45-50 dB extracted against 65-87 dB on the schematic. With every
extracted capacitor removed the same deck reads 66.0 dB at ff, 85 C, so the drop is the bench and not the
opamp: at 1 kHz the DC network's resistors (R*C = 1e-4 s) are no longer small against the capacitive paths
from the output side to the summing nodes that the probe does not break. Those paths hold a few fF against
Cf's 250 fF, so at the crossover they move the phase by about a degree.

On the first floorplan, in the stage1 bench at tt (``signoff sim signoff/weipa.toml stage1 --corner tt
--samples 0``, then with ``--schematic``; opamp of the commit "Opamps: nulling resistors for Cc on the
output node"), the extracted stage read:

=======  ==================  ==================  ======================  ======================
temp     gain extracted      gain schematic      settled gain ext./sch.  branches ext./sch. (mV)
=======  ==================  ==================  ======================  ======================
27 C     2.0051              2.0030              2.0054 / 2.0009         0.53 / 0.48
-20 C    2.0052              2.0043              2.0069 / 2.0015         0.67 / 0.58
=======  ==================  ==================  ======================  ======================

That stage had an output offset of about 23 mV differential (residues -0.097 and +0.144 V for +/-60 mV in),
which the schematic does not have.

On this floorplan the stage1 bench (``signoff sim -j 2 signoff/weipa.toml stage1 --corner tt --samples 0``,
and the same with ``--corner ss``, which runs at 1.62 V and -20 C) reads the residues for -60 and +60 mV in,
both at digit 0, so ideally -0.120 and +0.120 V. "Before" is the layout script of the commit "First-stage
layout: G1, VC, CMS and bias lines short and on quiet tracks", run from a clean export of the current commit,
"after" the mirrored summing nodes. The offset is the mean of the two residues; the settling error is the
review R2 figure, the gain at 20 MS/s against the gain at a four times slower clock.

================  ========================  =============  ============  ================
case              residues (V)              offset (mV)    gain          settling (%)
================  ========================  =============  ============  ================
tt 27 C before    -0.16769 / +0.07263       -47.5          2.0011        0.028
tt 27 C after     -0.11923 / +0.12068       +0.7           1.9984        0.040
tt -20 C before   -0.16754 / +0.07252       -47.5          2.0000        0.002
tt -20 C after    -0.11920 / +0.12089       +0.8           1.9963        0.111
ss -20 C before   -0.15763 / +0.08287       -37.4          2.0002        0.145
ss -20 C after    -0.11938 / +0.12020       +0.4           1.9950        0.076
================  ========================  =============  ============  ================

Review R2 is judged at ss, -20 C, where the rework brings the settling error inside its 0.1 % limit; at tt,
-20 C it now reads 0.111 %. The gain is 0.2 to 0.3 % lower than before. Before, CFN's vertical coupled
1.7 fF to XP and CFP 0.8 fF to XN; each such capacitor is a small positive feedback, and by the charge
balance their drop to 0.4 and 0.2 fF accounts for about 0.2 % of the gain.

Run times: ``signoff extract`` (LVS and the netlist) 5 s; the whole ``signoff run
signoff/weipa_stage1.toml`` (DRC in KLayout and Magic, LVS, extraction, stb_stage1 at 3 corners and 2
temperatures, the planted fault) 47 s wall and 77 s CPU with two cores (``-j 2``).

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

Multi-finger NMOS gate units
    The NMOS gate units were first drawn like the PMOS, as one 13-finger device per side. At L = 0.15 um the
    generator's finger pitch is 0.48 um, not L + 0.29 um, and it contacts every other gate at the top,
    which ``topc 0`` leaves without a contact. Six gates floated and misplaced drain stubs shorted plates to
    the output; LVS caught both. The NMOS units stay separate devices, without rings of their own.

Clocks beside bias lines
    On intermediate floorplans the output CM error at ff, 85 C ranged from 4.5 to 16 mV with nearly the same
    signal-net wiring (opamp of the commit before, with a 5 uA cascode bias; 11.4 mV on the schematic). The
    summing-node reset line RST ran 30 um beside the cascode-bias line VCN (2.3 fF) on one, and VBP ran
    beside AMP on one (16 fF) and beside AMPB on another (9 fF). Each edge kicked a held or slowly driven
    bias line, in a direction set by the clock beside it. Swapping only VCN's capacitors between two
    floorplans moved the error by 6.8 mV, and only those of VBP and the reference lines by 5.0 mV. The
    reset switches now sit together at the row's end, and VCN and VBP keep a track of their own with an
    empty track beside it. With that opamp the error then read 11.3 mV, the schematic's figure; with the
    20 uA cascode bias of the commit "ota_a: cascode bias at 20 uA" it reads 6.1 mV.

Clock beside a summing node
    The extracted stage read an output offset of -47.5 mV at tt (about 24 mV, 6 LSB, at the input), which the
    schematic does not have. XN's vertical ran 3.1 um from AMPB's over the whole opamp and array, and in the
    two gate channels of the input pair XN's track lay 1.4 um from AMPB's. XN coupled 6.9 fF to AMPB and XP
    1.2 fF. AMPB falls as amplification starts, while the summing nodes float, so XN took about 12 fC. The
    summing nodes are now a mirrored pair between VSS shields with the clocks kept away, as described under
    "Matching". AMPB couples 0.44 and 0.42 fF to XP and XN and the offset reads +0.7 mV. The first shields lay
    on the tracks next to the summing nodes and doubled their capacitance to 141 fF, and the gain read 1.992
    at tt. With an empty track on each side they carry 100 fF. The summing nodes had also lain between VBP and
    AMPB in the gate channels. Once they moved into their shields, AMPB ran 1.4 um from VBP and coupled 5.1 fF
    to it, so the clocks in those channels now sit behind one more shield (1.7 fF, 1.4 fF before the rework).
