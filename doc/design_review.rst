Design review findings
======================

The plan of WEIPA was reviewed before design work (WEIPA design review of the plan, one round, R1-R10),
and a second reading of the plan and the specification raised four more cases (C1-C4). Each row says the
failing case in short, its severity, the fix or the reason for none, and the test or run that covers it.
"Run" names a bench of ``signoff/weipa.toml`` (``signoff sim signoff/weipa.toml BENCH --corner C``) or a
make target; its figures are in the README's results table and in the notes named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix (or reason for none)
     - test or run
   * - R1
     - ss or tt, 1.62 V, -20 C: standard-Vt switches passing mid-rail levels stay near off
     - serious
     - summing nodes at VCMI ~0.4 V reset by standard NMOS; PMOS lvt input pair; Cs split in halves switched
       only to VREFP (pfet lvt) or VREFN (nfet lvt); no switch in the feedback path; CMFB refreshed from
       VREFP/VREFN; lvt only in switches with no supply path, and in the branch switches (C1)
     - bench ``ron`` (the reset, reference and sampler switches swept over their terminal ranges;
       project rows ``review_r1_sampler_cf/cs``); the opamp's branch and refresh switches in doc/ota.rst;
       benches ``stage1`` and ``stb``
   * - R2
     - the settling budget assumed one pole: 1.7 % error at 50 deg and 70 MHz
     - serious
     - ota_a sized for crossover >= 80 MHz and PM >= 60 deg on the two-pole envelope
     - bench ``stage1`` (gain) against ``make stage1-4x`` (the same circuit with a 4x longer phase,
       gain_4x; recorded in doc/stage1.rst); bench ``stb`` at every corner and both temperature ends
   * - R3
     - DC gain short of the 0.5 % gain row at 85 C/1.62 V
     - serious
     - see doc/ota.rst for the first stage as built and its measured A0
     - A0*beta of ota_a in its amplification configuration (doc/ota.rst); bench ``stage1``
   * - R4
     - comparator thresholds off with a half-width pair on (VREFP, VCM)
     - serious
     - weipa_cmp_q: quarter-width reference pair on (VREFP, VREFN); weipa_cmp_h for the flash
     - bench ``cmp_trip`` at every corner, project rows ``review_r4_hi`` and ``review_r4_lo``
       (doc/cmp_clkgen.rst)
   * - R5
     - latches undefined in power-down; power-down current read from an operating point
     - serious
     - PD clears every SR latch (weipa_cmp_q/h) and holds every clock low (weipa_clkgen); the wake bench
       averages the transient's last 200 ns of power-down
     - bench ``wake`` at every corner (pd_ua); it also prints pd_rail_mv, the farthest any of the 15
       comparator latch outputs sits from a rail in the last 200 ns of either power-down: at most
       0.0025 mV (ff), 0.0004 mV (tt), 0.0002 mV (ss) in the clean-clone CI run of commit 89d5cf1; the mdac
       decoders are driven by those outputs and by phases that the clock generator holds at rails in
       power-down, and were not probed themselves
   * - R6
     - the phase-margin bench has no DC point
     - serious
     - bench-only resistors proportional to 1/C across every capacitor (pole < 1 Hz); operating point
       checked against the expected output common mode
     - bench ``stb`` prints op_err_mv_j beside each margin; project row ``review_r6_op`` holds opamp 1's
       to 10 mV (listed in signoff/pending while unmet: doc/stb.rst)
   * - R7
     - Miller capacitor on a low-impedance node
     - minor
     - Cc returns to a dedicated compensation branch of the opamp
     - bench ``stb``
   * - R8
     - the model settles from the wrong state
     - minor
     - not built yet: the model is pending (signoff/pending)
     - pending
   * - R9
     - CPU time of the whole converter
     - minor
     - the adc bench splits the staircase into segments run in parallel
     - doc/cpu.rst: CPU-s per converter clock at tt and CI wall time in a clean clone
   * - R10
     - wake-up count at the limit
     - minor
     - K = 12: VALID rises 12 rising edges after the two-flop release (<= 15 after the PD edge)
     - bench ``wake`` with the release 1 ns after a rising edge (valid_clocks)
   * - C1
     - ss/1.62 V/-20 C: standard-Vt branch switches both saturated near 0.9 V, so split outputs disagree
     - serious
     - branch switches are lvt, drawn as identical unit devices (a branch is a count of units), and the
       PMOS switches' n-well sits on their own source (no body effect): the branches agree within
       0.34 mV at ss/1.62 V/-20 C, from 13.6 mV in the first cut (doc/attempts_branches.rst)
     - project row ``review_c1_branches``: bench ``stage1`` prints branch_mv, stage 1's Cs branches
       against its Cf branch when stage 2 samples them, at ss/1.62 V/-20 C
   * - C2
     - the first stage drawn as separate cells: coupling between them is in no netlist
     - serious
     - not built yet: the first-stage layout is pending; it is to be drawn as one assembled cell
     - pending
   * - C3
     - the stability bench checks only the differential loop
     - serious
     - the stb bench breaks the differential and the common-mode loop apart and reports the smaller margin
     - bench ``stb``
   * - C4
     - the wake bench powers down for ~1 us, so floating nodes have not leaked
     - serious
     - the wake bench's run ``long`` starts in power-down from the operating point computed with PD high,
       where every node that floats in power-down sits at its leakage equilibrium (the state after an
       arbitrarily long frame gap); it measures the current there, releases PD and reports the worse of
       the two wake-ups
     - bench ``wake`` (pd_ua, valid_clocks, first_err_lsb are the worse of the runs ``long`` and
       ``short``; each also printed with its suffix)
