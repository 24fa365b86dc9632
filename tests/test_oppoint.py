import re
import subprocess

import pytest

from kilnread import fit, oppoint, spice, static

TRUE_POINT = {"aout": 0.35, "level": 0.3, "inp": 0.21, "inn": 0.21, "nst1": 0.25, "nst2": 0.28, "nst3": 0.32,
              "pst1": 0.23, "pst2": 0.26, "pst3": 0.28}
FALSE_POINTS = {
    "aout above the supply": {"aout": 1.9},
    "aout below ground": {"aout": -0.05},
    "level at the rail (R23)": {"level": 2.53, "aout": 1.8},
    "level inside the rails but above 1 V": {"level": 1.2},
    "string node at hundreds of volts": {"nst1": 312.0},
    "string node far below ground": {"pst3": -250.0},
    "inputs apart with aout stuck": {"inp": 0.26, "aout": 1.75},
}


def circuit(point, prefix):
    """Nodes forced to the point, named as in the channel: prefix is "" for the plain decks, or "xdut." for
    the whole top, where the level lies on kilnread and the rest inside its channel instance."""
    strings = [f"v{node} {node} 0 {point[node]}" for node in ("nst1", "nst2", "nst3", "pst1", "pst2", "pst3")]
    inner = [f"v{node} {node} 0 {point[node]}" for node in ("aout", "inp", "inn")] + ["xnet 0 network"]
    level = [f"vlevel level 0 {point['level']}"]
    lines = ["* forced operating point", "vdda vdda 0 1.8", ".subckt network ground", *strings, ".ends network"]
    if prefix:
        lines += [".subckt channel ground", *inner, ".ends channel",
                  ".subckt top ground", *level, f"{spice.CHANNEL_INSTANCE} 0 channel", ".ends top", "xdut 0 top"]
    else:
        lines += level + inner
    return lines


def wild(tmp_path, point, prefix, control):
    deck = "\n".join(circuit(point, prefix) + [".control", "op", *control, "print wild", ".endc", ".end", ""])
    path = tmp_path / "point.spice"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True, text=True)
    found = re.findall(r"(?m)^wild = (\S+)", done.stdout)
    assert done.returncode == 0 and len(found) == 1, done.stdout + done.stderr
    return float(found[0])


def plain_deck_check():
    return [f"source {oppoint.SCRIPT}"]


def static_deck_check(linear):
    """The check lines of the static channel deck, taken from the deck that static_point writes."""
    decks = []

    def capture(deck, folder, name, wanted=(), tolerated=None):
        decks.append(deck)
        raise spice.SimulationError("captured")

    original = spice.run
    spice.run = capture
    try:
        with pytest.raises(spice.SimulationError):
            static.static_point("unused", "h.spice", "n.spice", vdet=0.0 if linear else 0.05)
    finally:
        spice.run = original
    control = decks[0].split(".control", 1)[1].split("if wild", 1)[0]
    return [line for line in control.splitlines() if line.startswith("let wild")]


def fit_check():
    return [line for line in fit.solve("point") if line.startswith("let wild")]


CHECKERS = {
    "plain decks (benches/op_check.ngs)": ("", plain_deck_check),
    "static channel deck": ("xdut.", lambda: static_deck_check(linear=True)),
    "model fit": ("", fit_check),
}


@pytest.mark.parametrize("checker", CHECKERS)
def test_true_point_passes(tmp_path, checker):
    prefix, control = CHECKERS[checker]
    assert wild(tmp_path, TRUE_POINT, prefix, control()) == 0


@pytest.mark.parametrize("case", FALSE_POINTS)
@pytest.mark.parametrize("checker", CHECKERS)
def test_every_checker_refuses_every_false_point(tmp_path, checker, case):
    prefix, control = CHECKERS[checker]
    assert wild(tmp_path, TRUE_POINT | FALSE_POINTS[case], prefix, control()) == 1


def test_over_full_scale_the_static_deck_lets_the_inputs_part(tmp_path):
    point = TRUE_POINT | {"inp": 0.26, "aout": 1.4}
    assert wild(tmp_path, point, "xdut.", static_deck_check(linear=False)) == 0
    assert wild(tmp_path, point | {"aout": 1.9}, "xdut.", static_deck_check(linear=False)) == 1


def test_committed_script_is_the_generated_one():
    assert oppoint.SCRIPT.read_text() == oppoint.script()


def test_every_deck_that_sources_the_check_creates_its_flag_first():
    # op_check.ngs sets const.wild, which ngspice sets only where the const plot already holds it
    for deck in sorted((spice.ROOT / "benches").glob("*.spice")):
        text = deck.read_text()
        if "op_check.ngs" not in text:
            continue
        if ".include channel.spice" in text:
            text = (spice.ROOT / "benches" / "channel.spice").read_text() + text
        first_control = text.split(".control", 1)[1]
        before = re.split(r"(?m)^\s*(op|ac|dc|tran|noise)\b", first_control)[0]
        assert re.search(r"(?m)^let wild = 0$", before), deck.name


def test_committed_rail_script_is_the_generated_one():
    assert oppoint.RAIL_SCRIPT.read_text() == oppoint.rail_script()


RAIL_POINTS = {
    "low rail, inputs apart": ({"aout": 0.02, "inp": 0.2, "inn": 0.21}, 1),
    "high rail, inputs apart": ({"aout": 1.75, "inp": 0.26}, 2),
    "inputs apart in mid range": ({"aout": 0.35, "inp": 0.26}, 0),
    "low rail with a string node far off": ({"aout": 0.02, "nst1": 312.0}, 0),
    "aout below ground": ({"aout": -0.05}, 0),
}


@pytest.mark.parametrize("case", RAIL_POINTS)
def test_rail_script_names_the_rail_of_a_point_that_keeps_the_other_rules(tmp_path, case):
    point, rail = RAIL_POINTS[case]
    deck = "\n".join(circuit(TRUE_POINT | point, "") + [".control", "op", f"source {oppoint.RAIL_SCRIPT}", "print rail",
                                                         ".endc", ".end", ""])
    (tmp_path / "point.spice").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "point.spice"], cwd=tmp_path, capture_output=True, text=True)
    found = re.findall(r"(?m)^rail = (\S+)", done.stdout)
    assert done.returncode == 0 and len(found) == 1, done.stdout + done.stderr
    assert float(found[0]) == rail


def test_every_deck_that_sources_the_rail_check_creates_its_flag_first():
    for deck in sorted((spice.ROOT / "benches").glob("*.spice")):
        text = deck.read_text()
        if "op_rail.ngs" not in text:
            continue
        first_control = text.split(".control", 1)[1]
        before = re.split(r"(?m)^\s*(op|ac|dc|tran|noise)\b", first_control)[0]
        assert re.search(r"(?m)^let rail = 0$", before), deck.name
