CPU budget of the whole-converter benches (review R9)
=====================================================

The whole converter is about 1,100 transistors and 200 MIM capacitors as schematics, with the controller
in d_cosim. ngspice runs one thread a run (``set num_threads=1``).

Measured
--------
- ``adc`` at ff/1.98 V/85 C (``signoff sim signoff/weipa.toml adc --corner ff``, schematic): each of its
  four segments simulates 33 converter clocks (1.65 us: 12 clocks from power-down release to VALID, 16
  steps, 5 clocks of latency) and took 11.1 min wall while seven ngspice runs shared the machine's eight
  cores: about 20 s wall a converter clock a run.
- An earlier whole-converter run of 24 clocks at tt, alone on the machine, took 285 s: about 12 CPU-s a
  converter clock. The architecture's estimate was 12-20 CPU-s.

So a single run of the 64-step staircase (81 clocks) would take 16-27 min wall, past the 10 min a corner
that the plan allows: the adc bench therefore cuts the staircase into four segments of 16 steps run in
parallel (``SEGMENTS`` in benches/adc.py), each with its own power-down release, settling to VALID and
flush clocks. The wake bench runs its two wake-ups (from a long and from a 1 us power-down) side by side.

CI
--
The wall time of the whole CI in a clean clone is printed on the last line of ``.ci/run``.

- ``.ci/run`` in a clean clone of commit 2f2727f (empty HOME, a copy of the shared folder beside it), on
  this machine's 8 cores, 2026-12-19: **3521 s (59 min)**, exit 0, verdict SIGNOFF OPEN. Of that, the
  sign-off's spec rows took 2957 s and its planted faults 553 s (the capacitor-ratio fault reruns the
  20 mismatch runs of stage1_gain); set-up, netlists, the controller's library and the tests took under a
  minute. One other whole-converter run (two ngspice processes) shared the machine for the first 45 min.
- The same in a clean clone of commit 89d5cf1, nothing else running: **3410 s (57 min)**, exit 0,
  SIGNOFF OPEN; spec rows 2996 s, faults 398 s.
- The sign-off runs eight benches at a time and each adc run starts four segments, so up to about 20
  ngspice processes shared the eight cores: the four adc segments of one corner then took about 45 min
  wall each.

This misses the plan's 30 min aim for CI (review R9), though it stays inside the 120 min that a CI run
may take. What would cut it most: fewer whole-converter clocks (the wake bench's two runs are 76 clocks
a corner, the adc's four segments 132), and a fault aimed at a shorter bench than the 20-run gain row.
