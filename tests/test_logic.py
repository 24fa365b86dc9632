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


@pytest.fixture(scope="module")
def column_rows(transfer):
    return logic.vectors(transfer, logic.COLUMN)


def pick(rows, *names):
    by_name = {row.name: row for row in rows}
    return [by_name[name] for name in names]


def pick_column(rows, *names):
    """Every channel's row of each named conversion, in channel order; a name ending in _ takes the one
    conversion that it begins."""
    chosen = []
    for name in names:
        if name.endswith("_"):
            full = {row.name for row in rows if row.name.startswith(name)}
            assert len(full) == 1, name
            name = full.pop()
        found = [row for row in rows if row.name == name]
        assert len(found) == logic.COLUMN, name
        chosen += found
    return chosen


def conversions_of(rows):
    """{name: rows} of a column's vector rows, which come in groups of COLUMN."""
    grouped = {}
    for start in range(0, len(rows), logic.COLUMN):
        group = rows[start:start + logic.COLUMN]
        assert len({row.name for row in group}) == 1
        grouped[group[0].name] = group
    return grouped


def crossing_count(row):
    crossing = row.crossings[row.gain]
    return None if crossing < 0 else crossing // logic.CLOCK_PS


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


@pytest.mark.parametrize("line", ["        lit_code  <= '0;\n", "        written   <= 1'b0;\n"])
@pytest.mark.parametrize("channels", [1, logic.COLUMN])
def test_reset_test_sees_a_register_without_reset(tmp_path, monkeypatch, line, channels):
    text = logic.RTL.read_text()
    assert text.count(line) == 1
    copy = tmp_path / "kr_ctrl.sv"
    copy.write_text(text.replace(line, ""))
    monkeypatch.setattr(logic, "RESET_SOURCES", [logic.BENCHES / "tb_kr_ctrl_reset.sv", copy])
    assert logic.run_reset(tmp_path, channels)["unknown_outputs"] > 0


# The column

def test_column_vectors_hold_every_single_channel_case(rows, column_rows):
    grouped = conversions_of(column_rows)
    for row in rows:
        assert [(one.code, one.behaviour, one.crossings) for one in grouped[row.name]] == \
            [(row.code, row.behaviour, row.crossings)] * logic.COLUMN


def test_column_vectors_cross_on_the_same_clock(column_rows):
    grouped = conversions_of(column_rows)
    for gain in (0, 7):
        for code in logic.SAME_CLOCK_CODES:
            group = grouped[f"same_clock_code{code}_gain{gain}"]
            assert {crossing_count(row) for row in group} == {code}
            assert len({row.crossings[gain] for row in group}) == logic.COLUMN
            assert {row.code for row in group} == {code}


def test_column_vectors_cross_in_every_order(column_rows):
    for gain in (0, 7):
        orders = set()
        for name, group in conversions_of(column_rows).items():
            if name.startswith("order_") and f"_gain{gain}_" in name:
                counts = [crossing_count(row) for row in group]
                assert len(set(counts)) == logic.COLUMN and [row.code for row in group] == counts
                orders.add(tuple(sorted(range(logic.COLUMN), key=counts.__getitem__)))
        assert len(orders) == 24


def test_column_vectors_hold_one_channel_high_and_one_never_firing(column_rows):
    grouped = conversions_of(column_rows)
    for channel in range(logic.COLUMN):
        high = grouped[f"high_channel{channel}_{('dark', 'lit')[channel % 2]}"]
        never = grouped[f"never_channel{channel}_{('dark', 'lit')[channel % 2]}"]
        assert [row.behaviour == "high" for row in high] == [other == channel for other in range(logic.COLUMN)]
        assert [row.behaviour == "never" for row in never] == [other == channel for other in range(logic.COLUMN)]
        assert high[channel].code == 0 and never[channel].code == 255
        assert all(row.behaviour == "follow" and 0 < row.code < 255 for row in high + never
                   if row is not high[channel] and row is not never[channel])


def test_column_cut_keeps_the_codes_of_channels_not_yet_latched(column_rows):
    names = list(conversions_of(column_rows))
    place = names.index("column_cut_count100")
    before = [row for row in column_rows[:place * logic.COLUMN] if row.lit == 1][-logic.COLUMN:]
    cut = conversions_of(column_rows)["column_cut_count100"]
    assert [row.code for row in cut] == [30, 86, before[2].code, before[3].code]
    assert [crossing_count(row) for row in cut] == [30, 86, 143, 200]


def test_column_bench_passes_its_own_vectors(tmp_path, transfer, column_rows):
    chosen = pick_column(column_rows, "code0_gain0_dark", "same_clock_code255_gain7", "order_3120_gain0_",
                         "high_channel2_dark", "never_channel1_lit", "over_range_channel3_dark",
                         "mixed_back_to_back_1")
    path = tmp_path / "vectors.txt"
    logic.write_vectors(chosen, path, transfer, logic.COLUMN)
    assert logic.run_logic(path, tmp_path, len(chosen), logic.COLUMN) == {
        "vectors": len(chosen), "errors": 0, "checks": len(chosen) // logic.COLUMN}


def test_column_wrong_expected_code_is_an_error(tmp_path, transfer, column_rows):
    chosen = pick_column(column_rows, "order_0123_gain7_dark", "order_3210_gain7_lit")
    chosen[6] = dataclasses.replace(chosen[6], code=chosen[6].code + 1)
    path = tmp_path / "vectors.txt"
    logic.write_vectors(chosen, path, transfer, logic.COLUMN)
    result = logic.run_logic(path, tmp_path, 8, logic.COLUMN)
    assert (result["errors"], result["checks"]) == (1, 2)
    log = (tmp_path / "tb_kr_ctrl_logic_c4.log").read_text()
    expected = chosen[6].code
    assert f"mismatch order_3210_gain7_lit: channel 2 code {expected - 1}, expected {expected}" in log


def test_column_file_of_broken_conversions_fails(tmp_path, transfer, column_rows):
    path = tmp_path / "vectors.txt"
    logic.write_vectors(pick_column(column_rows, "order_0123_gain7_dark")[:3], path, transfer, logic.COLUMN)
    with pytest.raises(logic.LogicError, match="vvp failed"):
        logic.run_logic(path, tmp_path, 3, logic.COLUMN)


@pytest.mark.parametrize("mistake, wanted", [
    (("cmp_meta <= cmp[channel];", "cmp_meta <= cmp[0];"), "channel"),
    (("if (code_write) written <= 1'b1;", "if (hit) written <= 1'b1;"), "latched at clock"),
    (("else if (start) written <= 1'b0;", ""), "latched"),
])
def test_column_bench_catches_a_slip(tmp_path, transfer, column_rows, monkeypatch, mistake, wanted):
    text = logic.RTL.read_text()
    assert text.count(mistake[0]) == 1
    copy = tmp_path / "kr_ctrl.sv"
    copy.write_text(text.replace(*mistake))
    monkeypatch.setattr(logic, "LOGIC_SOURCES", [*logic.LOGIC_SOURCES[:2], copy])
    chosen = pick_column(column_rows, "order_1302_gain7_", "never_channel3_lit", "order_2031_gain0_")
    path = tmp_path / "vectors.txt"
    logic.write_vectors(chosen, path, transfer, logic.COLUMN)
    assert logic.run_logic(path, tmp_path, len(chosen), logic.COLUMN)["errors"] > 0
    assert wanted in (tmp_path / "tb_kr_ctrl_logic_c4.log").read_text()


def test_column_reset_test_passes(tmp_path):
    result = logic.run_reset(tmp_path, logic.COLUMN)
    assert result["unknown_outputs"] == 0
    assert result["sampled_bits"] > 4 * 1000


def test_both_sizes_run_and_add_up(tmp_path, transfer, capsys, monkeypatch):
    monkeypatch.setattr(logic.channel_model, "nominal", lambda: transfer.model)
    monkeypatch.setattr(logic.trim, "trim", lambda model: type("Trim", (), {"rtrim": transfer.rtrim,
                                                                              "otrim": transfer.otrim}))
    logic.main([str(tmp_path)])
    printed = logic.figures(capsys.readouterr().out, ("vectors", "errors", "checks", "column_checks"))
    single = len(logic.vectors(transfer))
    column = len(logic.vectors(transfer, logic.COLUMN))
    assert printed["vectors"] == single + column
    assert printed["column_checks"] == column // logic.COLUMN
    assert printed["checks"] == single + column // logic.COLUMN
    assert printed["errors"] == 0
