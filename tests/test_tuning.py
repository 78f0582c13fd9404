import math
import subprocess
import sys

import numpy
import pytest

from conftest import CASES, ROOT
from kusrfcells.rf import tuning
from test_sparams import from_modes, grid, write_wrdata

F0 = 28e9
OMEGA = 2 * math.pi * F0


def s_from_y(y, z0=100.0):
    identity = numpy.eye(2)
    return numpy.linalg.solve((identity + z0 * y).T, (identity - z0 * y).T).T


def unilateral(g_in=0.02, c_in=60e-15, gm=0.25, g_out=0.004, c_out=20e-15):
    """Differential Y matrix of a unilateral stage, input G + jwC, output G + jwC."""
    return numpy.array([[g_in + 1j * OMEGA * c_in, 0], [gm, g_out + 1j * OMEGA * c_out]])


def test_unilateral_stage_against_closed_form():
    y = unilateral()
    tuned = tuning.tune(s_from_y(y), F0)
    # a grounded inductor on each side: 2 L_side across the pair cancels c_out
    assert 2 * tuned.ltank_side == pytest.approx(1 / (OMEGA ** 2 * 20e-15), rel=1e-9)
    # conjugate input, tank-cancelled output into 100 ohm: G_T = gm^2 G_L / (g_in (g_out + G_L)^2)
    expected = 0.25 ** 2 * 0.01 / (0.02 * (0.004 + 0.01) ** 2)
    assert tuned.gain_db == pytest.approx(10 * math.log10(expected), abs=1e-9)
    # a side sees half the differential input impedance
    assert tuned.zin_side == pytest.approx(1 / (0.02 + 1j * OMEGA * 60e-15) / 2, rel=1e-9)


def test_l_section_matches_fifty_ohm():
    tuned = tuning.tune(s_from_y(unilateral()), F0)
    load = tuned.zin_side + 1j * OMEGA * tuned.lmatch_side
    seen = 1 / (1 / load + 1j * OMEGA * tuned.cmatch_side)
    assert seen == pytest.approx(50.0 + 0j, abs=1e-6)


def test_series_block_is_taken_out_of_the_inductor():
    plain = tuning.tune(s_from_y(unilateral()), F0)
    blocked = tuning.tune(s_from_y(unilateral()), F0, series_block=0.3e-12)
    extra = (blocked.lmatch_side - plain.lmatch_side) * OMEGA
    assert extra == pytest.approx(1 / (OMEGA * 0.3e-12), rel=1e-9)


def test_feedback_moves_the_tank():
    y = unilateral()
    y[0, 1] = -1j * OMEGA * 5e-15
    tuned = tuning.tune(s_from_y(y), F0)
    plain = tuning.tune(s_from_y(unilateral()), F0)
    assert tuned.ltank_side != pytest.approx(plain.ltank_side, rel=1e-3)


@pytest.mark.parametrize("change,message", [
    ({"g_in": 0.01, "c_in": 0.0}, "input resistance 50 ohm a side is not below the 50 ohm source"),
    ({"c_out": -20e-15}, "output susceptance is inductive"),
    ({"g_in": -0.01}, "input conductance is not positive"),
])
def test_matches_that_do_not_exist_fail(change, message):
    with pytest.raises(tuning.TuningError, match=message):
        tuning.tune(s_from_y(unilateral(**change)), F0)


def test_garbled_input_fails():
    with pytest.raises(tuning.TuningError, match="finite 2x2"):
        tuning.tune(numpy.full((2, 2), numpy.nan), F0)
    with pytest.raises(tuning.TuningError, match="finite 2x2"):
        tuning.tune(numpy.zeros((3, 3)), F0)
    with pytest.raises(tuning.TuningError, match="frequency must be positive"):
        tuning.tune(s_from_y(unilateral()), 0.0)


def test_input_resistance_just_inside_the_source():
    tuned = tuning.tune(s_from_y(unilateral(g_in=0.0101, c_in=0.0)), F0)
    assert tuned.zin_side.real == pytest.approx(49.5, abs=0.01)


# inductors of finite Q


def test_infinite_q_is_the_lossless_tuning():
    y = unilateral()
    y[0, 1] = -1j * OMEGA * 5e-15
    lossless = tuning.tune(s_from_y(y), F0)
    assert tuning.tune(s_from_y(y), F0, q=math.inf) == lossless
    assert (lossless.rtank_side, lossless.rmatch_side) == (0.0, 0.0)
    assert tuning.tune(s_from_y(y), F0, q=1e9).gain_db == pytest.approx(lossless.gain_db, abs=1e-6)


def test_q15_against_hand_value():
    # 10 ohm a side, purely resistive. The arm 10 + X/15 + jX must sit on the circle R'^2 + X^2 = 50 R',
    # so with R' = 10 + X/15: 226 R'^2 - 4550 R' + 22500 = 0 and R' = 11.3984 ohm, X = 20.976 ohm.
    # The source sees 50 ohm, so the base gets 10 / 11.3984 = 0.8773 of the available power.
    # The tank cancels w 20 fF and adds w 20 fF / 15 = 0.23457 mS beside the 4 mS output and the 10 mS load:
    # G_T = 0.8773 x 0.25^2 x 0.01 / (0.05 x 0.0142346^2) = 54.12, 17.334 dB (18.047 dB lossless).
    tuned = tuning.tune(s_from_y(unilateral(g_in=0.05, c_in=0.0)), F0, q=15)
    assert tuned.gain_db == pytest.approx(17.3338, abs=1e-4)
    assert tuned.rmatch_side == pytest.approx(1.39841, abs=1e-5)
    assert OMEGA * tuned.lmatch_side == pytest.approx(20.9761, abs=1e-4)
    assert tuned.rtank_side == pytest.approx(OMEGA * tuned.ltank_side / 15, rel=1e-12)
    # 2 L_side (1 + 1/Q^2) across the pair cancels 20 fF
    assert 2 * tuned.ltank_side * (1 + 1 / 15 ** 2) == pytest.approx(1 / (OMEGA ** 2 * 20e-15), rel=1e-9)
    lossless = tuning.tune(s_from_y(unilateral(g_in=0.05, c_in=0.0)), F0)
    assert lossless.gain_db == pytest.approx(18.0465, abs=1e-4)


@pytest.mark.parametrize("block", [None, 0.3e-12])
def test_lossy_l_section_matches_fifty_ohm(block):
    y = unilateral()
    y[0, 1] = -1j * OMEGA * 5e-15
    tuned = tuning.tune(s_from_y(y), F0, series_block=block, q=15)
    blocking = 0 if block is None else 1 / (1j * OMEGA * block)
    load = tuned.zin_side + tuned.rmatch_side + 1j * OMEGA * tuned.lmatch_side + blocking
    seen = 1 / (1 / load + 1j * OMEGA * tuned.cmatch_side)
    assert seen == pytest.approx(50.0 + 0j, abs=1e-6)
    assert tuned.rmatch_side == pytest.approx(OMEGA * tuned.lmatch_side / 15, rel=1e-12)
    assert tuned.gain_db < tuning.tune(s_from_y(y), F0, series_block=block).gain_db - 0.2


@pytest.mark.parametrize("q", [0.0, -15.0, float("nan"), -math.inf, "fifteen"])
def test_bad_q_fails(q):
    with pytest.raises(tuning.TuningError, match="inductor Q"):
        tuning.tune(s_from_y(unilateral()), F0, q=q)


def run_tuned(path):
    return subprocess.run([sys.executable, "-m", "kusrfcells.rf.measure", "sp_tuned", "--file", str(path)],
                          capture_output=True, text=True, cwd=ROOT)


def test_command_prints_the_tuned_gain(tmp_path):
    frequencies = grid(120e9, 200e9)
    omega = 2 * math.pi * frequencies
    differential = numpy.empty((len(frequencies), 2, 2), dtype=complex)
    for index, w in enumerate(omega):
        y = numpy.array([[0.02 + 1j * w * 60e-15, 0], [0.25, 0.004 + 1j * w * 20e-15]])
        differential[index] = s_from_y(y)
    common = numpy.zeros_like(differential)
    path = write_wrdata(tmp_path / "sp.txt", from_modes(frequencies, differential, common))
    result = run_tuned(path)
    assert result.returncode == 0, result.stderr
    gain = float(result.stdout.split("gain_tuned_db = ")[1].split()[0])
    expected = 10 * math.log10(0.25 ** 2 * 0.01 / (0.02 * 0.014 ** 2))
    assert gain == pytest.approx(expected, abs=1e-4)
    lossy = float(result.stdout.split("gain_q15_db = ")[1].split()[0])
    at_centre = s_from_y(numpy.array([[0.02 + 1j * OMEGA * 60e-15, 0], [0.25, 0.004 + 1j * OMEGA * 20e-15]]))
    assert lossy == pytest.approx(tuning.tune(at_centre, F0, q=15).gain_db, abs=1e-4)
    assert lossy < gain - 0.5


def test_command_refuses_a_resistive_output():
    result = run_tuned(CASES / "pads_sp.txt")
    assert result.returncode == 1
    assert "output susceptance is inductive" in result.stderr


def chain_by_nodes(y, frequency, tuned, block):
    """Twice the output voltage over the source EMF of the tuned chain, solved node by node for a unilateral cell."""
    omega = 2 * math.pi * frequency
    y11, y21, y22 = y[0, 0], y[1, 0], y[1, 1]
    arm = 2 * (tuned.rmatch_side + 1j * omega * tuned.lmatch_side + 1 / (1j * omega * block))
    cell_in = 1 / y11
    branch = arm + cell_in
    node = 1 / (1j * omega * tuned.cmatch_side / 2 + 1 / branch)
    v_in = node / (100.0 + node) * cell_in / branch
    tank = 1 / (2 * (tuned.rtank_side + 1j * omega * tuned.ltank_side))
    return 2 * -y21 * v_in / (y22 + tank + 1 / 100.0)


def test_transfer_against_a_nodal_solution():
    y_at = lambda f: unilateral() + numpy.diag([1j * 2 * math.pi * (f - F0) * 60e-15, 1j * 2 * math.pi * (f - F0) * 20e-15])
    tuned = tuning.tune(s_from_y(y_at(F0)), F0, series_block=0.3e-12)
    for frequency in (27e9, F0, 29.5e9):
        h = tuning.transfer(s_from_y(y_at(frequency)), frequency, tuned, series_block=0.3e-12)
        assert h == pytest.approx(chain_by_nodes(y_at(frequency), frequency, tuned, 0.3e-12), rel=1e-9)
    h0 = tuning.transfer(s_from_y(y_at(F0)), F0, tuned, series_block=0.3e-12)
    assert 20 * math.log10(abs(h0)) == pytest.approx(tuned.gain_db, abs=1e-9)


def test_group_delay_against_the_phase_slope_and_the_tank():
    def y_at(f):
        return unilateral() + numpy.diag([1j * 2 * math.pi * (f - F0) * 60e-15, 1j * 2 * math.pi * (f - F0) * 20e-15])
    tuned = tuning.tune(s_from_y(y_at(F0)), F0, series_block=0.3e-12)
    step = 50e6
    delay = tuning.group_delay((F0 - step, s_from_y(y_at(F0 - step))), (F0 + step, s_from_y(y_at(F0 + step))),
                               tuned, series_block=0.3e-12)
    fine = 1e5
    phase = [numpy.angle(chain_by_nodes(y_at(f), f, tuned, 0.3e-12)) for f in (F0 - fine, F0 + fine)]
    slope = -(phase[1] - phase[0]) / (2 * math.pi * 2 * fine)
    assert delay == pytest.approx(slope, rel=0.01)
    # a unilateral cell's delay is that of its input network plus that of its output tank; the tank is 20 fF
    # across the pair, tuned out, in parallel with 0.004 S and the 100 ohm load, whose delay is 2 C / G
    def input_phase(f):
        omega = 2 * math.pi * f
        arm = 2 * (tuned.rmatch_side + 1j * omega * tuned.lmatch_side + 1 / (1j * omega * 0.3e-12))
        cell_in = 1 / y_at(f)[0, 0]
        node = 1 / (1j * omega * tuned.cmatch_side / 2 + 1 / (arm + cell_in))
        return numpy.angle(node / (100.0 + node) * cell_in / (arm + cell_in))
    input_delay = -(input_phase(F0 + fine) - input_phase(F0 - fine)) / (2 * math.pi * 2 * fine)
    assert delay - input_delay == pytest.approx(2 * 20e-15 / (0.004 + 0.01), rel=0.01)


@pytest.mark.parametrize("low,high", [(28.05e9, 27.95e9), (0.0, 28e9), (-1.0, 28e9)])
def test_group_delay_needs_rising_frequencies(low, high):
    tuned = tuning.tune(s_from_y(unilateral()), F0)
    with pytest.raises(tuning.TuningError, match="must rise"):
        tuning.group_delay((low, s_from_y(unilateral())), (high, s_from_y(unilateral())), tuned)


def test_transfer_refuses_garbled_input():
    tuned = tuning.tune(s_from_y(unilateral()), F0)
    with pytest.raises(tuning.TuningError):
        tuning.transfer(numpy.zeros((3, 3)), F0, tuned)
    with pytest.raises(tuning.TuningError):
        tuning.transfer(s_from_y(unilateral()), -F0, tuned)
