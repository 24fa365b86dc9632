"""kr_ctrl_cosim in Icarus, built as the product and with the short dwell (tests/rtl/tb_kr_ctrl_cosim_dwell.sv)."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "tests" / "rtl" / "tb_kr_ctrl_cosim_dwell.sv", ROOT / "rtl" / "kr_ctrl_cosim.sv",
           ROOT / "rtl" / "kr_ctrl.sv"]
KR_CTRL_DEFAULT = re.compile(r"parameter\s+int\s+DWELL_CLOCKS\s*=\s*(\d+)")


@pytest.fixture(scope="module")
def printed(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed, so the wrapper bench cannot run")
    work = tmp_path_factory.mktemp("kr_ctrl_cosim")
    image = work / "tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES)],
                              capture_output=True, text=True, timeout=120)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120, cwd=work)
    assert run.returncode == 0, run.stdout + run.stderr
    found = dict(re.findall(r"(?m)^(.*?) (-?\d+) clocks$", run.stdout))
    assert len(found) == 4, run.stdout
    return {name: int(value) for name, value in found.items()}


def test_the_product_build_keeps_kr_ctrl_s_own_dwell(printed):
    default = int(KR_CTRL_DEFAULT.search((ROOT / "rtl" / "kr_ctrl.sv").read_text())[1])
    assert printed["kr_ctrl dwell parameter"] == default
    assert printed["product fall after"] == default


def test_the_short_build_counts_its_own_dwell_before_count_0(printed):
    assert printed["short dwell fall after"] == printed["short dwell parameter"]
    assert 0 < printed["short dwell parameter"] < printed["kr_ctrl dwell parameter"]
