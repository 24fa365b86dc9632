"""spice.Session on a resistor divider, whose answers are known, and on its failures."""

import shutil

import pytest

from kilnread import spice

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="no ngspice on PATH")

DIVIDER = "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.end\n"


def test_alter_and_solve_again_in_one_process(tmp_path):
    session = spice.Session(DIVIDER, tmp_path, "divider")
    found, _ = session.command(["op", "let vb = v(b)", "print vb"], ["vb"])
    assert found["vb"] == pytest.approx(0.75)
    found, _ = session.command(["alter v1 = 2", "alter r2 = 1k", "op", "let vb = v(b)", "print vb"], ["vb"])
    assert found["vb"] == pytest.approx(1.0)
    pid = session.process.pid
    assert session.cpu_seconds() >= 0
    session.close()
    assert session.process.poll() is not None and session.process.pid == pid
    assert "vb = 1" in (tmp_path / "divider.log").read_text()


def test_a_missing_value_raises(tmp_path):
    session = spice.Session(DIVIDER, tmp_path, "divider")
    with pytest.raises(spice.SimulationError, match="printed no vb"):
        session.command(["op", "print v(b)"], ["vb"])
    session.close()


def test_an_error_in_the_answer_raises(tmp_path):
    session = spice.Session(DIVIDER, tmp_path, "divider")
    with pytest.raises(spice.SimulationError, match="ngspice failed"):
        session.command(["source no_such_script.ngs"])
    session.close()


def test_a_process_that_has_ended_raises(tmp_path):
    session = spice.Session(DIVIDER, tmp_path, "divider")
    session.close()
    with pytest.raises(spice.SimulationError, match="has ended"):
        session.command(["op"])


def test_a_deck_that_does_not_load_raises(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.Session("broken\n.include no_such_file.spice\n.end\n", tmp_path, "broken")


def test_memory_slots_wait_for_a_release(tmp_path, monkeypatch):
    import threading
    import time

    monkeypatch.setattr(spice, "SLOTS", tmp_path)
    monkeypatch.setattr(spice, "slot_count", lambda: 3)
    column = spice.Memory(spice.COLUMN_SLOTS)
    assert len(column.held) == 3
    taken = []
    waiter = threading.Thread(target=lambda: taken.append(spice.Memory(1)))
    waiter.start()
    time.sleep(1.5)
    assert not taken
    column.release()
    waiter.join(timeout=10)
    assert taken and len(taken[0].held) == 1
    taken[0].release()


def test_a_thread_that_holds_slots_runs_without_waiting(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "SLOTS", tmp_path)
    monkeypatch.setattr(spice, "slot_count", lambda: 3)
    column = spice.Memory(spice.COLUMN_SLOTS)
    more = spice.Memory(1)
    assert more.held == [] and spice.held_slots() == 3
    column.release()
    assert spice.held_slots() == 0


def test_a_column_deck_takes_the_column_slots():
    from kilnread import column
    assert spice.weight("\n".join(["* deck", *column.instance()])) == spice.COLUMN_SLOTS
    assert spice.weight("xdut vdda vddd 0 det_a det_b iref kilnread") == 1
