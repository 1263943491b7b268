Crossed corners
===============

The locked corners are tt (1.8 V, 27 C), ss (1.62 V, -20 C, resistors and capacitors high) and ff (1.98 V,
85 C, low). Each block's shortest bench was also run once, outside CI, at the crossings of process, supply,
temperature and passives that the specification's ranges allow, with the limits of the locked and project
rows (``benches/crossed.toml``, ``make crossed``). Every figure here is from the schematic (no extraction:
``benches/crossed.toml`` lists the leaf cells only, so stage 1 is its schematic too), run
``build/signoff/crossed`` of ``make crossed JOBS=3`` on an earlier design, run ``build/signoff/crossed_ct``
for ``cmp_trip`` (rerun after its ramp was changed), and for the clock generator and stage 1 (the
overlap and gain columns) run ``build/signoff/crossed_v2`` of ``signoff sim -j 4 benches/crossed.toml clkgen
stage1`` on the design of commit 67d51ee, after the sampler and the latch clocks were changed.

==============  =======  =====  ====  ========
crossing        process  VDD    temp  R and C
==============  =======  =====  ====  ========
ss_hot          ss       1.62   85    high
ss_cold_hiv     ss       1.98   -20   high
ff_hot_lowv     ff       1.62   85    low
ff_cold         ff       1.98   -20   low
ss_low_rc       ss       1.62   -20   low
ff_high_rc      ff       1.98   85    high
sf_cold         sf       1.62   -20   typical
fs_cold         fs       1.62   -20   typical
==============  =======  =====  ====  ========

Results
-------

==============  ========  ===========  ===========  ========  ==========  ======  ========  =========
crossing        bias ns   overlap ns   R1 Cs (ohm)  trip hi   trip lo     PM min  R6 (mV)   gain
==============  ========  ===========  ===========  ========  ==========  ======  ========  =========
ss_hot          161.0     1.15-1.19    149.7        119-125   -119..-123  58.2    -3.0      1.999
ss_cold_hiv     155.1     0.80-0.83    93.0         115-117   -113..-115  55.1    -12.8     1.998
ff_hot_lowv     126.6     0.90-0.93    129.9        121-123   -119..-123  58.8    +3.4      1.999
ff_cold         124.4     0.62-0.66    67.0         114       -114        56.3    -4.4      1.999
ss_low_rc       141.1     1.19-1.27    119.7        125-129   -123..-127  55.6    +0.9      1.999
ff_high_rc      139.0     0.69-0.71    109.5        112-114   -112..-114  59.0    -6.4      1.999
sf_cold         156.2     1.05-1.15    97.0         121-131   -119..-129  57.8    +1.0      1.998
fs_cold         144.8     0.99-1.01    108.4        123-127   -121..-127  58.8    -7.4      2.000
==============  ========  ===========  ===========  ========  ==========  ======  ========  =========

The converter with the drawn first stage reads its staircase 0 LSB at ff_cold (project row
``staircase_ff_cold``; before the samplers were made to break before they make it read 14 LSB there, note
"Stage 1's comparator trip points in the converter").

Limits: bias settling <= 500 ns, non-overlap 0.5-1.5 ns, sampler Ron <= 150 ohm, stage comparator trips
+/-125 +/- 20 mV at the switched output CM of the opamp that feeds them (the larger magnitude of the two
opamps' pairs, range over both pairs), phase margin >= 50 deg over the six opamps and both loops, review R6's check
within 10 mV, stage-1 gain 2 +/- 0.5 % (nominal devices). Not listed, and met at every crossing: the
settling error of stage 1's gain (at most 0.070 %, sf_cold) and the branch agreement (at most 0.009 mV).

Findings
--------
*Review R6 at ss, 1.98 V, -20 C.* On the schematic the stability bench's DC point of opamp 1 lies 12.8 mV
from the switched run's output CM (limit 10 mV), where the locked ss corner at 1.62 V gives -5 mV. The case
is kept as the project row ``crossed_r6_op_hiv`` (ss corner at 1.98 V). In the sign-off, where opamp 1 is
the drawn stage, it reads -9.3 mV (met, thin); the README's results name the run.

*Sampler Cs switches at ss, 85 C.* The bootstrapped Cs switches reach 149.7 ohm against 150 at slow and
hot, the worst of every corner. The case is kept as the project row ``crossed_r1_sampler_cs_hot`` (ss
corner at 85 C). With the break-before-make sampler it reads 149.78 ohm in the clean-clone run of commit
3f45407 (the README's results), met by 0.2 ohm.

An earlier ``make crossed`` run read the comparator trips at a 0.2 ns step limit that was being tried in
the deck at the time: the lower trip moved by 20 mV at tt and the skewed corners missed. That limit was
not kept (note "Stability bench" and the deck's comment), and ``cmp_trip`` was rerun.
