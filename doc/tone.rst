Near-Nyquist tone on transistors
================================

The tone bench (``benches/tone.py``, ``make tone``) drives the whole converter of the adc and wake
benches (weipa_core with weipa_ctrl in d_cosim, every pin as in the pin table of the WEIPA
architecture) with a continuous sine from two ``sin()`` sources of opposite sign through 200 ohm a
side. The tone is 9.84375 MHz, 63 cycles in 128 samples (coherent and just below Nyquist), at
-1 dBFS (0.4456 V peak differential), with a phase of 30 degrees at t = 0. PD is released 1 ns after
the first rising clock edge. The record is the samples of periods 12 to 139, 600 ns after the release,
each read 2 ns before the rising edge six periods later with VALID high, so the run is 145 clocks long.
The bench writes the codes and the periods' CLK falling edges to ``codes.txt`` in its run folder.

``benches/tone_compare.py`` (``make tone-model``, which reruns the comparison alone from the saved
codes) fits a sine to each record by least squares at the known frequency (``meas/sinefit.py``, the
three-parameter fit of IEEE 1241) and takes SNDR as the fitted sine's power over the mean square of the
residual. It compares the transistors' codes with two other records on the same sine and the same
sampling instants:

- an ideal 8-bit quantiser, code = floor(256 (vin + 0.5 V) / 1 V), sampled where CLK crosses half VDD
  on its falling edge;
- the model (``benches/model_tone.sv``), which drives ``weipa_model`` with the same sine updated every
  0.25 ns, the same clock and the same release, once with its noise estimates set to 0 (vn_s and vn1 to
  vn6) and once with them (seed 1). The model runs in Verilator and in Icarus, and the comparison fails
  unless both give the same codes.

Results
-------

The transistor record comes from ``signoff sim`` of the tone bench at ss (1.62 V, -20 C), with the
bench's entry in the configuration, on the working tree at commit 1fbee42. The leaf cells are
schematics and stage 1 is extracted; that netlist still had a single 0.52 pF unit on each reference
where 10 pF were meant (doc/integration.rst, "Decoupling simulated as one unit capacitor"), and the tone
was not rerun after the fix. The run took 60 minutes and about 57 CPU-minutes on the shared 8-core machine
(load 5 to 11). The model's figures are from ``make tone-model TONE_RUN=build/h3/tone_ss`` with the
committed ``model/params/ss_m20.params`` (``make params``, after the decoupling fix), on the working
tree after commit 49ebced (the files of the commit that adds them).

===========================  ========  =================  ===================================
record                       SNDR      amplitude (codes)  sampling instant after CLK falls
===========================  ========  =================  ===================================
transistors (schematic,      46.4 dB   113.65             -0.35 ns
stage 1 extracted)
ideal quantiser              49.1 dB   114.04             0 (by construction)
model, noise off             48.5 dB   113.97             +0.50 ns
model, noise on              48.2 dB   114.00             +0.50 ns
===========================  ========  =================  ===================================

The sampling instant is the fitted phase against the source's phase at CLK's half-VDD crossing. It
holds the sampler's opening and the input network's lag, and a fit absorbs it, so it does not change
SNDR. An SNDR from 128 samples of a deterministic error depends on which 128 phases the record holds,
so differences under about 0.5 dB between these records are not significant.

The transistors lose 2.7 dB against the ideal quantiser, an excess error of 0.26 LSB rms. About a
third of the excess power is the third harmonic (bin 61), 54 dB below the tone, and the rest is spread
over the other bins. The ENOB is 7.6 bits at -1 dBFS, and the margin to the specification's 44 dB is
2.4 dB.

Findings
--------

The model is 1.8 dB (noise on) to 2.2 dB (noise off) optimistic against the transistors at this tone.
Its own loss against the ideal quantiser is 0.6 dB without noise, so most of the transistors' excess
error at a near-Nyquist input is not yet in the model. (A first comparison, with parameters from the
block benches of commit 8613721 before the model's front end and swing were fitted, gave 48.8 and
48.4 dB.)

The model samples 0.85 ns later than the transistors. At the tone's zero crossings the code moves
7 codes a nanosecond, so the model's codes and the transistors' differ by up to 7 codes sample by sample,
although both fit the same sine. The model holds the input tau_s before P1E's fall, both measured in its
block bench on a ramp (0.21 ns lag, P1E 0.58 ns after CLK at tt); the transistors' earlier instant on a
near-Nyquist sine was not explained here and stays open (signoff/pending, tone_instant).
