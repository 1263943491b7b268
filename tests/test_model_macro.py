"""weipa_model_macro in Icarus and Verilator: the self-checking bench (tests/model/weipa_model_macro_tb.sv)
with its $error lines counted case by case, the integrator's example bench built with the commands of
doc/model_macro.rst, and the operating conditions of that document against the wrapper's defaults."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LIST = ROOT / "model/weipa_model.f"
MACRO = ROOT / "model/weipa_model_macro.sv"
BENCH = ROOT / "tests/model/weipa_model_macro_tb.sv"
EXAMPLE = ROOT / "tests/model/weipa_model_macro_example.sv"
DOC = ROOT / "doc/model_macro.rst"
CASES = ROOT / "tests/cases"

# two compile jobs at most and no -march=native, as in `make model`
VERILATOR = ["verilator", "--binary", "--timing", "--no-sched-zero-delay", "-O2", "-j", "2"]
ERROR_LIMIT = "+verilator+error+limit+100"

CASE_ORDER = ["tied_pin", "power_up", "full_scale", "ibias", "vcm_glitch", "swapped", "input_cm", "frame_gap", "seeds"]
# each case's $error lines: one a line, with the words that line must hold
EXPECTED_ERRORS = {
    "tied_pin": [["IBIAS at 0.00 uA"]],
    "ibias": [["IBIAS at 0.00 uA"]],
    "vcm_glitch": [["VCM at 0.500 V"]],
    "swapped": [["VREFP at 0.650 V", "VREFN at 1.150 V", "references swapped"]],
    "input_cm": [["input common mode", "at 1.000 V"]],
}


def sources():
    files = [ROOT / line for line in LIST.read_text().split()]
    return files if MACRO in files else files + [MACRO]


def require(tool):
    assert shutil.which(tool), f"{tool} is not on PATH"


def noisy_params(text):
    # the rough converter with its sampler noise raised to about 1 LSB rms
    lines = text.splitlines()
    hits = [i for i, line in enumerate(lines) if line.split()[:1] == ["vn_s"]]
    assert len(hits) == 1, "rough.params has no single vn_s line"
    lines[hits[0]] = "vn_s      4e-3"
    return "\n".join(lines) + "\n"


def prepare(folder):
    shutil.copy(CASES / "ideal.params", folder / "ideal.params")
    (folder / "noisy.params").write_text(noisy_params((CASES / "rough.params").read_text()))


def build(simulator, top, files, folder, cwd=ROOT):
    if simulator == "icarus":
        require("iverilog")
        binary = folder / f"{top}.vvp"
        command = ["iverilog", "-g2012", "-s", top, "-o", str(binary), *map(str, files)]
        run_command = ["vvp", "-n", str(binary)]
    else:
        require("verilator")
        binary = folder / "obj" / f"V{top}"
        command = [*VERILATOR, "--top-module", top, "-Mdir", str(folder / "obj"), *map(str, files)]
        run_command = [str(binary), ERROR_LIMIT]
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=900)
    assert result.returncode == 0 and binary.exists(), result.stdout[-4000:] + result.stderr[-4000:]
    return run_command


@pytest.fixture(scope="module", params=["icarus", "verilator"])
def bench_log(request, tmp_path_factory):
    folder = tmp_path_factory.mktemp(f"macro_{request.param}")
    prepare(folder)
    command = build(request.param, "weipa_model_macro_tb", [*sources(), BENCH], folder)
    result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                            timeout=600)
    assert result.returncode == 0, result.stdout[-4000:]
    return request.param, result.stdout


def split_cases(log):
    cases, current = {}, None
    for line in log.splitlines():
        match = re.fullmatch(r"case (\w+)", line.strip())
        if match:
            current = match.group(1)
            assert current not in cases, f"case {current} twice"
            cases[current] = []
        elif current is not None:
            cases[current].append(line)
    return cases


def error_lines(lines):
    return [line for line in lines if "weipa_model_macro: " in line and re.search(r"error", line, re.I)]


def test_bench_checks_pass(bench_log):
    simulator, log = bench_log
    assert "FAIL" not in log, "\n".join(line for line in log.splitlines() if "FAIL" in line)
    summary = re.findall(r"^weipa_model_macro_tb: (\d+) checks, (\d+) failures$", log, re.M)
    assert len(summary) == 1, f"{simulator}: no summary line"
    checks, failures = map(int, summary[0])
    assert failures == 0
    # 174 reads, each four to seven checks, in both simulators
    assert checks >= 800, f"{simulator}: only {checks} checks ran"


def test_bench_errors_one_per_excursion(bench_log):
    simulator, log = bench_log
    cases = split_cases(log)
    assert list(cases) == CASE_ORDER, f"{simulator}: cases {list(cases)}"
    for case, lines in cases.items():
        found = error_lines(lines)
        expected = EXPECTED_ERRORS.get(case, [])
        assert len(found) == len(expected), f"{simulator}, {case}: {found}"
        for line, words in zip(found, expected):
            assert all(word in line for word in words), f"{simulator}, {case}: {line}"


def test_bench_goes_on_after_errors(bench_log):
    # the frame gap's and the seeds' checks run after the last $error, and the summary closes the run
    simulator, log = bench_log
    lines = log.splitlines()
    errors = set(error_lines(lines))
    last_error = max(i for i, line in enumerate(lines) if line in errors)
    after = lines[last_error:]
    assert "case frame_gap" in after and "case seeds" in after, simulator
    assert any(line.startswith("weipa_model_macro_tb: ") for line in after), simulator


def test_noisy_copy_raises_only_vn_s():
    text = (CASES / "rough.params").read_text()
    noisy = noisy_params(text)
    changed = [(a, b) for a, b in zip(text.splitlines(), noisy.splitlines()) if a != b]
    assert len(changed) == 1 and changed[0][1] == "vn_s      4e-3"
    with pytest.raises(AssertionError):
        noisy_params(text.replace("vn_s", "vn_x"))


# --- the integrator's example, built as doc/model_macro.rst says, from the top of the repository ---

def doc_commands():
    text = DOC.read_text()
    icarus = re.findall(r"^\s+(iverilog .*)$", text, re.M)
    verilator = re.findall(r"^\s+(verilator .*)$", text, re.M)
    assert len(icarus) == 1 and len(verilator) == 1, "doc/model_macro.rst needs one command for each simulator"
    return icarus[0], verilator[0]


def test_doc_commands_are_the_tested_ones():
    icarus, verilator = doc_commands()
    assert icarus.split("&&")[0].split() == ["iverilog", "-g2012", "-f", "model/weipa_model.f", "my_bench.sv"]
    build_words = verilator.split("&&")[0].split()
    assert build_words[:len(VERILATOR)] == VERILATOR
    assert ERROR_LIMIT in verilator.split("&&")[1]


@pytest.mark.parametrize("simulator", ["icarus", "verilator"])
def test_example_bench(simulator, tmp_path):
    # the documented command line with the example bench in place of my_bench.sv and its outputs in tmp_path
    icarus, verilator = doc_commands()
    if simulator == "icarus":
        require("iverilog")
        words = icarus.split("&&")[0].split()[1:-1]
        result = subprocess.run(["iverilog", *words, "-o", str(tmp_path / "a.out"), str(EXAMPLE)], cwd=ROOT,
                                capture_output=True, text=True)
        assert result.returncode == 0, result.stderr
        run_command = ["vvp", "-n", str(tmp_path / "a.out")]
    else:
        require("verilator")
        words = [w for w in verilator.split("&&")[0].split()[1:-1] if w != "--top-module" and w != "my_bench"]
        result = subprocess.run(["verilator", *words, "--top-module", EXAMPLE.stem, "-Mdir", str(tmp_path / "obj"),
                                 str(EXAMPLE)], cwd=ROOT, capture_output=True, text=True, timeout=900)
        assert result.returncode == 0, result.stdout[-4000:] + result.stderr[-4000:]
        run_command = [str(tmp_path / "obj" / f"V{EXAMPLE.stem}"), ERROR_LIMIT]
    result = subprocess.run(run_command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                            timeout=120)
    assert result.returncode == 0, result.stdout
    assert re.findall(r"^code (\d+)$", result.stdout, re.M) == ["179"] * 4, result.stdout
    assert not re.search(r"error", result.stdout, re.I), result.stdout


# --- the operating conditions: the document's table against the wrapper's defaults ---

def wrapper_defaults():
    text = MACRO.read_text()
    return {name: float(value) for name, value in
            re.findall(r"parameter real\s+(\w+)\s*=\s*([-+0-9.eE]+)", text)}


def doc_conditions():
    # rows of the operating conditions table: pin, minimum, maximum, unit, parameter names
    rows = re.findall(r"^(\S.*?)\s{2,}([-0-9.]+)\s+([-0-9.]+)\s+(V|uA)\s+(\w+_MIN), (\w+_MAX)\s*$", DOC.read_text(),
                      re.M)
    assert len(rows) == 5, f"doc/model_macro.rst: {len(rows)} operating condition rows"
    return rows


def test_doc_conditions_match_wrapper():
    defaults = wrapper_defaults()
    for pin, low, high, unit, low_name, high_name in doc_conditions():
        scale = 1e-6 if unit == "uA" else 1.0
        assert defaults[low_name] == pytest.approx(float(low) * scale, rel=1e-12), pin
        assert defaults[high_name] == pytest.approx(float(high) * scale, rel=1e-12), pin
    assert defaults["RECOVERY"] > 0.0
