"""kr_ctrl code edges and reset dwell in Icarus (tests/rtl/tb_kr_ctrl_r4.sv)."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "kr_ctrl.sv", ROOT / "tests" / "rtl" / "tb_kr_ctrl_r4.sv"]

# Case name and expected code. A crossing during count N reads N, and a comparator that is already high
# when the count starts (first synchronised high sample at count 0 or 1) reads 0.
CODE_CASES = {
    "cmp_high_through_reset": 0,
    "first_sample_at_count_0": 0,
    "first_sample_at_count_1": 0,
    "rise_at_count_0": 0,
    "rise_at_count_1": 1,
    "rise_at_count_2": 2,
    "rise_at_count_253": 253,
    "rise_at_count_254": 254,
    "rise_at_count_255": 255,
    "never_rises": 255,
    "dark_frame": 100,
    "back_to_back_1": 100,
    "back_to_back_2": 100,
    "back_to_back_3": 100,
    "back_to_back_4": 100,
    "restart_mid_count": 100,
    "reset_mid_count": 100,
}
OTHER_CASES = ["reset_outputs", "gain_decode", "done_one_clock"]

CASE_LINE = re.compile(r"^case (\w+): (PASS|FAIL) \((.*)\)$")
SUMMARY_LINE = re.compile(r"^(\d+) passed, (\d+) failed$")
DWELL_LINE = re.compile(r"^dwell parameter (\d+) clocks$")


# The single channel, and a column of four whose channels share one comparator
@pytest.fixture(scope="module", params=[1, 4], ids=["channel", "column"])
def bench(request, tmp_path_factory):
    """Compiles and runs the bench once for each size; returns its case lines and summary."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed, so the kr_ctrl bench cannot run")

    work = tmp_path_factory.mktemp("kr_ctrl_r4")
    image = work / "tb_kr_ctrl_r4.vvp"
    compiled = subprocess.run(
        ["iverilog", "-g2012", f"-Ptb_kr_ctrl_r4.CHANNELS={request.param}", "-o", str(image),
         *map(str, SOURCES)],
        capture_output=True, text=True, timeout=120)
    assert compiled.returncode == 0, compiled.stderr

    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300, cwd=work)
    assert run.returncode == 0, run.stdout + run.stderr

    cases = {}
    summary = None
    dwell = None
    for line in run.stdout.splitlines():
        line = line.strip()
        match = DWELL_LINE.match(line)
        if match:
            dwell = int(match.group(1))
        match = CASE_LINE.match(line)
        if match:
            name, verdict, detail = match.groups()
            assert name not in cases, f"case {name} printed twice"
            cases[name] = (verdict, detail)
        match = SUMMARY_LINE.match(line)
        if match:
            summary = (int(match.group(1)), int(match.group(2)))
    return cases, summary, run.stdout, dwell


@pytest.mark.parametrize("name", list(CODE_CASES))
def test_code_case(bench, name):
    cases, _, output, _ = bench
    assert name in cases, f"case {name} missing from the bench output:\n{output}"
    verdict, detail = cases[name]
    code = re.search(r"code (\d+), expected (\d+)", detail)
    assert code, detail
    assert int(code.group(2)) == CODE_CASES[name], f"the bench expects {code.group(2)} for {name}"
    assert int(code.group(1)) == CODE_CASES[name], detail
    assert verdict == "PASS", detail


@pytest.mark.parametrize("name", OTHER_CASES)
def test_other_case(bench, name):
    cases, _, output, _ = bench
    assert name in cases, f"case {name} missing from the bench output:\n{output}"
    verdict, detail = cases[name]
    assert verdict == "PASS", detail


def test_dwell_exactly_before_count_0(bench):
    """ramp_rst is high for exactly kr_ctrl's dwell parameter between the start and count 0."""
    cases, _, output, dwell = bench
    assert dwell is not None, f"the bench printed no dwell parameter:\n{output}"
    assert dwell >= 64, "a dwell under 64 clocks cannot cover the level's recovery"
    for name in CODE_CASES:
        held = re.search(r"dwell (\d+) clocks", cases[name][1])
        assert held and int(held.group(1)) == dwell, f"{name}: {cases[name][1]}"


def test_summary(bench):
    cases, summary, output, _ = bench
    assert summary is not None, f"no summary line:\n{output}"
    assert summary == (len(CODE_CASES) + len(OTHER_CASES), 0), output
    assert summary[0] + summary[1] == len(cases)
