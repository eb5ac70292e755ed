# ==============================================================================
# test_measure.py         measurement code against known answers
# ==============================================================================
import cmath
import math

import pytest

from addend import measure
from addend.errors import BenchError


# ------------------------------------------------------------------------------
# Box method
# ------------------------------------------------------------------------------
def test_box_tc_of_a_straight_line():
    temps = [-40.0, 27.0, 125.0]
    volts = [1.2 - 1e-4 * 67, 1.2, 1.2 + 1e-4 * 98]
    # 1e-4 V/C over 1.2 V is 83.3 ppm/C
    assert measure.box_tc_ppm(temps, volts, 1.2) == pytest.approx(83.333, rel=1e-4)


def test_box_tc_takes_the_whole_box_of_a_bow():
    temps = [-40.0, 40.0, 125.0]
    bowed = [1.199, 1.2, 1.199]
    assert measure.box_tc_ppm(temps, bowed, 1.2) == pytest.approx(1e-3 / 1.2 / 165 * 1e6)
    assert measure.box_tc_ppm(temps, list(reversed(bowed)), 1.2) == \
        pytest.approx(measure.box_tc_ppm(temps, bowed, 1.2))


def test_box_tc_refuses_a_short_or_unordered_sweep():
    with pytest.raises(BenchError):
        measure.box_tc_ppm([27.0], [1.2], 1.2)
    with pytest.raises(BenchError):
        measure.box_tc_ppm([125.0, -40.0], [1.2, 1.2], 1.2)
    with pytest.raises(BenchError):
        measure.box_tc_ppm([-40.0, 125.0], [0.0, 0.0], 0.0)


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------
def exponential(tau, final=2.4, stop=200e-6, step=0.1e-6):
    times = [k * step for k in range(int(stop / step) + 1)]
    return times, [final * (1 - math.exp(-t / tau)) for t in times]


def test_settle_time_of_an_exponential():
    times, values = exponential(5e-6)
    # 0.5 % band: tau * ln(200)
    expected = 5e-6 * math.log(200)
    assert measure.settle_time(times, values, 2.4, 0.005, 0.0) == pytest.approx(expected, abs=0.2e-6)


def test_settle_time_doubles_with_tau_and_counts_from_start():
    times, values = exponential(10e-6)
    slow = measure.settle_time(times, values, 2.4, 0.005, 0.0)
    assert slow == pytest.approx(2 * 5e-6 * math.log(200), abs=0.2e-6)
    assert measure.settle_time(times, values, 2.4, 0.005, 10e-6) == pytest.approx(slow - 10e-6, abs=1e-9)


def test_settle_time_sees_a_late_glitch():
    times, values = exponential(5e-6)
    glitched = [v - 0.1 if abs(t - 150e-6) < 1e-9 else v for t, v in zip(times, values)]
    assert measure.settle_time(times, glitched, 2.4, 0.005, 0.0) == pytest.approx(150e-6, abs=1e-9)


def test_settling_fails_when_the_end_is_outside_or_moving():
    times, values = exponential(100e-6)
    with pytest.raises(BenchError):
        measure.final_value(times, values, 20e-6, 0.001)
    with pytest.raises(BenchError):
        measure.settle_time(times, values, 2.4, 0.005, 0.0)


def test_final_value_of_a_flat_end():
    times, values = exponential(5e-6)
    assert measure.final_value(times, values, 20e-6, 0.001) == pytest.approx(2.4, rel=1e-6)


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------
def two_pole_loop(frequency, dc_gain=1e4, pole1=100.0, pole2=1e6):
    s = 1j * frequency
    return dc_gain / ((1 + s / pole1) * (1 + s / pole2))


def injections(loop, z_ratio, frequency):
    """Voltage and current injection results for a loop T with Zout/Zin = z_ratio."""
    g = -loop * (1 + z_ratio)          # open-circuit gain from the loaded side back
    v_return = 1.0 / (1 - g + z_ratio)  # from v_return - v_forward = 1
    v_forward = (g - z_ratio) * v_return
    i_return = 1.0                     # current injection: joint at v = z_in * i_return
    i_forward = (g - 1) / z_ratio * i_return
    return v_forward, v_return, i_forward, i_return


@pytest.mark.parametrize("z_ratio", [1e-3, 0.5, 3.0])
def test_tian_recovers_the_loop_whatever_the_impedances(z_ratio):
    for frequency in (10.0, 1e5, 3e6):
        loop = two_pole_loop(frequency)
        measured = measure.tian_loop_gain(*injections(loop, z_ratio, frequency))
        assert measured == pytest.approx(loop, rel=1e-9)


def test_phase_margin_of_a_two_pole_loop():
    freqs = [10 ** (k / 40) for k in range(0, 360)]
    gains = [two_pole_loop(f) for f in freqs]
    crossing = 1e6 * math.sqrt((math.sqrt(5) - 1) / 2)   # |T| = 1 with f1 << fc
    expected = 180 - math.degrees(math.atan(crossing / 100) + math.atan(crossing / 1e6))
    assert measure.phase_margin(freqs, gains) == pytest.approx(expected, abs=0.5)


def test_phase_margin_of_an_inverted_loop_is_no_figure():
    freqs = [10 ** (k / 40) for k in range(0, 360)]
    with pytest.raises(BenchError, match="positive feedback"):
        measure.phase_margin(freqs, [-two_pole_loop(f) for f in freqs])


def test_phase_margin_of_a_three_pole_loop_goes_negative():
    def loop(f):
        return two_pole_loop(f) / (1 + 1j * f / 1e5) ** 2
    freqs = [10 ** (k / 40) for k in range(0, 360)]
    dense = [10 ** (k / 4000) for k in range(16000, 28000)]
    crossing = min(dense, key=lambda f: abs(abs(loop(f)) - 1))
    lag = math.atan(crossing / 100) + math.atan(crossing / 1e6) + 2 * math.atan(crossing / 1e5)
    expected = 180 - math.degrees(lag)
    assert expected < -10
    assert measure.phase_margin(freqs, [loop(f) for f in freqs]) == pytest.approx(expected, abs=1.0)


def test_phase_margin_needs_a_loop():
    freqs = [10.0, 100.0, 1000.0]
    with pytest.raises(BenchError):
        measure.phase_margin(freqs, [0.5, 0.2, 0.1])
    with pytest.raises(BenchError):
        measure.phase_margin(freqs, [50.0, 20.0, 10.0])
    with pytest.raises(BenchError):
        measure.tian_loop_gain(1.0, 0.0, 1.0, 1.0)


# ------------------------------------------------------------------------------
# Rejection, noise and function
# ------------------------------------------------------------------------------
def test_rejection_and_gain_at():
    freqs = [100.0, 1e3, 1e4]
    gains = [1e-3, 2e-3, 4e-3]
    assert measure.gain_at(freqs, gains, 1e3) == pytest.approx(2e-3)
    assert measure.rejection_db(2e-3) == pytest.approx(53.98, abs=0.01)
    with pytest.raises(BenchError):
        measure.rejection_db(0.0)
    with pytest.raises(BenchError):
        measure.gain_at(freqs, gains, 1e5)


def test_noise_of_a_white_density():
    freqs = [0.05 * 1.1 ** k for k in range(70)]
    density = 1e-6
    expected = 6.6 * density * math.sqrt(10 - 0.1)
    assert measure.noise_vpp(freqs, [density] * len(freqs)) == pytest.approx(expected, rel=1e-6)
    assert measure.noise_vpp(freqs, [2 * density] * len(freqs)) == pytest.approx(2 * expected, rel=1e-6)


def test_noise_needs_the_whole_band():
    with pytest.raises(BenchError):
        measure.noise_vpp([1.0, 20.0], [1e-6, 1e-6])


def test_worst_error_in_both_orders():
    small, large = {0: 1.001, 7: 2.4024}, {0: 1.002, 7: 2.4012}
    assert measure.worst_error_pct(small) == pytest.approx(0.1)
    assert measure.worst_error_pct(dict(reversed(list(small.items())))) == pytest.approx(0.1)
    assert measure.worst_error_pct(large) == pytest.approx(0.2)
    assert measure.worst_error_pct({0: 0.998}) == pytest.approx(0.2)
    with pytest.raises(BenchError):
        measure.worst_error_pct({})


def test_phase_margin_round_one_unstable_pole():
    # T = 2 / (s/p - 1): crosses 1 at sqrt(3) p with 60 degrees to spare
    pole = 1e4
    freqs = [10 ** (1 + k / 50) for k in range(300)]
    gains = [2 / (1j * f / pole - 1) for f in freqs]
    assert measure.phase_margin(freqs, gains, unstable_poles=1) == pytest.approx(60.0, abs=0.5)
    with pytest.raises(BenchError, match="positive feedback"):
        measure.phase_margin(freqs, gains)
    with pytest.raises(BenchError, match="not as a loop"):
        measure.phase_margin(freqs, [-g for g in gains], unstable_poles=1)


# ------------------------------------------------------------------------------
# Noise split and bias
# ------------------------------------------------------------------------------
def test_noise_split_ranks_by_power_in_either_order():
    for densities in ({"a": 3e-6, "b": 4e-6}, {"b": 4e-6, "a": 3e-6}):
        ranked = measure.noise_split(densities, 5e-6)
        assert [name for name, _, _ in ranked] == ["b", "a"]
        assert [share for _, _, share in ranked] == pytest.approx([64.0, 36.0])


def test_noise_split_must_add_up():
    with pytest.raises(BenchError, match="add up"):
        measure.noise_split({"a": 3e-6, "b": 4e-6}, 10e-6)
    with pytest.raises(BenchError, match="add up"):
        measure.noise_split({"a": 3e-6, "b": 4e-6}, 2.5e-6)
    with pytest.raises(BenchError):
        measure.noise_split({}, 5e-6)
    with pytest.raises(BenchError):
        measure.noise_split({"a": 0.0}, 0.0)


def test_least_headroom_picks_the_smallest_in_either_order():
    first = {"xmpc1": (0.5, 0.1), "xmpbc": (0.3, 0.17)}
    second = {"xmpbc": (0.3, 0.17), "xmpc1": (0.5, 0.1)}
    for devices in (first, second):
        name, margin = measure.least_headroom(devices)
        assert name == "xmpbc"
        assert margin == pytest.approx(0.13)
    # PMOS values may come with either sign
    assert measure.least_headroom({"x": (-0.5, -0.3)})[1] == pytest.approx(0.2)
    assert measure.least_headroom({"x": (0.05, 0.1)})[1] == pytest.approx(-0.05)
    with pytest.raises(BenchError):
        measure.least_headroom({})


def test_share_pct():
    assert measure.share_pct(1e-6, 4e-6) == pytest.approx(25.0)
    assert measure.share_pct(-1e-6, 4e-6) == pytest.approx(-25.0)
    with pytest.raises(BenchError):
        measure.share_pct(1e-6, 0.0)
    with pytest.raises(BenchError):
        measure.share_pct(1e-6, -4e-6)


# ------------------------------------------------------------------------------
# Damping ratio of a step response
# ------------------------------------------------------------------------------
def damped(zeta, phase=0.0, final=1.2, amplitude=5e-3, start=2e-6, f0=3e5):
    """final plus a damped sinusoid of the given zeta from start, sampled finely."""
    w0 = 2 * math.pi * f0
    wd = w0 * math.sqrt(1 - zeta ** 2)
    times = [k * 10e-9 for k in range(6000)]
    values = [final + (amplitude * math.exp(-zeta * w0 * (t - start)) * math.sin(wd * (t - start) + phase)
                       if t >= start else 0.0) for t in times]
    return times, values


@pytest.mark.parametrize("zeta", [0.03, 0.1, 0.2, 0.37, 0.5, 0.6])
def test_damping_of_a_damped_sinusoid(zeta):
    times, values = damped(zeta)
    assert measure.damping_ratio(times, values, 2e-6, 1.2) == pytest.approx(zeta, rel=0.01)
    times, values = damped(zeta, phase=1.0, amplitude=-3e-3)
    assert measure.damping_ratio(times, values, 2e-6, 1.2) == pytest.approx(zeta, rel=0.01)


def test_damping_with_no_second_extremum_is_the_floors_bound():
    # an overdamped return, two real poles: one extremum only
    times = [k * 10e-9 for k in range(3000)]
    values = [1.2 + (5e-3 * (math.exp(-(t - 2e-6) / 1e-6) - math.exp(-(t - 2e-6) / 0.2e-6))
                     if t >= 2e-6 else 0) for t in times]
    bound = -math.log(measure.DAMPING_FLOOR) / math.sqrt(math.pi ** 2 + math.log(measure.DAMPING_FLOOR) ** 2)
    assert measure.damping_ratio(times, values, 2e-6, 1.2) == pytest.approx(bound)
    assert bound == pytest.approx(0.690, abs=1e-3)


def test_damping_takes_the_least_over_the_pairs():
    # a first undershoot of a quarter, then a sinusoid of zeta 0.6
    times = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0]
    r = math.exp(-math.pi * 0.6 / math.sqrt(1 - 0.36))
    values = [0.0, 4.0, -1.0, r, -r * r, 0.0, 0.0]
    zeta = measure.damping_ratio(times, values, 0.5, 0.0)
    assert zeta == pytest.approx(-math.log(0.25) / math.sqrt(math.pi ** 2 + math.log(0.25) ** 2))


def test_damping_of_a_growing_or_missing_response():
    assert measure.damping_ratio([0, 1, 2, 3, 4], [0, 1, -2, 3, 0], 0.5, 0.0) == 0.0
    with pytest.raises(BenchError, match="never leaves"):
        measure.damping_ratio([0, 1, 2, 3], [1.2, 1.2, 1.2, 1.2], 0.5, 1.2)
    with pytest.raises(BenchError, match="fewer than three"):
        measure.damping_ratio([0, 1, 2], [0, 1, 0], 1.5, 0.0)
