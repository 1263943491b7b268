"""model_long bench (command, outside CI: make model-long): the records too long for CI, at one corner.

  ramp    the model on a slow ramp past both ends (64 samples an LSB): DNL and INL from its histogram
  tone    the model on a coherent near-Nyquist tone of 65536 samples: SNDR
  r8      the whole converter and the model on the same run of alternating extreme codes, so that every
          stage starts each amplification from the opposite end of its swing: the worst step of the
          model's code, noise off, against the transistors'
"""
from pathlib import Path

import numpy as np

from adc import FIRST, stimulus
from converter import T, deck, env, main, outputs, run
from meas.codes import codes_at
from meas.linearity import dnl_inl
from meas.sndr import coherent_cycles, sndr_db, spectrum_dbfs
from meas.staircase import centre_volts, worst
from model import TONE_DBFS, VREF, parameters, quiet, run_model

PER_LSB = 64
LONG_RECORD = 65536
EXTREMES = (3, 252)
R8_STEPS = 16


def body():
    work = Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    steps = [EXTREMES[k % 2] for k in range(R8_STEPS)]
    r8_levels = [centre_volts(c) for c in [steps[0]] * FIRST + steps]
    vin, pd, reads, stop = stimulus(r8_levels)
    reads = reads[FIRST:]
    transistors = run(work / "r8", deck("model_long: alternating extreme codes", vin, pd, stop))
    params_file = parameters(work / "blocks")[0]

    # ramp from 2 LSB below the range to 2 LSB above it
    lsb = 2 * VREF / 256
    levels = list(-VREF - 2 * lsb + (np.arange((256 + 4) * PER_LSB) + 0.5) * lsb / PER_LSB)
    codes = run_model(work / "ramp", params_file, [levels[0]] * FIRST + levels)[FIRST:]
    dnl, inl = dnl_inl(codes)
    with open(work / "ramp.txt", "w") as f:
        f.write("# code dnl_lsb inl_lsb (model)\n")
        for k, (d, i) in enumerate(zip(dnl, inl), 1):
            f.write(f"{k} {d:+.4f} {i:+.4f}\n")

    cycles = coherent_cycles(LONG_RECORD)
    amplitude = VREF * 10 ** (TONE_DBFS / 20)
    tone = [amplitude * np.sin(2 * np.pi * cycles * (k + 0.5) / LONG_RECORD) for k in range(LONG_RECORD)]
    long_codes = run_model(work / "tone", params_file, [tone[0]] * FIRST + tone)[FIRST:]
    with open(work / "spectrum_long.txt", "w") as f:
        f.write(f"# model: {LONG_RECORD} samples, {cycles} cycles, {TONE_DBFS} dBFS\n# bin frequency_hz dbfs\n")
        for k, level in enumerate(spectrum_dbfs(long_codes)):
            f.write(f"{k} {k / (LONG_RECORD * T):.6g} {level:.3f}\n")

    t, cols = outputs(transistors)
    measured = codes_at(t, cols, reads, vdd, need_valid=False)
    modelled = run_model(work / "r8_model", quiet(params_file, work / "quiet.params"), r8_levels)[FIRST:]
    with open(work / "r8.txt", "w") as f:
        f.write("# step ideal transistors model\n")
        for k, (c, m, d) in enumerate(zip(steps, measured, modelled)):
            f.write(f"{k} {c} {m} {d}\n")

    dnl_worst, dnl_code = worst(dnl)
    inl_worst, inl_code = worst(inl)
    gap, gap_step = worst([d - m for d, m in zip(modelled, measured)])
    yield "dnl_lsb", abs(dnl_worst)
    yield "dnl_code", dnl_code + 1
    yield "inl_lsb", abs(inl_worst)
    yield "inl_code", inl_code + 1
    yield "sndr_long_db", sndr_db(long_codes, cycles)
    yield "r8_gap_lsb", abs(gap)
    yield "r8_worst_step", gap_step
    yield "r8_err_lsb", max(abs(m - c) for m, c in zip(measured, steps))


if __name__ == "__main__":
    main(body)
