import dataclasses
import shutil

import pytest

from benches import logic
from kilnread import model, trim


@pytest.fixture(scope="module")
def transfer():
    nominal = model.nominal()
    result = trim.trim(nominal)
    return logic.Transfer(nominal, result.rtrim, result.otrim)


@pytest.fixture(scope="module")
def rows(transfer):
    return logic.vectors(transfer)


@pytest.fixture(autouse=True)
def tools():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed, so the logic bench cannot run")


def pick(rows, *names):
    by_name = {row.name: row for row in rows}
    return [by_name[name] for name in names]


# Reading the benches' output

def test_figures_read_whole_numbers():
    text = "vectors = 12\nmismatch x: code 3, expected 4\nerrors = 1\nchecks = 12\n"
    assert logic.figures(text, ("errors", "checks")) == {"errors": 1, "checks": 12}


@pytest.mark.parametrize("text", [
    "checks = 12\n",
    "errors =\nchecks = 12\n",
    "errors = x\nchecks = 12\n",
    "errors = 0.5\nchecks = 12\n",
    "errors = 0\nerrors = 0\nchecks = 12\n",
])
def test_missing_or_garbled_line_fails(text):
    with pytest.raises(logic.LogicError):
        logic.figures(text, ("errors", "checks"))


def test_vvp_runtime_error_fails(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text('module broken; initial begin $display("VVP ERROR: made up"); '
                      '$display("errors = 0"); $finish; end endmodule\n')
    with pytest.raises(logic.LogicError, match="trouble"):
        logic.simulate([source], tmp_path, "broken")


def test_failed_compile_fails(tmp_path):
    source = tmp_path / "bad.sv"
    source.write_text("module bad; initial begin foo end endmodule\n")
    with pytest.raises(logic.LogicError, match="iverilog failed"):
        logic.simulate([source], tmp_path, "bad")


def test_garbled_bench_line_fails(tmp_path, monkeypatch):
    source = tmp_path / "garbled.sv"
    source.write_text('module garbled; initial begin $display("vectors = 1"); $display("errors = none"); '
                      '$display("checks = 1"); $finish; end endmodule\n')
    monkeypatch.setattr(logic, "LOGIC_SOURCES", [source])
    with pytest.raises(logic.LogicError, match="errors has no number"):
        logic.run_logic(tmp_path / "vectors.txt", tmp_path, 1)


def test_missing_vector_file_fails(tmp_path):
    with pytest.raises(logic.LogicError, match="vvp failed"):
        logic.run_logic(tmp_path / "absent.txt", tmp_path, 1)


def test_short_vector_file_fails(tmp_path, transfer, rows):
    chosen = pick(rows, "code1_gain7_lit", "code254_gain0_dark")
    path = tmp_path / "vectors.txt"
    logic.write_vectors(chosen, path, transfer)
    with pytest.raises(logic.LogicError, match="read 2 vector rows of 3"):
        logic.run_logic(path, tmp_path, 3)


def test_run_without_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as stop:
        logic.main([])
    assert stop.value.code not in (None, 0)


# The vectors

def test_vectors_cover_the_cases(rows):
    assert len(rows) >= 256
    for gain in range(8):
        for code in (0, 1, 2, 253, 254, 255):
            for lit, register in enumerate(("dark", "lit")):
                row = pick(rows, f"code{code}_gain{gain}_{register}")[0]
                assert (row.gain, row.lit, row.code) == (gain, lit, code)
    behaviours = {row.behaviour for row in rows}
    assert behaviours == {"follow", "high", "never"}
    assert {row.then for row in rows} == {"end", "dwell", "count", "flush"}
    assert any(row.then == "end" and row.at == 0 for row in rows)


def test_crossings_stay_clear_of_clock_edges(rows):
    for row in rows:
        if row.behaviour != "follow" or row.name.startswith("edge_after"):
            continue
        crossing = row.crossings[row.gain]
        if crossing <= 0:
            continue
        fraction = crossing % logic.CLOCK_PS / logic.CLOCK_PS
        assert logic.MARGIN <= fraction <= 1 - logic.MARGIN, row.line()


def test_placed_voltage_crosses_mid_count(transfer):
    for gain in (0, 7):
        for code in (1, 100, 254):
            vdet = transfer.place(code, gain)
            assert transfer.position(vdet, gain) == pytest.approx(code + 0.5, abs=1e-6)
            assert transfer.code(vdet, gain) == code


def test_cut_near_the_crossing_is_refused():
    conversion = logic.Conversion("too_near", 7, 1, then="count", at=52)
    with pytest.raises(logic.LogicError):
        logic.latched(conversion, 50.5)
    assert logic.latched(dataclasses.replace(conversion, at=60), 50.5)
    assert not logic.latched(dataclasses.replace(conversion, at=49), 50.5)


# The benches

def test_bench_passes_its_own_vectors(tmp_path, transfer, rows):
    chosen = pick(rows, "code0_gain0_dark", "code255_gain7_lit", "frame112_gain3_lit", "never_fires_dark")
    path = tmp_path / "vectors.txt"
    logic.write_vectors(chosen, path, transfer)
    assert logic.run_logic(path, tmp_path, 4) == {"vectors": 4, "errors": 0, "checks": 4}


def test_wrong_expected_code_is_an_error(tmp_path, transfer, rows):
    chosen = pick(rows, "code0_gain0_dark", "code255_gain7_lit", "frame112_gain3_lit", "never_fires_dark")
    chosen[2] = dataclasses.replace(chosen[2], code=chosen[2].code + 1)
    path = tmp_path / "vectors.txt"
    logic.write_vectors(chosen, path, transfer)
    result = logic.run_logic(path, tmp_path, 4)
    assert result["errors"] == 1
    assert result["checks"] == 4
    log = (tmp_path / "tb_kr_ctrl_logic.log").read_text()
    assert "mismatch frame112_gain3_lit: code 112, expected 113" in log


def test_reset_test_passes(tmp_path):
    result = logic.run_reset(tmp_path)
    assert result["unknown_outputs"] == 0
    assert result["sampled_bits"] > 1000


def test_reset_test_sees_a_register_without_reset(tmp_path, monkeypatch):
    text = logic.RTL.read_text()
    line = "      code_lit   <= '0;\n"
    assert text.count(line) == 1
    copy = tmp_path / "kr_ctrl.sv"
    copy.write_text(text.replace(line, ""))
    monkeypatch.setattr(logic, "RESET_SOURCES", [logic.BENCHES / "tb_kr_ctrl_reset.sv", copy])
    assert logic.run_reset(tmp_path)["unknown_outputs"] > 0
