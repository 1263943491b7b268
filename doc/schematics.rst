Leaf-cell schematics
====================

The nine leaf cells are hand-drawn xschem sheets in ``xschem/``, one cell a sheet, built from the kit's
``sky130_fd_pr`` symbols, so that xschem writes each transistor's junction areas. On every sheet the
signal flows from left to right between a VDD rail at the top and a VSS rail at the bottom. Each
functional group (bias, input pair, fold, output stage, split output gates, compensation, CMFB, latch,
SR latch, decoders, clock phases) is drawn together under a short title, and a short reason stands beside
each device or unit group; the design history behind the sizes stays in the block notes. Devices are
joined by wires where that reads well and by net labels for long or crossing runs. The Makefile netlists
each sheet with xschem into ``build/spice/CELL.spice``.

Repeated unit devices and capacitor units are one instance with a bus name (``MIP[1:4]``,
``CFP[1:4]``, ``TFBP[1:4]N``), which xschem expands into separate devices (``XMIP[1]`` to ``XMIP[4]``),
each with its own mismatch draw. A group that is repeated with other nets is also one instance whose name
and nets list the copies in order: the six VBP branches of ``weipa_bias`` (``MC[1:6]`` on
``VBP1,...,VBP6``) and the phase-1 and phase-2 chains of ``weipa_clkgen`` (``MIDA1N,MIDA2N`` on
``a1,a2``). The first stage's Magic script reads a bus-expanded name such as ``XMIP[4]`` as ``XMIP4``.

Equivalence with the previous netlists
--------------------------------------

Before the redraw the leaf cells were device tables from which a script wrote the sheets. The netlists of
those sheets were saved, and each redrawn cell was compared with its saved netlist by netgen with the
kit's setup file, device properties included::

    netgen -batch lvs "old/CELL.spice CELL" "build/spice/CELL.spice CELL" \
      $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl CELL.log

The device count is that of the netlist; netgen merges parallel devices of equal size before it
compares, so it counts fewer.

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices
     - Devices after netgen's merge
     - Nets
     - Netgen result
   * - weipa_bias
     - 69
     - 60
     - 34
     - Circuits match uniquely
   * - weipa_clkgen
     - 114
     - 114
     - 59
     - Circuits match uniquely
   * - weipa_sampler
     - 15
     - 15
     - 13
     - Circuits match uniquely
   * - weipa_ota_a
     - 93
     - 61
     - 42
     - Circuits match uniquely
   * - weipa_ota_b
     - 93
     - 61
     - 42
     - Circuits match uniquely
   * - weipa_mdac_a
     - 78
     - 49
     - 36
     - Circuits match uniquely
   * - weipa_mdac_b
     - 66
     - 49
     - 36
     - Circuits match uniquely
   * - weipa_cmp_q
     - 37
     - 31
     - 22
     - Circuits match uniquely
   * - weipa_cmp_h
     - 39
     - 31
     - 22
     - Circuits match uniquely

Each instance line was also compared as text with the saved netlist, with ``XMIP[4]`` read as
``XMIP4``: every line is the same, internal net names included, so the benches that probe internal
nodes (``xota.vc``, ``xota.outp``) see the same nodes. Only the order of some lines differs.

The first stage drawn by ``make layout`` from the redrawn netlists is the same layout as before: its
GDS matches the previous one record for record, the library and cell dates aside.

The stability bench was run at tt before and after the redraw (``signoff sim signoff/weipa.toml stb
--corner tt``; schematic with the first stage extracted, no mismatch). Every phase margin of the six
opamps at -20 C, 85 C and 1.98 V is the same to 0.0001 deg (worst 56.366 deg at -20 C both times), and
the DC-point error of opamp 1 is the same to 0.002 mV. ``signoff run signoff/weipa_stage1.toml`` on the
redrawn netlists ends SIGNOFF PASS: DRC, LVS, extraction, the extracted stage's phase margin (56.966 to
64.684 deg, as before) and both planted faults of that configuration are caught.

Planted faults on the sheets
----------------------------

The capacitor-ratio fault (tests/faults/mdac_cf_unit_moved.patch) first placed the moved Cf unit on top of
the Cs_a group, so that its pins touched that group's wires. xschem wrote the intended netlist but exited
with status 10, and the fault's build failed before any bench ran. The moved unit now stands apart, its
plates joined to XP and CAP (XN and CAN) by net labels, and xschem exits 0.

