"""cmp_trip bench (command): comparator trip points with the comparators' inputs at the switched output
common mode of the opamps that drive them, measured in the same corner first."""
import sys
from pathlib import Path

from converter import BenchError, env, need, run_deck


def main():
    work = Path(env("SIGNOFF_DIR"))
    cm_a, cm_b, drift_a, drift_b = need(run_deck(work / "cm", "cmp_trip_cm.sp"),
                                        ["cm_a", "cm_b", "drift_a", "drift_b"], work / "cm")
    # +-30 mV (stages) and +-60 mV (flash) hold every trip point seen at any corner (within 20 mV of its
    # threshold) with 10 mV to spare, at 2 and 4 mV a clock
    trips = run_deck(work / "trip", "cmp_trip.sp",
                     f".param cma={cm_a:.6f} cmb={cm_b:.6f} hs=0.03 hf=0.06 tr0=0.2u tr1=1.7u")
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
