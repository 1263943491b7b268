"""adc bench (command): the whole converter on a 64-step staircase, one conversion a step, each step at the
centre of a code (WEIPA specification, "Limits"). Prints stair_err_lsb (the worst step after an endpoint
fit), stair_worst_step and power_mw (the macro's VDD power plus the bias input's, averaged over the
staircase's conversions). At typical it also runs the model's block benches beside the converter and the
model on the same stimulus, and prints agree_lsb, the worst step of the model's code against the
transistors'.

The staircase may be cut into SEGMENTS runs side by side (review R9); one run costs the least CPU time,
because whole-converter runs beside each other share the memory bandwidth (doc/cpu.rst). A run is
released from power-down at once and samples its first step as soon as the bias has settled; DOUT runs
from the release on, so the codes are read before VALID rises. Only the pipeline's latency is flushed at
the end.
"""
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from converter import LATENCY, READ_BEFORE, T, env, main, outputs, run, supply
from meas.codes import codes_at
from meas.power import supply_power_mw
from meas.staircase import centre_volts, endpoint_errors, step_codes, worst

SEGMENTS = 1
RELEASE = 1e-9               # power-down released 1 ns after the rising clock edge at 0
FIRST = 6                    # first step's sample period: 300 ns after release, past the bias's settling


def segment(steps):
    """Input and power-down levels and the read instants for one run of the given step codes."""
    vin = [(0.0, centre_volts(steps[0]))]
    # the input moves 5 ns into phi2 of the period before each step's sample, long after the sampling edge
    vin += [(((FIRST + k) - 1) * T + T / 2 + 5e-9, centre_volts(c)) for k, c in enumerate(steps) if k]
    reads = [(FIRST + k + LATENCY) * T - READ_BEFORE for k in range(len(steps))]
    stop = reads[-1] + READ_BEFORE
    return vin, [(0.0, 1), (RELEASE, 0)], reads, stop


def body():
    from converter import deck
    from model import parameters, run_model
    codes = step_codes()
    size = len(codes) // SEGMENTS
    parts = [codes[k * size:(k + 1) * size] for k in range(SEGMENTS)]
    work = os.environ["SIGNOFF_DIR"]
    jobs, plans = [], []
    for k, steps in enumerate(parts):
        vin, pd, reads, stop = segment(steps)
        jobs.append((Path(work, f"seg{k}"), deck(f"adc segment {k}", vin, pd, stop)))
        plans.append((steps, reads))
    # the model's agreement row holds at typical only, so its block benches run there alone
    agree = env("SIGNOFF_CORNER") == "tt"
    with ThreadPoolExecutor(max_workers=len(jobs) + 1) as pool:
        runs = [pool.submit(run, *job) for job in jobs]
        blocks = pool.submit(parameters, Path(work, "blocks")) if agree else None
        folders = [job.result() for job in runs]
        params_file = blocks.result()[0] if agree else None
    vdd = float(env("SIGNOFF_VDD"))
    measured, powers = [], []
    for folder, (steps, reads) in zip(folders, plans):
        t, cols = outputs(folder)
        measured += codes_at(t, cols, reads, vdd, need_valid=False)
        ts, current = supply(folder)
        # power over this segment's conversion periods, whole clocks from its first step's sample on
        powers.append(supply_power_mw(ts, current, vdd, FIRST * T, (FIRST + len(steps)) * T))
    if agree:
        modelled = []
        for k, (steps, _) in enumerate(plans):
            levels = [centre_volts(c) for c in [steps[0]] * FIRST + steps]
            modelled += run_model(Path(work, f"model{k}"), params_file, levels)[FIRST:]
        gaps = [m - t for m, t in zip(modelled, measured)]
    errors = endpoint_errors(codes, measured)
    err, k = worst(errors)
    with open(os.path.join(work, "staircase.txt"), "w") as f:
        f.write("# step ideal measured error_lsb\n")
        for n, (c, m, e) in enumerate(zip(codes, measured, errors)):
            f.write(f"{n} {c} {m} {e:+.3f}\n")
    yield "stair_err_lsb", abs(err)
    yield "stair_worst_step", k
    yield "power_mw", sum(powers) / len(powers)
    if agree:
        with open(os.path.join(work, "agreement.txt"), "w") as f:
            f.write("# step ideal transistors model\n")
            for n, (c, m, d) in enumerate(zip(codes, measured, modelled)):
                f.write(f"{n} {c} {m} {d}\n")
        gap, step = worst(gaps)
        yield "agree_lsb", abs(gap)
        yield "agree_worst_step", step


if __name__ == "__main__":
    main(body)
