Design review findings
======================

The plan of WEIPA was reviewed before design work (WEIPA design review of the plan, one round, R1-R10),
a second reading of the plan and the specification raised four more cases (C1-C4), the re-planned
output stage of the switching opamp was read once more (S0-S4), and the signed-off design and its
amended plan were read again (M1-M8, P1-P5); T1 is a fault found in the converter at a corner
inside the specification's ranges. Each row says the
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
     - bench ``stage1`` runs the circuit at 20 MS/s and with a 4x longer clock in one deck and prints
       settle_err_pct; project rows ``review_r2_settle_tt`` and ``review_r2_settle_ss`` hold it to 0.1 %
       at tt and at ss/1.62 V/-20 C; bench ``stb`` at every corner and both temperature ends
   * - R3
     - DC gain short of the 0.5 % gain row at 85 C/1.62 V
     - serious
     - see doc/ota.rst for the first stage as built and its measured A0
     - bench ``stb`` prints opamp 1's loop gain with the outputs at VCM and VCM +/- 0.25 V a side
       (a0beta_db_1, a0beta_lo_db_1, a0beta_hi_db_1) at every corner; bench ``stage1``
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
       (the drawn, extracted first stage) to 10 mV; the opamp's cascode bias was raised to 20 uA for it
       (doc/ota.rst)
   * - R7
     - Miller capacitor on a low-impedance node
     - minor
     - with the re-planned output stage (S0) OUT is the true high-impedance output node and Cc returns
       to it with its nulling resistor; the drain switches only cascode it near the ends of the swing
     - bench ``stb``
   * - R8
     - the model settles from the wrong state
     - minor
     - the model's stage starts each amplification from the charge-shared state rho * target + kappa *
       previous (previous: the next stage's plate, still holding that stage's last output), then slews
       and settles as a second-order loop (wn, zeta), all fitted to the stage waveforms of the model's
       block bench at the corner
     - ``make model-long``: model against the whole converter at ss, 1.62 V, -20 C on alternating
       extreme codes (doc/model.rst, Long records)
   * - R9
     - CPU time of the whole converter
     - minor
     - the adc bench runs the staircase from its first useful conversion in one run a corner (two
       segments side by side cost more CPU time, for the memory bandwidth that whole-converter runs
       share); the wake bench covers both wake-ups in one run; KLU in the converter decks
     - doc/cpu.rst: CPU-s per converter clock, CI wall and CPU time in a clean clone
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
     - the first stage is drawn as one assembled cell ``weipa_stage1`` (two samplers, opamp, array,
       comparators; layout/weipa_stage1.tcl), so the wiring between them is in its extracted netlist
     - ``signoff/weipa_stage1.toml`` (DRC, LVS, extracted stability bench); every bench of
       ``signoff/weipa.toml`` that instantiates ``weipa_stage1`` simulates its extraction (doc/layout.rst)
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
   * - S0
     - split branches carry the output stage's DC current, so each plate is a switch divider and the gain
       spreads under mismatch (1.9875-2.0144 over 20 samples)
     - serious
     - one output node OUT a side; per-branch lvt transmission gates that carry only their plates' charge
       (doc/ota.rst)
     - locked row ``stage1_gain`` (20 fixed-seed samples at tt/1.62 V, -20 C and 85 C); bench ``stage1``
       prints gain_settled
   * - S1
     - a source switch on the output PMOS refills its channel from VC: output CM ~0.3 V low, stage
       comparators trip beyond the redundancy
     - serious
     - the output PMOS and NMOS reach OUT through one drain-side switch each; the PMOS source stays on VDD
     - bench ``cmp_trip`` drives the comparators at the switched output CM of the opamps that feed them,
       from a transient at the same corner (cmp_cm_v; rows ``review_r4_hi/lo``); bench ``ota_tran``
   * - S2
     - the feedback gate's budget left out the plate node's own load
     - minor
     - gate units sized for Ron x (Cf in series with the summing node, plus the plate node) <= 0.17 ns at
       ss/1.62 V/-20 C (2.5 kohm a unit, 4 units)
     - bench ``stb`` at every corner and both temperature ends
   * - S3
     - VC refreshed by an NMOS from VBP stops a threshold below VDD in power-down, so the output PMOS leaks
     - minor
     - VC refreshed through a transmission gate: in power-down VBP = VDD and VC follows it fully
     - bench ``wake`` (pd_ua at ff/1.98 V/85 C; stretch row ``pd_current_stretch``)
   * - S4
     - the drawn stage 1 loses its route estimates to stage 2, so ~18 fF a side of its load is in no netlist
     - minor
     - the estimates from stage 1's split outputs to stage 2's plates stay in ``weipa_core`` and in the
       benches, on the drawn cell's outputs
     - bench ``stb`` (opamp 1 drawn) and ``stb_stage1`` of ``signoff/weipa_stage1.toml``
   * - M1
     - the model's stages are unbounded: the sample after a +-0.62 V input reads 3-7 LSB off on the model
     - serious
     - each stage's residue is held inside the swing that its opamp reaches on transistors (the model's
       block bench drives stages 2 to 6 to their swing with +-0.95 V inputs; stage 1, the same opamp as
       stage 2, takes stage 2's), and the next sample starts from that clipped state
     - project row ``over_agreement``: the adc run at tt alternates +-0.62 and +-0.75 V with in-range
       levels, model against transistors
   * - M2
     - the staircase rows resolve whole codes: a stage-1 gain of 2.030 passes the all-corner row
     - serious
     - stages 1 and 2's gains and DAC steps measured from their residues; the major carries at a quarter
       LSB either side of their transitions
     - project rows ``step_error`` and ``carry_error`` (adc bench, every corner)
   * - M3
     - model agreement tells no models apart: ideal parameters agree at 0 LSB
     - serious
     - decoded stage values, the over-range sequence and the codes from the release compared with the
       noise off; each row states what the ideal parameters score
     - project rows ``decoded_agreement``, ``over_agreement``, ``release_agreement`` (adc at tt, with the
       committed tt parameters, and the ideal parameters' figures printed beside the model's);
       tests/test_agreement.py runs both sets on a committed record of the transistor run
   * - M4
     - the model's SNDR is blind to input dynamics
     - serious
     - the model holds the input through the sampler's measured tracking lag at its measured sampling
       instant, and stage 1's comparators take the live input at their own latch instant
     - ``make tone`` (doc/tone.rst): transistors at ss against the model, noise off and on, and an ideal
       quantiser on the same instants
   * - M5
     - the model is no deliverable: no parameter file, no pins, one noise stream, good codes two periods
       early after a release
     - serious
     - ``weipa_model_macro`` with the macro's pins, per-corner files under model/params/ written by ``make
       params``, a per-instance seed, the clock generator's start and the bias's late turn-on after a
       release
     - tests/test_model_macro.py (Icarus and Verilator); project rows ``release_agreement``,
       ``params_match`` and ``params_match_typ`` (the committed ss and tt files against the model bench's
       block benches in CI)
   * - M6
     - both wake-ups released 1 ns after a rising edge
     - minor
     - the long wake-up is released 1 ns after a rising edge, the short one 0.5 ns before one
     - bench ``wake`` (the worse of the two)
   * - M7
     - the layout script is a placer and router
     - minor
     - open: comes with the stage redraw (one short script a drawn cell, hierarchical)
     - open (signoff/pending, ``review_m7``)
   * - M8
     - turn-on skew of the split gates, the unused VBN branch, kickback never simulated
     - minor
     - the absolute input range and the input's charge per sample are measured and given in the datasheet;
       the skew and the VBN branch are open, with the stage redraw
     - ``make kickback`` (doc/kickback.rst); skew and VBN open (signoff/pending, ``review_m8``)
   * - P1
     - the wrapper's X follows the pins in time, so a frame gap puts X on VALID
     - serious
     - no checks while PD is high; X on the DOUT code of each sample converted through an excursion, at its
       latency; VALID left to the controller; one ``$error`` per excursion
     - tests/test_model_macro.py
   * - P2
     - residue agreement fails a correct model whose comparator trips a few mV apart
     - serious
     - each stage's decoded value d * Vref / 2 + r / 2 is compared, with the model's noise off
     - project row ``decoded_agreement``
   * - P3
     - the new runs could not be paid for within the CPU budget
     - serious
     - every new run states its converter clocks and the cut that pays for it (doc/cpu.rst)
     - ``.ci/run`` in a clean clone, recorded in doc/cpu.rst
   * - P4
     - a listed drawn cell inside another drops one extraction
     - serious
     - open: stage 1 and stage 2 become separate listed cells with the stage redraw
     - open (signoff/pending, ``review_p4``)
   * - P5
     - quarter-LSB code levels miss the DAC steps, which lie where the comparators trip
     - serious
     - steps measured from residues on both sides of each decision point, 20 mV outside the nominal trip
     - project row ``step_error``
   * - T1
     - fast, -20 C: the samplers' turn-off pulled the pins while stage 1's drawn comparators decided;
       staircase 14 LSB
     - serious
     - samplers break before they make; latch clocks from the early phases, 16/6 um drivers
     - project row ``staircase_ff_cold``; doc/stage1_trip.rst
