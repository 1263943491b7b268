"""cmp_trip bench (command): comparator trip points with the comparators' inputs at the switched output
common mode of the opamps that drive them, measured in the same corner first."""
import os
import re
import subprocess
import sys
from pathlib import Path

BENCHES = Path(__file__).resolve().parent
FIGURE = re.compile(r"(?m)^(\w+) = (\S+)\s*$")
FATAL = re.compile(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|"
                   r"unable to open|could not find a valid modelname|too (few|many) parameters")


class BenchError(Exception):
    pass


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set: run this bench through signoff")
    return value


def run(folder, deck, params=""):
    """Run one of the bench's decks in its own folder; its figures as a dict, every one a number."""
    title, body = (BENCHES / deck).read_text().split("\n", 1)
    body = re.sub(r"(?m)^\.include (\S+)", lambda m: f'.include "{BENCHES / m[1]}"', body)
    text = "\n".join([title, f'.include "{env("SIGNOFF_HEADER")}"', f'.include "{env("SIGNOFF_NETLIST")}"',
                      params, body])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "bench.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "bench.sp", "-o", "ngspice.log"], cwd=folder,
                          stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    log = (folder / "ngspice.log").read_text(errors="replace") if (folder / "ngspice.log").exists() else ""
    bad = FATAL.search(log)
    if done.returncode or bad:
        raise BenchError(f"{folder}: ngspice failed (exit {done.returncode}): {bad[0] if bad else ''}")
    figures = {}
    for name, value in FIGURE.findall(log):
        try:
            figures[name] = float(value)
        except ValueError:
            raise BenchError(f"{folder}: {name} printed as {value!r}")
    return figures


def need(figures, names, folder):
    missing = [n for n in names if n not in figures]
    if missing:
        raise BenchError(f"{folder}: no value for {', '.join(missing)}")
    return [figures[n] for n in names]


def main():
    work = Path(env("SIGNOFF_DIR"))
    cm_a, cm_b, drift_a, drift_b = need(run(work / "cm", "cmp_trip_cm.sp"),
                                        ["cm_a", "cm_b", "drift_a", "drift_b"], work / "cm")
    trips = run(work / "trip", "cmp_trip.sp", f".param cma={cm_a:.6f} cmb={cm_b:.6f}")
    hi_a, lo_a, hi_b, lo_b, fhi, fmid, flo, static = need(
        trips, ["hi_a", "lo_a", "hi_b", "lo_b", "fhi_mv", "fmid_mv", "flo_mv", "static_ua"], work / "trip")

    # each stage pair's figures follow the common mode it ran at: opamp 1's, then opamp 3's
    for name, value in [("cmp_cm_v", cm_a), ("cmp_cm_drift_mv", drift_a), ("hi_mv", hi_a), ("lo_mv", lo_a),
                        ("cmp_cm_v", cm_b), ("cmp_cm_drift_mv", drift_b), ("hi_mv", hi_b), ("lo_mv", lo_b),
                        ("fhi_mv", fhi), ("fmid_mv", fmid), ("flo_mv", flo), ("static_ua", static)]:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
