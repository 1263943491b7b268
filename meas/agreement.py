"""The model against the transistors on the same stimulus: codes in LSB over the staircase and over each
part of the adc run, and stages 1 and 2's decoded values d * Vref / 2 + r / 2 in mV at every step and
carry read, as the converter's input decoded through stage 1 and through stages 1 and 2 (a
decoded value is continuous across a digit flip, so a model whose comparator trips a few mV from the
transistors' still agrees); over the over-range sequence the codes and stages 1 to 3's residues referred
to the input, in LSB.

From the release to the first level the input is held, and a code more than UNSETTLED LSB from the code
that the same simulation gives at the last of those periods is unsettled: the bias and the
clock generator are still starting. Two unsettled codes agree; an unsettled code against a settled one
counts its whole gap, so a model that settles earlier or later than the transistors fails.

Each part of the adc run is a range of sample periods: release (from the release to the first level),
steps, carries and over. measured and codes are the transistors' and the model's code of every period;
reads and stages their ((d1, r1), (d2, r2), (d3, r3)) of every period."""
from .staircase import worst
from .transfer import LSB, decoded_input
from .wave import MeasureError

PARTS = ("release", "steps", "carries", "over")
UNSETTLED = 1


def release_gaps(measured, codes, periods):
    """Each period's gap in LSB between the model's code and the transistors' while the input is held."""
    settled_t, settled_m = measured[periods[-1]], codes[periods[-1]]
    gaps = []
    for p in periods:
        loose_t = abs(measured[p] - settled_t) > UNSETTLED
        loose_m = abs(codes[p] - settled_m) > UNSETTLED
        gaps.append(0 if loose_t and loose_m else codes[p] - measured[p])
    return gaps


def stair_gap(measured, codes):
    """The worst gap in LSB between the model's code and the transistors' over a staircase."""
    if len(measured) != len(codes) or not measured:
        raise MeasureError(f"agreement: {len(codes)} model codes for {len(measured)} transistor codes")
    return abs(worst([m - t for m, t in zip(codes, measured)])[0])


def figures(spans, measured, reads, codes, stages):
    """release_agree_lsb, over_agree_lsb and decoded_err_mv of the adc run (parts PARTS)."""
    missing = [name for name in PARTS if name not in spans or len(spans[name]) == 0]
    if missing:
        raise MeasureError(f"agreement: no periods for {', '.join(missing)}")
    periods = max(max(span) for span in spans.values()) + 1
    for name, values in (("transistor codes", measured), ("transistor reads", reads), ("model codes", codes),
                         ("model stages", stages)):
        if len(values) < periods:
            raise MeasureError(f"agreement: {len(values)} {name} for {periods} periods")
    gap = [codes[p] - measured[p] for p in range(periods)]
    release = release_gaps(measured, codes, list(spans["release"]))
    decoded_gaps = [(model - transistors) * 1e3 for name in ("steps", "carries") for p in spans[name]
                    for model, transistors in zip(decoded_input(stages[p][:2]), decoded_input(reads[p][:2]))]
    # over-range: the codes, and stages 1 to 3's residues referred to the input (a stage at its swing sets
    # the start of the next sample)
    over = [gap[p] for p in spans["over"]]
    over += [(stages[p][k][1] - reads[p][k][1]) / 2 ** (k + 1) / LSB for p in spans["over"]
             for k in range(min(len(stages[p]), len(reads[p])))]
    return {
        "release_agree_lsb": abs(worst(release)[0]),
        "over_agree_lsb": abs(worst(over)[0]),
        "decoded_err_mv": abs(worst(decoded_gaps)[0]),
    }
