"""Short tests of the tone comparison's inputs: the codes file of the tone bench, the ideal quantiser and
the noise-free copy of a parameter file, each with a known answer, and files that must fail."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("tone_compare", ROOT / "benches/tone_compare.py")
tone_compare = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tone_compare)
CompareError = tone_compare.CompareError

SETTINGS = "# record 3 cycles 1 frequency_hz 1e6 amplitude_v 0.25 phase_deg 90 period_s 5e-08 first 2\n"


def write(tmp_path, text):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    return path


def test_reads_settings_and_codes(tmp_path):
    settings, rows = tone_compare.read_codes(write(tmp_path, "# a title\n" + SETTINGS + "0 1e-7 12\n1 1.5e-7 200\n"
                                                   "2 2e-7 255\n"))
    assert settings["cycles"] == 1 and settings["first"] == 2 and settings["amplitude_v"] == 0.25
    assert rows == [(1e-7, 12), (1.5e-7, 200), (2e-7, 255)]


@pytest.mark.parametrize("body", [
    "0 1e-7 12\n1 1.5e-7 200\n",                     # short of the record
    "0 1e-7 12\n2 1.5e-7 200\n1 2e-7 3\n",           # out of order
    "0 1e-7 12\n1 1.5e-7 256\n2 2e-7 3\n",           # not a code
    "0 1e-7 12\n1 1.5e-7 x\n2 2e-7 3\n",             # garbled
    "0 1e-7 12 4\n1 1.5e-7 2\n2 2e-7 3\n",           # a column too many
])
def test_bad_codes_fail(tmp_path, body):
    with pytest.raises(CompareError):
        tone_compare.read_codes(write(tmp_path, SETTINGS + body))


def test_missing_or_garbled_settings_fail(tmp_path):
    with pytest.raises(CompareError):
        tone_compare.read_codes(write(tmp_path, "0 1e-7 12\n1 1.5e-7 200\n2 2e-7 3\n"))
    with pytest.raises(CompareError):
        tone_compare.read_codes(write(tmp_path, SETTINGS.replace("cycles 1", "cycles one") + "0 1e-7 12\n"))
    with pytest.raises(CompareError):
        tone_compare.read_codes(tmp_path / "absent.txt")


def test_ideal_quantiser_sign_and_scale():
    settings = {"amplitude_v": 0.25, "frequency_hz": 1e6, "phase_deg": 90.0}
    # 0.25 V at the peak is code 192, -0.25 V half a period later is code 64, clamped at full scale
    assert list(tone_compare.ideal_codes(settings, [0.0, 0.5e-6])) == [192, 64]
    assert list(tone_compare.ideal_codes(dict(settings, amplitude_v=0.7), [0.0, 0.5e-6])) == [255, 0]
    assert tone_compare.ideal_codes(settings, [0.25e-6 - 1e-9, 0.25e-6 + 1e-9]).tolist() == [128, 127]


def test_noise_off_zeroes_every_noise_line(tmp_path):
    names = ["vn_s"] + [f"vn{j}" for j in range(1, 7)]
    source = tmp_path / "a.params"
    source.write_text("# header\ngain1 2.01\n" + "".join(f"{n}  3.5e-4\n" for n in names) + "vos1 1e-3\n")
    text = tone_compare.noise_off(source, tmp_path / "b.params").read_text()
    assert "gain1 2.01" in text and "vos1 1e-3" in text
    assert all(f"{n}  0\n" in text for n in names)
    source.write_text("gain1 2\nvn_s 1e-4\n")
    with pytest.raises(CompareError):
        tone_compare.noise_off(source, tmp_path / "c.params")
