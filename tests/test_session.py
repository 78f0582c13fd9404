import math

import pytest

from conftest import CASES
from kusrfcells.rf.session import Session, SessionError

PERIOD = 1e-9
STEP = PERIOD / 100


def rc_session(folder):
    return Session(folder, (CASES / "session_rc.sp").read_text())


def test_pauses_resumes_and_changes_the_drive(tmp_path):
    session = rc_session(tmp_path)
    session.run_until(f"tran {STEP} {10 * PERIOD} 0 {STEP}", 3.25 * PERIOD, 2 * STEP)
    first = session.value("time[length(time)-1]")
    assert 3.25 * PERIOD < first <= 3.25 * PERIOD + 2 * STEP
    assert session.value("v(a)[length(time)-1]") == pytest.approx(math.sin(2 * math.pi * first / PERIOD), abs=1e-3)
    session.command("alter @v1[sin] = [ 0 2 1e9 ]")
    session.run_until(None, 5.25 * PERIOD, 2 * STEP)
    # the new amplitude holds from the pause on, with the phase unbroken
    second = session.value("time[length(time)-1]")
    assert session.value("v(a)[length(time)-1]") == pytest.approx(2 * math.sin(2 * math.pi * second / PERIOD),
                                                                   abs=2e-3)
    usage = session.close()
    assert usage.cpu > 0 and usage.analysis > 0
    assert "> alter @v1[sin]" in (tmp_path / "run.log").read_text()


def test_a_pause_past_the_transient_fails(tmp_path):
    session = rc_session(tmp_path)
    with pytest.raises(SessionError, match="did not pause"):
        session.run_until(f"tran {STEP} {2 * PERIOD} 0 {STEP}", 3 * PERIOD, 2 * STEP)
    session.abort()


def test_a_late_pause_fails(tmp_path):
    # the pause comes at the first point past the stop time, which lies further out than a slack of a thousandth
    # of a step allows
    session = rc_session(tmp_path)
    with pytest.raises(SessionError, match="paused at"):
        session.run_until(f"tran {STEP} {10 * PERIOD} 0 {STEP}", 3.2503 * PERIOD, STEP / 1000)
    session.abort()


def test_a_pause_with_no_kept_points_fails(tmp_path):
    # ngspice keeps no points before tstart, so the time of the pause cannot be read
    session = rc_session(tmp_path)
    with pytest.raises(SessionError):
        session.run_until(f"tran {STEP} {10 * PERIOD} {4 * PERIOD} {STEP}", 1 * PERIOD, 2 * STEP)
    session.abort()


def test_an_ngspice_error_fails(tmp_path):
    session = Session(tmp_path, (CASES / "session_broken.sp").read_text())
    with pytest.raises(SessionError):
        session.run_until(f"tran {STEP} {10 * PERIOD} 0 {STEP}", 3 * PERIOD, 2 * STEP)
    session.abort()


def test_an_unknown_vector_fails(tmp_path):
    session = rc_session(tmp_path)
    with pytest.raises(SessionError, match="nokit_vector"):
        session.value("nokit_vector")
    session.abort()


def test_a_missing_program_fails(tmp_path):
    with pytest.raises(SessionError, match="cannot start"):
        Session(tmp_path, (CASES / "session_rc.sp").read_text(), program="nokit-ngspice")


def test_a_program_that_ends_fails(tmp_path):
    # `true` reads nothing and ends at once, as an ngspice that crashed on loading would
    session = Session(tmp_path, (CASES / "session_rc.sp").read_text(), program="true")
    with pytest.raises(SessionError, match="ended"):
        session.command("echo hello")
    assert session.abort().analysis == 0.0


def test_a_reset_takes_new_presets_and_the_tally_adds_both_circuits(tmp_path):
    session = Session(tmp_path, (CASES / "session_rc_preset.sp").read_text())
    session.command("save v(b)")
    session.run_until(f"tran {STEP} {10 * PERIOD} 0 {STEP}", 1 * PERIOD, 2 * STEP)
    assert session.value("v(b)[0]") == pytest.approx(1.0, abs=1e-6)
    # one time constant later, exp(-1) of the preset is left
    assert session.value("v(b)[length(time)-1]") == pytest.approx(math.exp(-1), rel=0.03)
    session.tally()
    first = session.iterations
    assert first > 0 and session.analysis > 0
    session.command("alterparam vstart=2.5")
    session.command("reset")
    session.command("save v(b)")
    session.run_until(f"tran {STEP} {10 * PERIOD} 0 {STEP}", 1 * PERIOD, 2 * STEP)
    assert session.value("v(b)[0]") == pytest.approx(2.5, abs=1e-6)
    usage = session.close()
    # the second circuit's count starts from zero and is added to the first's
    assert first < usage.iterations <= 3 * first


def test_a_tally_without_counts_fails(tmp_path, monkeypatch):
    session = rc_session(tmp_path)
    monkeypatch.setattr(session, "command", lambda text: "Total elapsed time (seconds) = 0.1\n")
    with pytest.raises(SessionError, match="no analysis time or iteration count"):
        session.tally()
    monkeypatch.undo()
    session.abort()


def test_device_vectors_are_recorded_through_pauses(tmp_path):
    # the collector current is the current through RC at every point, not the operating point's value
    session = Session(tmp_path, (CASES / "session_bjt.sp").read_text())
    session.save(["@q1[ic]", "v(c)"])
    session.run_until(f"tran {STEP} {4 * PERIOD} 0 {STEP}", 1.5 * PERIOD, 2 * STEP)
    session.run_until(None, 3.25 * PERIOD, 2 * STEP)
    session.command("wrdata waves.txt @q1[ic] v(c)")
    session.close()
    rows = [line.split() for line in (tmp_path / "waves.txt").read_text().splitlines()]
    current = [float(row[1]) for row in rows]
    collector = [float(row[3]) for row in rows]
    assert max(current) - min(current) > 1e-5
    for ic, vc in zip(current, collector):
        # wrdata keeps nine digits of v(c), about four of 2 V - v(c)
        assert ic == pytest.approx((2.0 - vc) / 1e3, rel=1e-3)
