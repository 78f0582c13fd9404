import math

import numpy
import pytest

from kusrfcells.rf import power

F0 = 28e9
PERIOD = 1 / F0
OMEGA = 2 * numpy.pi * F0
TAU = 136 * PERIOD


def grid(periods, fewest=100, most=300, seed=7):
    """Time points from 0 to periods / F0 with steps drawn between PERIOD / most and PERIOD / fewest."""
    rng = numpy.random.default_rng(seed)
    steps = rng.uniform(PERIOD / most, PERIOD / fewest, int(periods * most) + 10)
    time = numpy.concatenate(([0.0], numpy.cumsum(steps)))
    time = time[time < periods * PERIOD * (1 - 1e-9)]
    return numpy.append(time, periods * PERIOD)


def tones(time, lines):
    """Sum of cosines given as (multiple of F0, peak amplitude, phase)."""
    return sum(amplitude * numpy.cos(multiple * OMEGA * time + phase) for multiple, amplitude, phase in lines)


# fundamental power against V^2 / 2R


def test_fundamental_power_matches_hand_value():
    time = grid(60)
    differential = tones(time, [(1, 1.7, 0.3), (2, 0.3, 0.0), (3, 0.1, 1.0)])
    common = 0.8 + 0.05 * numpy.cos(2 * OMEGA * time)
    v_plus, v_minus = common + differential / 2, common - differential / 2
    pout = power.fundamental_power(time, v_plus, v_minus, F0, 40, 60 * PERIOD, 100.0)

    # 1.7 V peak across 100 ohm: 1.7^2 / 200 = 14.45 mW
    assert pout == pytest.approx(14.45e-3, rel=1e-3)
    assert pout != pytest.approx(1.7**2 / 100, rel=0.5)
    assert pout != pytest.approx(1.7**2 / 400, rel=0.5)


def test_fundamental_power_at_bench_step():
    # a fortieth of a period is the bench's step; linear resampling once read 0.41 % low here
    time = numpy.arange(60 * 40 + 1) * PERIOD / 40
    differential = tones(time, [(1, 1.7, 0.3)])
    pout = power.fundamental_power(time, differential / 2, -differential / 2, F0, 40, 60 * PERIOD, 100.0)
    assert pout == pytest.approx(14.45e-3, rel=1e-3)


def test_phasor_phase_is_referred_to_time_zero():
    time = grid(30)
    signal = tones(time, [(1, 0.5, 0.7), (2, 0.2, -1.1)]) + 0.25
    first = power.phasor(time, signal, F0, 10, 13.4 * PERIOD)
    second = power.phasor(time, signal, F0, 10, 29.9 * PERIOD, harmonic=2)
    assert abs(first) == pytest.approx(0.5, rel=1e-3)
    assert numpy.angle(first) == pytest.approx(0.7, abs=1e-3)
    assert abs(second) == pytest.approx(0.2, rel=1e-3)
    assert numpy.angle(second) == pytest.approx(-1.1, abs=2e-3)
    assert power.dc(time, signal, F0, 10, 29.9 * PERIOD) == pytest.approx(0.25, abs=1e-5)


def test_window_is_uniform_and_ends_short_of_end():
    time = grid(20)
    times = power.window(time, time, F0, 4, 20 * PERIOD, points_per_period=16)
    assert times.size == 64
    assert times[0] == pytest.approx(16 * PERIOD)
    assert times[-1] == pytest.approx(20 * PERIOD - PERIOD / 16)
    assert numpy.allclose(numpy.diff(times), PERIOD / 16)


# PAE at one drive


def test_pae_against_hand_calculation():
    time = grid(50)
    v_out = tones(time, [(1, 3.0, -0.4), (2, 0.4, 0.2), (3, 0.2, 0.0)])
    i_vcc = 0.040 + 0.012 * numpy.cos(2 * OMEGA * time) + 0.006 * numpy.cos(4 * OMEGA * time + 0.5)
    i_bias = 0.002 + 0.0005 * numpy.cos(OMEGA * time)

    pout = power.fundamental_power(time, v_out / 2, -v_out / 2, F0, 40, 50 * PERIOD, 100.0)
    pin = power.available_power(0.4, 100.0)
    pdc = power.dc_power_fft(time, 2.5, i_vcc, F0, 40, 50 * PERIOD) + power.dc_power_fft(
        time, 1.2, i_bias, F0, 40, 50 * PERIOD
    )
    # pout = 3.0^2 / 200 = 45 mW
    # pin = 0.4^2 / (8 * 100) = 0.2 mW
    # pdc = 2.5 V * 40 mA + 1.2 V * 2 mA = 102.4 mW
    # pae = 100 * (45 - 0.2) / 102.4 = 43.75 %
    assert pin == pytest.approx(0.2e-3, rel=1e-12)
    assert pdc == pytest.approx(102.4e-3, rel=1e-4)
    assert power.pae_pct(pout, pin, pdc) == pytest.approx(43.75, rel=1e-3)


@pytest.mark.parametrize("pdc", [0.0, -0.1, float("nan")])
def test_pae_refuses_bad_dc_power(pdc):
    with pytest.raises(ValueError):
        power.pae_pct(0.04, 0.001, pdc)


def test_available_power_refuses_bad_source():
    with pytest.raises(ValueError, match="source resistance"):
        power.available_power(0.4, 0.0)


# DC power two ways


def test_dc_power_methods_agree_on_ripple():
    time = grid(50, fewest=40, most=400, seed=11)
    voltage = 2.5 - 0.05 * numpy.cos(2 * OMEGA * time + 0.2)
    current = 0.040 + 0.015 * numpy.cos(2 * OMEGA * time) + 0.008 * numpy.abs(numpy.sin(OMEGA * time))
    by_fft = power.dc_power_fft(time, voltage, current, F0, 40, 47.3 * PERIOD)
    by_trapz = power.dc_power_trapz(time, voltage, current, F0, 40, 47.3 * PERIOD)

    # mean of |sin| is 2/pi, and the ripple product adds -0.05 * 0.015 / 2
    expected = 2.5 * (0.040 + 0.008 * 2 / numpy.pi) - 0.05 * 0.015 * numpy.cos(0.2) / 2
    assert by_fft == pytest.approx(expected, rel=1e-3)
    assert by_trapz == pytest.approx(expected, rel=1e-3)
    assert power.dc_check_pct(by_fft, by_trapz) < 0.1


def test_dc_check_catches_a_pulse_between_resampled_points():
    step = PERIOD / 64
    base = numpy.arange(30 * 64 + 1) * step
    centres = (numpy.arange(30) * 64 + 20.5) * step
    width = step / 8
    time = numpy.unique(numpy.concatenate((base, centres - width, centres, centres + width)))
    current = numpy.full(time.size, 0.040)
    # a triangle of base PERIOD / 256 and 0.4096 A adds 0.8 mA, 2 % of the mean
    current[numpy.isin(time, centres)] += 0.4096

    by_fft = power.dc_power_fft(time, 2.5, current, F0, 20, 30 * PERIOD)
    by_trapz = power.dc_power_trapz(time, 2.5, current, F0, 20, 30 * PERIOD)
    assert by_fft == pytest.approx(0.1, rel=1e-9)
    assert by_trapz == pytest.approx(0.102, rel=1e-6)
    assert power.dc_check_pct(by_fft, by_trapz) > power.DC_CHECK_LIMIT_PCT


@pytest.mark.parametrize("first, second", [(101.02, 100.0), (100.0, 101.02), (-101.02, -100.0)])
def test_dc_check_just_past_limit(first, second):
    assert power.dc_check_pct(first, second) == pytest.approx(1.0097, abs=1e-4)
    assert power.dc_check_pct(first, second) > power.DC_CHECK_LIMIT_PCT


@pytest.mark.parametrize("first, second", [(100.99, 100.0), (100.0, 100.99)])
def test_dc_check_just_inside_limit(first, second):
    assert power.dc_check_pct(first, second) < power.DC_CHECK_LIMIT_PCT


@pytest.mark.parametrize("first, second", [(0.0, 0.0), (float("nan"), 1.0), (1.0, None)])
def test_dc_check_refuses_undecidable_input(first, second):
    with pytest.raises(ValueError):
        power.dc_check_pct(first, second)


# settling


def drifting_level(drift):
    """Output and supply current whose amplitude approaches its final value with TAU."""
    time = grid(84, fewest=80, most=160, seed=3)
    scale = 1 - drift * numpy.exp(-time / TAU)
    output = 2.0 * scale * numpy.cos(OMEGA * time)
    current = 0.040 * scale + 0.01 * numpy.cos(2 * OMEGA * time)
    return time, output, current


def figures_at(time, output, current, end):
    return {
        "pout": power.fundamental_power(time, output / 2, -output / 2, F0, 10, end, 100.0),
        "pdc:vcc": 2.5 * power.dc(time, current, F0, 10, end),
    }


def test_thermal_drift_is_not_settled():
    time, output, current = drifting_level(0.05)
    first = figures_at(time, output, current, 40 * PERIOD)
    second = figures_at(time, output, current, 80 * PERIOD)
    moves = power.settle_moves(first, second)
    assert moves["pout"] > 0.02
    assert not power.settled(first, second)


def test_steady_level_is_settled():
    time, output, current = drifting_level(0.0)
    first = figures_at(time, output, current, 40 * PERIOD)
    second = figures_at(time, output, current, 80 * PERIOD)
    assert power.settled(first, second)


def level(pout=0.05, vcc=0.098, vbias=0.002):
    # DC powers in W; their total is 0.1 W
    return {"pout": pout, "pdc:vcc": vcc, "pdc:vbias": vbias}


@pytest.mark.parametrize("db, expected", [(0.0201, False), (-0.0201, False), (0.0199, True), (-0.0199, True)])
def test_settled_output_limit(db, expected):
    assert power.settled(level(), level(pout=0.05 * 10 ** (db / 10))) is expected


@pytest.mark.parametrize("step, expected", [(0.00051, False), (-0.00051, False), (0.00049, True), (-0.00049, True)])
def test_settled_supply_limit(step, expected):
    # 0.5 % of the 0.1 W total is 0.0005 W, whichever supply moves
    assert power.settled(level(), level(vbias=0.002 + step)) is expected
    assert power.settled(level(), level(vcc=0.098 + step)) is expected


def test_bias_supply_through_zero_is_settled():
    assert power.settled(level(vbias=-0.0001), level(vbias=0.0001))
    assert not power.settled(level(vcc=0.0, vbias=0.0), level(vcc=0.0, vbias=1e-6))
    assert power.settled(level(vbias=0.0), level(vbias=0.0))


def test_settled_refuses_missing_figures():
    short = level()
    del short["pdc:vbias"]
    with pytest.raises(ValueError, match="pdc:vbias"):
        power.settled(level(), short)
    with pytest.raises(ValueError, match="pdc:vbias"):
        power.settled(short, level())
    with pytest.raises(ValueError, match="missing pdc:vcc"):
        power.settled(level(), {**level(), "pdc:vcc": None})
    with pytest.raises(ValueError, match="missing pout"):
        power.settled({"pdc:vcc": 0.04}, {"pdc:vcc": 0.04})
    with pytest.raises(ValueError, match="unknown figure"):
        power.settled({**level(), "vcc": 0.04}, {**level(), "vcc": 0.04})


# thermal preset


@pytest.mark.parametrize("start_k, steady_k", [(300.15, 352.4), (371.0, 340.25)])
def test_thermal_target_recovers_steady_temperature(start_k, steady_k):
    def temperature(t):
        return steady_k + (start_k - steady_k) * math.exp(-t / TAU)

    first, span = 25 * PERIOD, 40 * PERIOD
    target = power.thermal_target(temperature(first), temperature(first + span), span, TAU)
    assert target == pytest.approx(steady_k, abs=1e-9)


def test_thermal_target_on_arrays():
    steady = numpy.array([352.4, 340.25, 318.0])
    start = numpy.array([300.15, 371.0, 318.0])
    span = 12 * PERIOD
    early = steady + (start - steady) * numpy.exp(-3 * PERIOD / TAU)
    late = steady + (start - steady) * numpy.exp(-15 * PERIOD / TAU)
    assert numpy.allclose(power.thermal_target(early, late, span, TAU), steady, atol=1e-9, rtol=0)


@pytest.mark.parametrize("span, tau", [(0.0, TAU), (PERIOD, 0.0), (PERIOD, float("nan"))])
def test_thermal_target_refuses_bad_times(span, tau):
    with pytest.raises(ValueError):
        power.thermal_target(300.0, 310.0, span, tau)


@pytest.mark.parametrize(
    "present, expected",
    [
        ({"q1": 352.51, "q2": 340.0, "q3": 330.0}, False),
        ({"q1": 352.0, "q2": 340.0, "q3": 329.49}, False),
        ({"q1": 352.49, "q2": 340.0, "q3": 330.51}, False),
        ({"q1": 352.49, "q2": 340.0, "q3": 329.51}, True),
    ],
)
def test_thermal_converged_limit(present, expected):
    targets = {"q1": 352.0, "q2": 340.0, "q3": 330.0}
    assert power.thermal_converged(targets, present) is expected


def test_thermal_converged_refuses_missing_device():
    with pytest.raises(ValueError, match="q2"):
        power.thermal_converged({"q1": 350.0, "q2": 340.0}, {"q1": 350.0})
    with pytest.raises(ValueError, match="no device"):
        power.thermal_converged({}, {})


# spurs


def spur_of(lines, periods=40):
    time = grid(periods + 6)
    return power.spur_dbc(time, tones(time, lines), F0, periods, (periods + 6) * PERIOD)


def test_spur_at_half_f0():
    lines = [(1, 1.5, 0.2), (2, 0.3, 0.0), (0.5, 1.5 * 10 ** (-15 / 20), 1.3)]
    assert spur_of(lines) == pytest.approx(-15.0, abs=0.1)


def test_harmonics_are_not_spurs():
    lines = [(1, 1.5, 0.2), (2, 0.5, 0.0), (3, 0.15, 0.4), (4, 0.05, 0.0)]
    assert spur_of(lines) < -80


@pytest.mark.parametrize("low, high", [(-20.0, -30.0), (-30.0, -20.0)])
def test_largest_spur_in_either_order(low, high):
    lines = [(1, 1.0, 0.0), (0.5, 10 ** (low / 20), 0.0), (1.5, 10 ** (high / 20), 0.7)]
    assert spur_of(lines) == pytest.approx(-20.0, abs=0.1)


def test_bins_beside_a_harmonic_are_lines():
    lines = [(1, 1.0, 0.0), (2, 0.3, 0.0), (2 + 1 / 40, 10 ** (-25 / 20), 0.0)]
    assert spur_of(lines) == pytest.approx(-25.0, abs=0.1)
    lines = [(1, 1.0, 0.0), (1 - 1 / 40, 10 ** (-33 / 20), 0.0)]
    assert spur_of(lines) == pytest.approx(-33.0, abs=0.1)


@pytest.mark.parametrize("periods", [11, 0, -4, 10.5, True])
def test_spur_refuses_bad_period_count(periods):
    time = grid(20)
    with pytest.raises(ValueError, match="period count"):
        power.spur_dbc(time, numpy.cos(OMEGA * time), F0, periods, 20 * PERIOD)


def test_spur_without_fundamental():
    time = grid(20)
    signal = numpy.cos(2 * OMEGA * time) + 0.01 * numpy.cos(0.5 * OMEGA * time)
    assert power.spur_dbc(time, signal, F0, 10, 20 * PERIOD) > 0
    with pytest.raises(ValueError, match="no fundamental"):
        power.spur_dbc(time, numpy.zeros(time.size), F0, 10, 20 * PERIOD)


# PAE at 6 dB back-off

SWEEP = [(4.0, 5.0), (8.0, 10.0), (11.0, 16.0), (13.0, 22.0), (14.5, 28.0), (15.2, 31.0), (15.0, 29.5)]


def test_backoff_pae_interpolates():
    # psat 15.2 dBm, target 9.2 dBm between 8 dBm (10 %) and 11 dBm (16 %)
    # 10 + (16 - 10) * 1.2 / 3 = 12.4 %
    assert power.backoff_pae(SWEEP) == pytest.approx(12.4, abs=1e-12)
    assert power.backoff_pae(list(reversed(SWEEP))) == pytest.approx(12.4, abs=1e-12)
    assert power.backoff_pae(SWEEP[3:] + SWEEP[:3]) == pytest.approx(12.4, abs=1e-12)


def test_backoff_pae_on_a_level():
    assert power.backoff_pae(SWEEP, backoff_db=4.2) == pytest.approx(16.0, abs=1e-12)
    assert power.backoff_pae([(9.2, 12.0), (15.2, 31.0)]) == pytest.approx(12.0, abs=1e-12)


def test_backoff_pae_refuses_short_sweep():
    with pytest.raises(ValueError, match="above Psat - 6 dB"):
        power.backoff_pae([(9.3, 13.0), (13.0, 22.0), (15.2, 31.0)])
    with pytest.raises(ValueError, match="no drive levels"):
        power.backoff_pae([])
    with pytest.raises(ValueError):
        power.backoff_pae([(4.0, float("nan")), (15.2, 31.0)])
    with pytest.raises(ValueError, match="pair"):
        power.backoff_pae([(4.0,), (15.2, 31.0)])


# peak values


@pytest.mark.parametrize(
    "waveforms, expected",
    [
        ({"q1": [0.1, 2.6, 1.0], "q2": [1.5, 2.0], "q3": [2.5]}, ("q1", 2.6)),
        ({"q1": [0.1, 2.4, 1.0], "q2": [1.5, 2.0], "q3": [0.0, 2.5]}, ("q3", 2.5)),
        ({"q1": [0.1, 2.4], "q2": [-3.1, 0.2], "q3": [2.5]}, ("q2", -3.1)),
    ],
)
def test_peak_abs(waveforms, expected):
    name, value = power.peak_abs({key: numpy.array(values) for key, values in waveforms.items()})
    assert name == expected[0]
    assert value == pytest.approx(expected[1])


@pytest.mark.parametrize("waveforms", [{}, {"q1": []}, {"q1": [1.0, float("nan")]}])
def test_peak_abs_refuses_bad_input(waveforms):
    with pytest.raises(ValueError):
        power.peak_abs(waveforms)


# missing and garbled records

TIME = numpy.linspace(0, 20 * PERIOD, 2001)
SIGNAL = numpy.cos(OMEGA * TIME)


def measures(time, signal, periods=10, end=20 * PERIOD):
    yield lambda: power.window(time, signal, F0, periods, end)
    yield lambda: power.phasor(time, signal, F0, periods, end)
    yield lambda: power.dc(time, signal, F0, periods, end)
    yield lambda: power.fundamental_power(time, signal, numpy.zeros(len(time)), F0, periods, end, 100.0)
    yield lambda: power.dc_power_fft(time, 2.5, signal, F0, periods, end)
    yield lambda: power.dc_power_trapz(time, 2.5, signal, F0, periods, end)
    yield lambda: power.spur_dbc(time, signal, F0, periods, end)


GARBLED = {
    "empty": dict(time=numpy.array([]), signal=numpy.array([]), match="empty"),
    "nan": dict(time=TIME, signal=numpy.where(TIME > 15 * PERIOD, numpy.nan, SIGNAL), match="NaN"),
    "unequal": dict(time=TIME, signal=SIGNAL[:-1], match="2000 points"),
    "decreasing": dict(time=TIME[::-1], signal=SIGNAL, match="not increasing"),
    "repeated": dict(
        time=numpy.sort(numpy.append(TIME, TIME[700])), signal=numpy.append(SIGNAL, 0.0), match="not increasing"
    ),
    "too long": dict(time=TIME, signal=SIGNAL, periods=22, match="not inside the record"),
    "past the end": dict(time=TIME, signal=SIGNAL, end=20.5 * PERIOD, match="not inside the record"),
    "odd": dict(time=TIME, signal=SIGNAL, periods=9, match="even"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_records_raise(case):
    arguments = dict(GARBLED[case])
    match = arguments.pop("match")
    for measure in measures(**arguments):
        with pytest.raises(ValueError, match=match):
            measure()


@pytest.mark.parametrize("points", [63, 2, 64.5])
def test_window_refuses_bad_point_count(points):
    with pytest.raises(ValueError, match="points per period"):
        power.window(TIME, SIGNAL, F0, 10, 20 * PERIOD, points_per_period=points)


def test_window_inside_record_is_accepted():
    for measure in measures(TIME, SIGNAL, periods=20):
        measure()


def test_spur_counts_a_common_mode_line():
    # a common-mode oscillation at 19.6 GHz leaves p - n clean but must not pass
    time = numpy.arange(40 * 64 + 1) * PERIOD / 64
    differential = 2.0 * numpy.cos(OMEGA * time)
    common = 1.0 * numpy.cos(2 * numpy.pi * 0.7 * F0 * time)
    plain = power.spur_dbc(time, differential, F0, 20, 40 * PERIOD)
    both = power.spur_dbc(time, differential, F0, 20, 40 * PERIOD, v_common=common)
    assert plain < -200
    assert both == pytest.approx(20 * numpy.log10(1.0 / 2.0), abs=0.1)


# Psat up to a stated compression

CROSSING = [(-20.0, -5.0, 1.0), (-10.0, 5.0, 8.0), (-4.0, 10.0, 20.0), (0.0, 12.0, 28.0), (3.0, 13.0, 30.0)]


def test_psat_interpolated_where_compression_crosses():
    # compression 0, 0, 1, 3 and 5 dB; 4 dB lies halfway from level 3 to level 4
    # pout 12 + 0.5 (13 - 12) = 12.5 dBm at 0 + 0.5 (3 - 0) = 1.5 dBm, PAE 28 + 0.5 (30 - 28) = 29 %
    saturated = power.saturation(CROSSING)
    assert saturated.psat_dbm == pytest.approx(12.5, abs=1e-12)
    assert saturated.pin_dbm == pytest.approx(1.5, abs=1e-12)
    assert saturated.pae_peak_pct == pytest.approx(29.0, abs=1e-12)
    assert saturated.level == 4


def test_psat_ignores_levels_past_the_compression():
    # the output keeps rising past 4 dB, as on the extracted cascode
    longer = CROSSING + [(6.0, 13.5, 29.0), (9.0, 13.9, 27.0)]
    assert power.saturation(longer) == power.saturation(CROSSING)


def test_backoff_on_the_curve_up_to_the_compression():
    # 12.5 - 6 = 6.5 dBm between 5 dBm (8 %) and 10 dBm (20 %): 8 + 12 x 1.5 / 5 = 11.6 %
    assert power.backoff_pae(power.saturation(CROSSING).curve) == pytest.approx(11.6, abs=1e-12)


def test_doherty_dip_before_the_compression_is_passed():
    # the main saturates at -3 dBm (0.17 dB/dB there), then the auxiliary lifts the gain again
    # 4 dB lies a third of the way from 3.5 dB to 5 dB: 11.5 + 1.5 / 3 = 12 dBm
    levels = [(-20.0, -5.0, 1.0), (-10.0, 5.0, 8.0), (-6.0, 8.5, 15.0), (-3.0, 9.0, 17.0), (0.0, 11.5, 24.0),
              (3.0, 13.0, 30.0)]
    saturated = power.saturation(levels)
    assert saturated.psat_dbm == pytest.approx(12.0, abs=1e-12)
    assert saturated.level == 5


def test_largest_output_before_the_compression_counts():
    # the output falls on the crossing segment, so the level before it holds Psat, and its PAE the peak
    levels = [(-20.0, -5.0, 1.0), (0.0, 14.0, 31.0), (3.0, 13.5, 26.0)]
    saturated = power.saturation(levels)
    assert saturated.psat_dbm == 14.0
    assert saturated.pae_peak_pct == 31.0
    assert saturated.curve[-1][0] == pytest.approx(14.0 - 0.5 * 3.0 / 3.5, abs=1e-12)


@pytest.mark.parametrize("levels, reached, level", [
    ([(-20.0, -5.0, 1.0), (-10.0, 5.0, 8.0), (-4.0, 10.0, 20.0), (0.0, 12.5, 28.0)], "2.500", 3),
    # the deepest compression is the dip, not the last level
    ([(-20.0, -5.0, 1.0), (-10.0, 5.0, 8.0), (-3.0, 9.0, 17.0), (0.0, 12.5, 24.0)], "3.000", 2),
])
def test_compression_short_of_the_limit_fails(levels, reached, level):
    with pytest.raises(ValueError, match=rf"reaches only {reached} dB \(level {level},"):
        power.saturation(levels)


def test_compression_exactly_at_the_limit_on_a_level():
    saturated = power.saturation([(0.0, 10.0, 5.0), (5.0, 14.0, 20.0), (10.0, 16.0, 25.0)])
    assert (saturated.psat_dbm, saturated.pin_dbm, saturated.pae_peak_pct, saturated.level) == (16.0, 10.0, 25.0, 2)


def test_compression_just_past_the_limit():
    # 4.001 dB at the second level: 4 / 4.001 of the way along the segment
    saturated = power.saturation([(0.0, 10.0, 5.0), (10.0, 15.999, 25.0)])
    assert saturated.psat_dbm == pytest.approx(10.0 + 5.999 * 4.0 / 4.001, abs=1e-9)
    assert saturated.level == 1
    with pytest.raises(ValueError, match="reaches only 3.999 dB"):
        power.saturation([(0.0, 10.0, 5.0), (10.0, 16.001, 25.0)])


def test_compression_limit_is_the_one_stated():
    assert power.saturation(CROSSING, compression_db=1.0).psat_dbm == pytest.approx(10.0, abs=1e-12)
    assert power.saturation(CROSSING, compression_db=2.0).psat_dbm == pytest.approx(11.0, abs=1e-12)


@pytest.mark.parametrize("levels, message", [
    ([(-20.0, -5.0, 1.0), (-10.0, float("nan"), 8.0), (3.0, 13.0, 30.0)], "pout_dbm is nan"),
    ([(-20.0, -5.0, 1.0), (-10.0, 5.0, float("inf")), (3.0, 13.0, 30.0)], "pae_pct is inf"),
    ([(-20.0, -5.0, 1.0), (3.0, 13.0, 30.0), (-10.0, 5.0, 8.0)], "drive does not rise at level 2"),
    ([(-20.0, -5.0, 1.0), (-20.0, -5.0, 1.0), (3.0, 13.0, 30.0)], "drive does not rise at level 1"),
    ([(-20.0, -5.0), (3.0, 13.0)], "triple"),
    ([(-20.0, -5.0, 1.0)], "at least two"),
    ([], "at least two"),
    ([(-20.0, "x", 1.0), (3.0, 13.0, 30.0)], "not a number"),
])
def test_saturation_refuses_bad_levels(levels, message):
    with pytest.raises(ValueError, match=message):
        power.saturation(levels)


@pytest.mark.parametrize("limit", [0.0, -4.0, float("nan")])
def test_saturation_refuses_bad_limit(limit):
    with pytest.raises(ValueError, match="compression"):
        power.saturation(CROSSING, compression_db=limit)
