import os
import subprocess
import sys

import numpy
import pytest
import skrf
from skrf.network import a2s, s2y

from conftest import CASES, ROOT
from kusrfcells.rf import sparams

GHZ = 1e9


def grid(*extra):
    wide = numpy.arange(1, 81) * GHZ
    dense = 26 * GHZ + numpy.arange(81) * 50e6
    return numpy.unique(numpy.round(numpy.concatenate((wide, dense, numpy.array(extra, dtype=float)))))


def two_port(frequencies, s11=0.1, s21=2.0, s12=0.01, s22=0.1):
    s = numpy.zeros((len(frequencies), 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = s11, s21, s12, s22
    return s


def network(frequencies, s):
    return skrf.Network(frequency=skrf.Frequency.from_f(frequencies, unit="Hz"), s=s, z0=50)


def halves(frequencies, positive, negative=None):
    negative = positive if negative is None else negative
    s = numpy.zeros((len(frequencies), 4, 4), dtype=complex)
    s[:, 0:2, 0:2] = positive
    s[:, 2:4, 2:4] = negative
    return network(frequencies, s)


def from_modes(frequencies, differential, common):
    mixed = numpy.zeros((len(frequencies), 4, 4), dtype=complex)
    mixed[:, 0:2, 0:2] = differential
    mixed[:, 2:4, 2:4] = common
    paired = skrf.Network(frequency=skrf.Frequency.from_f(frequencies, unit="Hz"), s=mixed, z0=[100, 100, 25, 25])
    paired.gmm2se(p=2, z0_se=50)
    paired.renumber([0, 1, 2, 3], [0, 2, 1, 3])
    return paired


def at(frequencies, value):
    return int(numpy.argmin(numpy.abs(frequencies - value)))


def attenuator(frequencies, a):
    series = 50 * (1 - a) / (1 + a)
    shunt = 2 * 50 * a / (1 - a * a)
    arm = numpy.array([[1, series], [0, 1]], dtype=complex)
    leg = numpy.array([[1, 0], [1 / shunt, 1]], dtype=complex)
    abcd = numpy.broadcast_to(arm @ leg @ arm, (len(frequencies), 2, 2))
    return a2s(abcd, 50)


def line(frequencies, impedance, length_m):
    theta = 2 * numpy.pi * frequencies / 299792458.0 * length_m
    abcd = numpy.empty((len(frequencies), 2, 2), dtype=complex)
    abcd[:, 0, 0] = numpy.cos(theta)
    abcd[:, 0, 1] = 1j * impedance * numpy.sin(theta)
    abcd[:, 1, 0] = 1j * numpy.sin(theta) / impedance
    abcd[:, 1, 1] = numpy.cos(theta)
    return a2s(abcd, 50)


def write_wrdata(path, ntwk):
    names = [f"S_{row}_{column}" for row in range(1, 5) for column in range(1, 5)]
    lines = [" frequency " + " ".join(f"{name} {name}" for name in names)]
    for frequency, matrix in zip(ntwk.f, ntwk.s):
        values = [frequency]
        for row in range(4):
            for column in range(4):
                values += [matrix[row, column].real, matrix[row, column].imag]
        lines.append(" " + " ".join(f"{value:.10e}" for value in values))
    path.write_text("\n".join(lines) + "\n")
    return path


# scikit-rf pairing


def test_skrf_pairs_adjacent_ports_first_positive():
    frequencies = grid()
    s = numpy.zeros((len(frequencies), 4, 4), dtype=complex)
    s[:, 2, 0] = 0.5
    s[:, 3, 1] = 0.5
    pairs = network(frequencies, s)
    pairs.se2gmm(p=2)
    assert numpy.allclose(pairs.s[:, 1, 0], 0.5)
    assert numpy.allclose(pairs.s[:, 3, 2], 0.5)
    assert numpy.allclose(pairs.s[:, 1, 2], 0)
    assert numpy.allclose(pairs.z0[0], [100, 100, 25, 25])

    # positive side alone gives +a/2 into every mode term
    s = numpy.zeros((len(frequencies), 4, 4), dtype=complex)
    s[:, 2, 0] = 0.5
    single = network(frequencies, s)
    single.se2gmm(p=2)
    assert numpy.allclose(single.s[0, 1, 0], 0.25)
    assert numpy.allclose(single.s[0, 1, 2], 0.25)
    assert numpy.allclose(single.s[0, 3, 0], 0.25)


def test_through_on_each_side_is_a_differential_through():
    frequencies = grid()
    differential, common = sparams.mixed_mode(halves(frequencies, two_port(frequencies, s11=0, s21=0.5, s12=0.5, s22=0)))
    assert numpy.allclose(differential.s[:, 1, 0], 0.5)
    assert numpy.allclose(common.s[:, 1, 0], 0.5)
    assert numpy.allclose(differential.s[:, 0, 0], 0)


def test_identical_uncoupled_lines():
    frequencies = grid()
    single = line(frequencies, 70.0, 2e-3)
    paired = sparams.modes(halves(frequencies, single))
    assert numpy.allclose(paired.s[:, 0:2, 0:2], single)
    assert numpy.allclose(paired.s[:, 2:4, 2:4], single)
    assert numpy.allclose(paired.s[:, 0:2, 2:4], 0)
    assert numpy.allclose(paired.s[:, 2:4, 0:2], 0)


def test_unequal_halves_set_the_sign_of_the_cross_terms():
    frequencies = grid()
    positive = line(frequencies, 70.0, 2e-3)
    negative = attenuator(frequencies, 0.5)
    paired = sparams.modes(halves(frequencies, positive, negative))
    assert numpy.allclose(paired.s[:, 0:2, 0:2], (positive + negative) / 2)
    assert numpy.allclose(paired.s[:, 2:4, 2:4], (positive + negative) / 2)
    assert numpy.allclose(paired.s[:, 0:2, 2:4], (positive - negative) / 2)
    assert numpy.allclose(paired.s[:, 2:4, 0:2], (positive - negative) / 2)


# K and delta


@pytest.mark.parametrize("a", [0.1, 0.5, 0.9])
def test_attenuator_closed_form(a):
    frequencies = grid()
    pad = attenuator(frequencies, a)
    assert numpy.allclose(pad[:, 1, 0], a)
    assert numpy.allclose(pad[:, 0, 0], 0, atol=1e-12)
    assert numpy.allclose(sparams.rollett_k(pad), (1 + a**4) / (2 * a * a))
    assert numpy.allclose(sparams.delta(pad), a * a)


def test_attenuator_from_ngspice():
    differential, common = sparams.mixed_mode(sparams.read_sweep(CASES / "pads_sp.txt"))
    for mode in (differential, common):
        assert numpy.allclose(sparams.rollett_k(mode), 2.125, rtol=1e-7)
        assert numpy.allclose(sparams.delta(mode), 0.25, rtol=1e-7)
        assert numpy.allclose(numpy.abs(mode.s[:, 1, 0]), 0.5, rtol=1e-7)


@pytest.mark.parametrize("impedance", [50.0, 70.0, 20.0])
def test_lossless_line(impedance):
    frequencies = grid()
    single = line(frequencies, impedance, 3.7e-3)
    assert numpy.allclose(sparams.rollett_k(single), 1, atol=1e-9)
    assert numpy.allclose(sparams.delta(single), 1, atol=1e-12)
    differential, _ = sparams.mixed_mode(halves(frequencies, single))
    assert numpy.allclose(sparams.rollett_k(differential), 1, atol=1e-9)


def test_k_against_the_admittance_form():
    generator = numpy.random.default_rng(7)
    s = generator.normal(size=(50, 2, 2)) * 0.4 + 1j * generator.normal(size=(50, 2, 2)) * 0.4
    s[:, 1, 0] *= 5
    y = s2y(s, 50)
    product = y[:, 0, 1] * y[:, 1, 0]
    expected = (2 * y[:, 0, 0].real * y[:, 1, 1].real - product.real) / numpy.abs(product)
    assert numpy.allclose(sparams.rollett_k(s), expected)


def test_unilateral_k_is_infinite():
    s = two_port(grid(), s12=0)
    assert numpy.all(numpy.isinf(sparams.rollett_k(s)))


def test_k_of_a_four_port_refused():
    with pytest.raises(sparams.SparamError):
        sparams.rollett_k(numpy.zeros((3, 4, 4)))


# figures


def test_figures_of_the_ngspice_pads():
    values = sparams.figures(sparams.read_sweep(CASES / "pads_sp.txt"))
    assert list(values) == ["gain_db", "s11_db", "k_min", "delta_max", "k_cm_min", "delta_cm_max"]
    assert values["gain_db"] == pytest.approx(20 * numpy.log10(0.5), abs=1e-6)
    assert values["s11_db"] < -100
    assert values["k_min"] == pytest.approx(2.125, rel=1e-7)
    assert values["delta_max"] == pytest.approx(0.25, rel=1e-7)
    assert values["k_cm_min"] == pytest.approx(2.125, rel=1e-7)
    assert values["delta_cm_max"] == pytest.approx(0.25, rel=1e-7)


@pytest.mark.parametrize("first, second", [(0.5, 0.3), (0.3, 0.5)])
def test_worst_s11_either_order(first, second):
    frequencies = grid()
    s = two_port(frequencies)
    s[at(frequencies, 27 * GHZ), 0, 0] = first
    s[at(frequencies, 29 * GHZ), 0, 0] = second
    values = sparams.figures(halves(frequencies, s))
    assert values["s11_db"] == pytest.approx(20 * numpy.log10(0.5))


@pytest.mark.parametrize("outside, inside", [(26.49, 26.51), (29.51, 29.49)])
def test_s11_band_edges(outside, inside):
    frequencies = grid(outside * GHZ, inside * GHZ)
    s = two_port(frequencies)
    s[at(frequencies, outside * GHZ), 0, 0] = 0.9
    values = sparams.figures(halves(frequencies, s))
    assert values["s11_db"] == pytest.approx(-20)
    s[at(frequencies, inside * GHZ), 0, 0] = 0.5
    values = sparams.figures(halves(frequencies, s))
    assert values["s11_db"] == pytest.approx(20 * numpy.log10(0.5))


def test_s11_on_the_band_edges_counts():
    frequencies = grid()
    for edge in (26.5, 29.5):
        s = two_port(frequencies)
        s[at(frequencies, edge * GHZ), 0, 0] = 0.5
        assert sparams.figures(halves(frequencies, s))["s11_db"] == pytest.approx(20 * numpy.log10(0.5))


def loop_k(x):
    return (1 + x * x) / (2 * x)


@pytest.mark.parametrize("first, second", [(0.25, 0.4), (0.4, 0.25)])
def test_least_k_and_greatest_delta_either_order(first, second):
    frequencies = grid()
    s = two_port(frequencies, s11=0, s22=0)
    s[at(frequencies, 10 * GHZ), 0, 1] = first
    s[at(frequencies, 60 * GHZ), 0, 1] = second
    values = sparams.figures(halves(frequencies, s))
    assert values["k_min"] == pytest.approx(loop_k(0.8))
    assert values["delta_max"] == pytest.approx(0.8)
    assert values["k_cm_min"] == pytest.approx(loop_k(0.8))
    assert values["delta_cm_max"] == pytest.approx(0.8)


@pytest.mark.parametrize("first, second", [(0.25, 0.4), (0.4, 0.25)])
def test_common_mode_k_is_its_own(first, second):
    frequencies = grid()
    differential = two_port(frequencies, s11=0, s22=0)
    common = two_port(frequencies, s11=0, s22=0)
    common[at(frequencies, 5 * GHZ), 0, 1] = first
    common[at(frequencies, 75 * GHZ), 0, 1] = second
    values = sparams.figures(from_modes(frequencies, differential, common))
    assert values["k_cm_min"] == pytest.approx(loop_k(0.8))
    assert values["delta_cm_max"] == pytest.approx(0.8)
    assert values["k_min"] == pytest.approx(loop_k(0.02))
    assert values["delta_max"] == pytest.approx(0.02)


@pytest.mark.parametrize("first, second", [(0.5, 0.9), (0.9, 0.5)])
def test_common_mode_delta_is_its_own(first, second):
    frequencies = grid()
    differential = two_port(frequencies, s11=0, s22=0)
    common = two_port(frequencies, s11=0, s22=0)
    common[at(frequencies, 12 * GHZ), 0, 0] = first
    common[at(frequencies, 70 * GHZ), 0, 0] = second
    common[:, 1, 1] = 1.1
    values = sparams.figures(from_modes(frequencies, differential, common))
    assert values["delta_cm_max"] == pytest.approx(max(first, second) * 1.1 - 0.02)
    assert values["delta_max"] == pytest.approx(0.02)


@pytest.mark.parametrize("outside, inside", [(0.99, 1.01), (80.01, 79.99)])
def test_common_mode_delta_range_edges(outside, inside):
    frequencies = grid(outside * GHZ, inside * GHZ)
    differential = two_port(frequencies, s11=0, s22=0)
    common = two_port(frequencies, s11=0, s22=0)
    common[at(frequencies, outside * GHZ), 0, 1] = 0.6
    values = sparams.figures(from_modes(frequencies, differential, common))
    assert values["delta_cm_max"] == pytest.approx(0.02)
    common[at(frequencies, inside * GHZ), 0, 1] = 0.505
    values = sparams.figures(from_modes(frequencies, differential, common))
    assert values["delta_cm_max"] == pytest.approx(1.01)


@pytest.mark.parametrize("outside, inside", [(0.99, 1.01), (80.01, 79.99)])
def test_k_range_edges(outside, inside):
    frequencies = grid(outside * GHZ, inside * GHZ)
    s = two_port(frequencies, s11=0, s22=0)
    s[at(frequencies, outside * GHZ), 0, 1] = 0.4
    values = sparams.figures(halves(frequencies, s))
    assert values["k_min"] == pytest.approx(loop_k(0.02))
    assert values["delta_max"] == pytest.approx(0.02)
    s[at(frequencies, inside * GHZ), 0, 1] = 0.25
    values = sparams.figures(halves(frequencies, s))
    assert values["k_min"] == pytest.approx(loop_k(0.5))
    assert values["delta_max"] == pytest.approx(0.5)


def test_gain_on_the_point():
    frequencies = grid()
    s = two_port(frequencies)
    s[:, 1, 0] = 10 ** (frequencies / GHZ / 20)
    s[at(frequencies, 28 * GHZ), 1, 0] = 3.0
    assert sparams.figures(halves(frequencies, s))["gain_db"] == pytest.approx(20 * numpy.log10(3.0))


def test_gain_interpolated_between_points():
    frequencies = grid()
    frequencies = frequencies[numpy.abs(frequencies - 28 * GHZ) > 1e3]
    s = two_port(frequencies)
    s[:, 1, 0] = 10 ** ((frequencies / GHZ - 20) / 20)
    assert sparams.figures(halves(frequencies, s))["gain_db"] == pytest.approx(8.0)


@pytest.mark.parametrize(
    "keep",
    [
        lambda f: f >= 2 * GHZ,
        lambda f: f <= 79 * GHZ,
        lambda f: (f % GHZ == 0),
        lambda f: f <= 29.3 * GHZ + (f % GHZ == 0) * 100 * GHZ,
        lambda f: f >= 26.7 * GHZ - (f % GHZ == 0) * 100 * GHZ,
        lambda f: (f < 30.5 * GHZ) | (f > 32.5 * GHZ),
    ],
    ids=["starts late", "ends early", "no dense band", "band ends early", "band starts late", "gap in range"],
)
def test_sweep_must_cover(keep):
    frequencies = grid()
    frequencies = frequencies[keep(frequencies)]
    with pytest.raises(sparams.SparamError):
        sparams.figures(halves(frequencies, two_port(frequencies)))


# data files


def test_round_trip_keeps_the_direction(tmp_path):
    frequencies = grid()
    s = numpy.zeros((len(frequencies), 4, 4), dtype=complex)
    s[:, 1, 0] = 3 + 1j
    s[:, 0, 1] = 0.01
    s[:, 3, 2] = 2 - 1j
    read = sparams.read_sweep(write_wrdata(tmp_path / "sp.txt", network(frequencies, s)))
    assert numpy.allclose(read.f, frequencies)
    assert numpy.allclose(read.s, s)
    assert read.port_names == ["IN_P", "OUT_P", "IN_N", "OUT_N"]


def test_three_sweeps_merge(tmp_path):
    sweep = sparams.read_sweep(CASES / "pads_sp.txt")
    assert sweep.f[0] == pytest.approx(1 * GHZ)
    assert sweep.f[-1] == pytest.approx(200 * GHZ)
    assert numpy.all(numpy.diff(sweep.f) > 1)
    assert len(sweep.f) == 80 + 31 - 3 + 120


def test_disagreeing_sweeps_fail(tmp_path):
    text = (CASES / "pads_sp.txt").read_text().splitlines()
    header = text[0]
    row = text[28].split()
    assert float(row[0]) == pytest.approx(28 * GHZ)
    changed = row.copy()
    changed[9] = "4.00000000e-01"
    path = tmp_path / "sp.txt"
    path.write_text("\n".join([header, " ".join(row), header, " ".join(changed)]) + "\n")
    with pytest.raises(sparams.SparamError, match="disagree"):
        sparams.read_sweep(path)


@pytest.mark.parametrize(
    "name, message",
    [
        ("absent.txt", "no such file"),
        ("sp_empty.txt", "empty"),
        ("sp_garbled.txt", "header"),
        ("sp_short.txt", "columns"),
        ("sp_header_only.txt", "too short"),
    ],
)
def test_bad_files_fail(name, message):
    with pytest.raises(sparams.SparamError, match=message) as error:
        sparams.read_sweep(CASES / name)
    assert name in str(error.value)


def test_binary_file_fails(tmp_path):
    path = tmp_path / "sp.txt"
    path.write_bytes(b"\x89\xff\x00\x01 frequency\n")
    with pytest.raises(sparams.SparamError, match="sp.txt"):
        sparams.read_sweep(path)


def test_non_finite_value_fails(tmp_path):
    text = (CASES / "pads_sp.txt").read_text().splitlines()
    row = text[1].split()
    row[3] = "nan"
    path = tmp_path / "sp.txt"
    path.write_text("\n".join([text[0], " ".join(row), text[2]]) + "\n")
    with pytest.raises(sparams.SparamError, match="not finite"):
        sparams.read_sweep(path)


def test_wrong_vectors_fail(tmp_path):
    text = (CASES / "pads_sp.txt").read_text().splitlines()
    path = tmp_path / "sp.txt"
    path.write_text("\n".join([text[0].replace("S_4_4", "S_5_5")] + text[1:]) + "\n")
    with pytest.raises(sparams.SparamError, match="header"):
        sparams.read_sweep(path)


# command line


def measure(*args, folder=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", "kusrfcells.rf.measure", *map(str, args)], capture_output=True, text=True, env=environment, cwd=ROOT)


def test_command_prints_the_figures(tmp_path):
    (tmp_path / "sp.txt").write_text((CASES / "pads_sp.txt").read_text())
    result = measure("sp", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["gain_db", "s11_db", "k_min", "delta_max", "k_cm_min",
                                                         "delta_cm_max", "k_wide_fail_points", "k_wide_min",
                                                         "wide_top_ghz"]
    assert float(lines[2].split(" = ")[1]) == pytest.approx(2.125)
    assert lines[6:] == ["k_wide_fail_points = 0", "k_wide_min = 2.125", "wide_top_ghz = 200"]


def test_command_with_file():
    result = measure("sp", "--file", CASES / "pads_sp.txt")
    assert result.returncode == 0, result.stderr
    assert "gain_db = -6.0206" in result.stdout


@pytest.mark.parametrize(
    "args, folder, message",
    [
        (["sp"], None, "SIGNOFF_DIR"),
        (["sp"], "empty folder", "no such file"),
        (["sp", "--file", CASES / "sp_garbled.txt"], None, "sp_garbled.txt"),
        (["sp", "--file", CASES / "sp_empty.txt"], None, "empty"),
        (["nobench"], None, "unknown bench"),
    ],
)
def test_command_fails(tmp_path, args, folder, message):
    result = measure(*args, folder=tmp_path if folder else None)
    assert result.returncode != 0
    assert message in result.stderr
    assert " = " not in result.stdout


# Mason's U and stability above 80 GHz

UNSTABLE = [[0.8, -0.05], [3.0, -0.8]]


def test_mason_u_against_the_admittance_form():
    # U = |y21 - y12|^2 / (4 (g11 g22 - g12 g21)) = 0.101^2 / (4 (1e-4 + 1e-4)) = 12.75125
    y = numpy.array([[[0.02, -0.001], [0.1, 0.005]]], dtype=complex)
    s = skrf.network.y2s(y, 50)
    assert sparams.mason_u(s)[0] == pytest.approx(12.75125, rel=1e-9)
    assert sparams.mason_u(s)[0] != pytest.approx(12.75125 / 2, rel=0.3)


def test_mason_u_of_a_unilateral_two_port():
    # |S21|^2 / ((1 - |S11|^2)(1 - |S22|^2)) = 4 / (0.75 x 0.64)
    s = numpy.array([[0.5, 0.0], [2.0, 0.6j]])
    assert sparams.mason_u(s)[0] == pytest.approx(4 / (0.75 * 0.64), rel=1e-12)


def test_mason_u_of_reciprocal_and_active_two_ports():
    assert sparams.mason_u(attenuator(numpy.array([1 * GHZ]), 0.5))[0] == 0.0
    # an input reflection above 1 leaves the denominator negative
    assert sparams.mason_u(numpy.array([[1.2, 0.01], [2.0, 0.1]]))[0] == numpy.inf


def test_unstable_two_port_has_k_below_and_u_above_one():
    # K = (1 - 1.28 + 0.49^2) / 0.3 = -0.133, U = 3.05^2 / (0.2401 - 0.28 + 0.3) = 35.76
    assert sparams.rollett_k(numpy.array(UNSTABLE))[0] == pytest.approx(-0.0399 / 0.3, rel=1e-9)
    assert sparams.mason_u(numpy.array(UNSTABLE))[0] == pytest.approx(3.05 ** 2 / 0.2601, rel=1e-9)


WIDE = numpy.array([79e9, 80e9, 81e9, 150e9, 200e9])


def stable(count=WIDE.size):
    return numpy.full(count, 3.0), numpy.full(count, 0.5)


@pytest.mark.parametrize("k, u, counted", [
    (1.0, 1.0, True),
    (1.0 - 1e-9, 5.0, True),
    (1.0 + 1e-9, 5.0, False),
    (0.5, 1.0 + 1e-9, True),
    (0.5, 1.0 - 1e-9, False),
    (0.5, numpy.inf, True),
])
@pytest.mark.parametrize("mode", [0, 1])
def test_wide_limits_in_each_mode(k, u, counted, mode):
    modes = [stable(), stable()]
    modes[mode] = (numpy.array([3.0, 3.0, 3.0, k, 3.0]), numpy.array([0.5, 0.5, 0.5, u, 0.5]))
    count, least = sparams.wide_fail_points(WIDE, modes)
    assert count == (1 if counted else 0)
    assert least == pytest.approx(min(k, 3.0))


@pytest.mark.parametrize("frequencies, counted", [
    ([79e9, 80e9, 200e9], False),
    ([79e9, 80.001e9, 200e9], True),
])
def test_wide_range_starts_past_80_ghz(frequencies, counted):
    # the points at 79 GHz and at the second frequency fail; 79 GHz belongs to k_min and never counts
    k, u = numpy.array([0.5, 0.5, 3.0]), numpy.array([5.0, 5.0, 0.5])
    count, _ = sparams.wide_fail_points(numpy.array(frequencies), [(k, u), stable(3)])
    assert count == (1 if counted else 0)


def test_wide_range_ends_at_the_top():
    k, u = numpy.array([3.0, 3.0, 0.5]), numpy.array([0.5, 0.5, 5.0])
    assert sparams.wide_fail_points(numpy.array([79e9, 100e9, 200e9]), [stable(3), (k, u)]) == (1, 0.5)


def test_a_point_failing_in_both_modes_counts_once():
    k = numpy.array([3.0, 3.0, 0.5, 0.5, 3.0])
    u = numpy.array([0.5, 0.5, 5.0, 5.0, 0.5])
    other = (numpy.array([3.0, 3.0, 0.2, 3.0, 0.7]), numpy.array([0.5, 0.5, 5.0, 0.5, 2.0]))
    assert sparams.wide_fail_points(WIDE, [(k, u), other]) == (3, 0.2)
    assert sparams.wide_fail_points(WIDE, [other, (k, u)]) == (3, 0.2)


def test_wide_points_in_any_order():
    k = numpy.array([0.1, 3.0, 0.9, 1.5, 0.4])
    u = numpy.array([5.0, 0.5, 2.0, 2.0, 0.9])
    order = numpy.array([4, 2, 0, 3, 1])
    expected = (1, 0.4)
    assert sparams.wide_fail_points(WIDE, [(k, u), stable()]) == expected
    assert sparams.wide_fail_points(WIDE[order], [(k[order], u[order]), stable()]) == expected
    assert sparams.wide_fail_points(WIDE[::-1], [(k[::-1], u[::-1]), stable()]) == expected


@pytest.mark.parametrize("frequencies, modes, message", [
    (numpy.array([1e9, 40e9, 80e9]), [stable(3)], "no point above 80 GHz"),
    (numpy.array([]), [stable(0)], "non-empty"),
    (numpy.array([79e9, numpy.nan, 90e9]), [stable(3)], "finite"),
    (WIDE, [stable(4)], "points"),
    (WIDE, [(numpy.full(5, numpy.nan), numpy.full(5, 0.5))], "not a number"),
])
def test_wide_check_refuses_what_it_cannot_judge(frequencies, modes, message):
    with pytest.raises(sparams.SparamError, match=message):
        sparams.wide_fail_points(frequencies, modes)


def test_wide_figures_of_a_mixed_mode_sweep():
    frequencies = grid(90 * GHZ, 120 * GHZ, 190 * GHZ)
    differential = two_port(frequencies)
    common = two_port(frequencies, s21=0.5, s12=0.5)
    differential[at(frequencies, 90 * GHZ)] = UNSTABLE
    common[at(frequencies, 120 * GHZ)] = UNSTABLE
    # below 80 GHz an unstable point belongs to k_min, not to the wide count
    differential[at(frequencies, 40 * GHZ)] = UNSTABLE
    values = sparams.wide_figures(from_modes(frequencies, differential, common))
    assert values["k_wide_fail_points"] == 2
    assert values["k_wide_min"] == pytest.approx(-0.0399 / 0.3, rel=1e-6)
    assert values["wide_top_ghz"] == pytest.approx(190.0)


def test_wide_figures_of_the_ngspice_pads():
    values = sparams.wide_figures(sparams.read_sweep(CASES / "pads_sp.txt"))
    assert values == {"k_wide_fail_points": 0, "k_wide_min": pytest.approx(2.125, rel=1e-7), "wide_top_ghz": 200.0}


def test_command_fails_without_the_wide_sweep(tmp_path):
    frequencies = grid()
    path = write_wrdata(tmp_path / "sp.txt", from_modes(frequencies, two_port(frequencies), two_port(frequencies)))
    result = measure("sp", "--file", path)
    assert result.returncode == 1
    assert "no point above 80 GHz" in result.stderr
    assert " = " not in result.stdout


@pytest.mark.parametrize("d, counted", [(1.0 - 1e-9, False), (1.0, True), (1.0 + 1e-9, True)])
@pytest.mark.parametrize("mode", [0, 1])
def test_wide_delta_limit_in_each_mode(d, counted, mode):
    modes = [stable() + (numpy.full(WIDE.size, 0.2),), stable() + (numpy.full(WIDE.size, 0.2),)]
    modes[mode] = (numpy.full(WIDE.size, 3.0), numpy.array([0.5, 0.5, 0.5, 5.0, 0.5]),
                   numpy.array([0.2, 0.2, 0.2, d, 0.2]))
    count, _ = sparams.wide_fail_points(WIDE, modes)
    assert count == (1 if counted else 0)


def test_wide_delta_with_a_passive_point_is_not_counted():
    modes = [(numpy.full(WIDE.size, 3.0), numpy.full(WIDE.size, 0.5), numpy.full(WIDE.size, 1.5)), stable()]
    assert sparams.wide_fail_points(WIDE, modes) == (0, 3.0)


def test_wide_figures_count_large_k_with_large_delta():
    # abs S11 = abs S22 = 1.2 gives K = 17.9 and abs delta = 1.435: unstable although K > 1
    frequencies = grid(90 * GHZ, 150 * GHZ)
    differential = two_port(frequencies)
    differential[at(frequencies, 150 * GHZ)] = [[1.2, 0.01], [0.2, 1.2]]
    values = sparams.wide_figures(from_modes(frequencies, differential, two_port(frequencies)))
    s = numpy.array([[1.2, 0.01], [0.2, 1.2]])
    k = (1 - 1.44 - 1.44 + abs(numpy.linalg.det(s)) ** 2) / (2 * 0.01 * 0.2)
    assert k > 1 and abs(numpy.linalg.det(s)) > 1
    assert values["k_wide_fail_points"] == 1


def test_wide_check_refuses_delta_of_another_length():
    with pytest.raises(sparams.SparamError, match="delta"):
        sparams.wide_fail_points(WIDE, [stable() + (numpy.full(3, 0.2),)])


def test_passive_two_ports():
    frequencies = grid()
    assert sparams.passive(attenuator(frequencies, 0.5)).all()
    assert sparams.passive(line(frequencies, 70.0, 1e-3)).all()
    assert not sparams.passive(numpy.array([[1.2, 0.01], [0.2, 1.2]])).any()
    assert not sparams.passive(numpy.array([[0.1, 0.0], [2.0, 0.1]])).any()
