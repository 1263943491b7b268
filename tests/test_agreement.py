"""The agreement rows tell models apart: on a committed record of the adc bench's levels at tt (the
transistors' codes, digits and residues, tests/cases/adc_tt_record.txt, written by benches/adc.py), the
committed tt parameters meet every agreement row on those levels, and the ideal parameters of
tests/cases/ideal.params fail each one. The limits are read from signoff/weipa.toml. The staircase's
model_agreement row is not among them: an ideal quantiser meets it, which is why the others exist."""
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from meas.agreement import figures  # noqa: E402

RECORD = ROOT / "tests/cases/adc_tt_record.txt"
ROWS = {"decoded_agreement": "decoded_err_mv", "over_agreement": "over_agree_lsb",
        "release_agreement": "release_agree_lsb"}


def limits():
    rows = {}
    for text in ((ROOT / "signoff/weipa.toml").read_text(), (ROOT / "signoff/weipa.limits.toml").read_text()):
        rows.update({row["name"]: row for row in tomllib.loads(text).get("spec", [])})
    return {name: rows[name]["max"] for name in ROWS}


def record():
    levels, spans, measured, reads = [], {}, [], []
    for line in RECORD.read_text().split("\n"):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        assert len(words) == 10, line
        p, part = int(words[0]), words[1]
        assert p == len(levels), line
        spans.setdefault(part, []).append(p)
        levels.append(float(words[2]))
        measured.append(int(words[3]))
        reads.append(tuple((int(words[k]), float(words[k + 1])) for k in (4, 6, 8)))
    return levels, spans, measured, reads


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    from model import MODEL, quiet, run_model
    assert MODEL.exists(), "build/model/weipa_model_run is missing: make model"
    levels, spans, measured, reads = record()
    out = {}
    for name, params in (("tt", ROOT / "model/params/tt.params"), ("ideal", ROOT / "tests/cases/ideal.params")):
        folder = tmp_path_factory.mktemp(name)
        codes, stages = run_model(folder, quiet(params, folder / "quiet.params"), levels, with_stages=True)
        out[name] = figures(spans, measured, reads, codes, stages)
    return out


@pytest.mark.parametrize("row", sorted(ROWS))
def test_fitted_parameters_meet_the_row(runs, row):
    assert runs["tt"][ROWS[row]] <= limits()[row]


@pytest.mark.parametrize("row", sorted(ROWS))
def test_ideal_parameters_fail_the_row(runs, row):
    assert runs["ideal"][ROWS[row]] > limits()[row]
