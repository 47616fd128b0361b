import math

import numpy as np
import pytest

from polstep import measure


# edges

def triangle():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    wave = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    return time, wave


def test_edges_rising_and_falling_are_interpolated():
    time, wave = triangle()
    assert measure.edges(time, wave, 0.25) == pytest.approx([0.25, 2.25])
    assert measure.edges(time, wave, 0.25, rising=False) == pytest.approx([1.75, 3.75])


def test_edges_level_changes_the_crossing():
    time, wave = triangle()
    assert measure.edges(time, wave, 0.8)[0] == pytest.approx(0.8)
    assert measure.edges(time, wave, 0.8, rising=False)[0] == pytest.approx(1.2)


def test_edges_on_a_sine_match_the_analytic_times():
    time = np.linspace(0, 2e-6, 20001)
    wave = 0.6 + 0.5 * np.sin(2 * np.pi * 1e6 * time)
    rising = measure.edges(time, wave, 0.85)
    falling = measure.edges(time, wave, 0.85, rising=False)
    offset = math.asin(0.5) / (2 * np.pi * 1e6)
    assert rising == pytest.approx([offset, 1e-6 + offset], abs=1e-12)
    assert falling == pytest.approx([0.5e-6 - offset, 1.5e-6 - offset], abs=1e-12)


def test_edges_without_a_crossing_raise():
    time, wave = triangle()
    with pytest.raises(ValueError):
        measure.edges(time, wave, 1.5)
    with pytest.raises(ValueError):
        measure.edges(time, np.ones(5), 0.5, rising=False)


@pytest.mark.parametrize("time, wave", [
    ([], []),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 0.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ([[0.0, 1.0], [2.0, 3.0]], [[0.0, 1.0], [0.0, 1.0]]),
    (["a", "b"], [0.0, 1.0]),
])
def test_edges_garbled_input_raises(time, wave):
    with pytest.raises(ValueError):
        measure.edges(time, wave, 0.5)


# sample

def test_sample_interpolates_linearly():
    time = np.array([0.0, 1.0, 3.0])
    wave = np.array([0.0, 2.0, -2.0])
    assert measure.sample(time, wave, 0.5) == pytest.approx(1.0)
    assert measure.sample(time, wave, [1.0, 2.5, 3.0]) == pytest.approx([2.0, -1.0, -2.0])
    assert isinstance(measure.sample(time, wave, 0.5), float)


def test_sample_takes_the_value_after_a_breakpoint():
    time = np.array([0.0, 1.0, 1.0, 2.0])
    wave = np.array([0.0, 0.0, 1.0, 1.0])
    assert measure.sample(time, wave, 1.0) == pytest.approx(1.0)
    assert measure.sample(time, wave, 0.999) == pytest.approx(0.0)


@pytest.mark.parametrize("at", [-0.1, 3.01, [1.0, 4.0], [np.nan], []])
def test_sample_outside_record_or_garbled_raises(at):
    with pytest.raises(ValueError):
        measure.sample([0.0, 1.0, 3.0], [0.0, 2.0, -2.0], at)


def test_sample_mismatched_lengths_raise():
    with pytest.raises(ValueError):
        measure.sample([0.0, 1.0, 3.0], [0.0, 2.0], 0.5)


# bits_to_codes

def test_bits_to_codes_weights_lsb_first():
    high, low = 1.2, 0.05
    codes = [1, 128, 0, 255, 37, 200]
    bits = np.array([[high if (code >> k) & 1 else low for code in codes]
                     for k in range(8)])
    assert list(measure.bits_to_codes(bits, 0.6)) == codes


def test_bits_to_codes_uses_the_threshold():
    bits = np.zeros((8, 2))
    bits[0] = [0.5, 0.7]
    bits[3] = [0.7, 0.5]
    assert list(measure.bits_to_codes(bits, 0.6)) == [8, 1]
    assert list(measure.bits_to_codes(bits, 0.4)) == [9, 9]


@pytest.mark.parametrize("bits", [
    np.zeros(8),
    np.zeros((8, 0)),
    np.full((8, 3), np.nan),
    [[0.0, 1.0], [0.0]],
])
def test_bits_to_codes_garbled_raises(bits):
    with pytest.raises(ValueError):
        measure.bits_to_codes(bits, 0.6)


# ideal_code

def test_ideal_code_known_values():
    lsb = 0.6 / 256
    assert measure.ideal_code(0.0 + 0.5 * lsb) == 128
    assert measure.ideal_code(-0.5 * lsb) == 127
    assert measure.ideal_code(-0.3 + 0.5 * lsb) == 0
    assert measure.ideal_code(0.3 - 0.5 * lsb) == 255
    assert measure.ideal_code(42.5 * lsb) == 170
    assert list(measure.ideal_code([-0.2, 0.2])) == [42, 213]


def test_ideal_code_clips_and_follows_vref_and_bits():
    assert list(measure.ideal_code([-0.5, 0.5])) == [0, 255]
    assert measure.ideal_code(0.11, vref=0.2, bits=4) == 12
    assert measure.ideal_code(-0.09, vref=0.2, bits=4) == 4


@pytest.mark.parametrize("vin", [[], [np.nan], "x", [[0.1, 0.2]]])
def test_ideal_code_garbled_raises(vin):
    with pytest.raises(ValueError):
        measure.ideal_code(vin)


# code_error

def test_code_error_takes_the_worst_in_either_order():
    ideal = [10, 20, 30, 40]
    assert measure.code_error([10, 22, 29, 40], ideal) == 2
    assert measure.code_error([10, 19, 33, 40], ideal) == 3
    assert measure.code_error([13, 20, 30, 39], ideal) == 3
    assert measure.code_error([10, 20, 30, 40], ideal) == 0


def test_code_error_is_symmetric_in_sign():
    assert measure.code_error([5], [7]) == 2
    assert measure.code_error([7], [5]) == 2


@pytest.mark.parametrize("codes, ideal", [
    ([], []),
    ([1, 2], [1]),
    ([1.5], [1]),
    ([np.nan], [1]),
])
def test_code_error_garbled_raises(codes, ideal):
    with pytest.raises(ValueError):
        measure.code_error(codes, ideal)


# settle_error_lsb

def test_settle_error_on_an_exponential_matches_the_analytic_value():
    tau, offset, step, start = 24e-9, 0.5e-3, 0.15, 100e-9
    final = 0.02 + offset
    time = np.arange(0, 1.5e-6, 0.5e-9)
    wave = np.where(time < start, final - step,
                    final - step * np.exp(-(time - start) / tau))
    lsb = 0.6 / 256
    t_eval = start + 220e-9
    expected = step * math.exp(-220e-9 / tau) / lsb
    result = measure.settle_error_lsb(time, wave, t_eval, final, lsb)
    assert result == pytest.approx(expected, rel=1e-6)


def test_settle_error_sees_a_wrong_final_value_either_side():
    time = np.array([0.0, 1.0])
    wave = np.array([0.1, 0.1])
    assert measure.settle_error_lsb(time, wave, 0.5, 0.1 + 3e-3, 1e-3) == pytest.approx(3.0)
    assert measure.settle_error_lsb(time, wave, 0.5, 0.1 - 2e-3, 1e-3) == pytest.approx(2.0)


@pytest.mark.parametrize("t_eval, final, lsb", [
    (2.0, 0.0, 1e-3),
    (0.5, np.nan, 1e-3),
    (0.5, 0.0, 0.0),
    (0.5, 0.0, -1e-3),
])
def test_settle_error_garbled_raises(t_eval, final, lsb):
    with pytest.raises(ValueError):
        measure.settle_error_lsb([0.0, 1.0], [0.0, 1.0], t_eval, final, lsb)


# average_power_mw

def test_average_power_weights_by_time():
    time = np.array([0.0, 1e-6, 1e-6, 4e-6])
    current = np.array([1e-3, 1e-3, 2e-3, 2e-3])
    assert measure.average_power_mw(time, current, 1.2, 0.0, 4e-6) == pytest.approx(2.1)
    assert measure.average_power_mw(time, current, 1.2, 2e-6, 4e-6) == pytest.approx(2.4)


def test_average_power_takes_either_current_sign():
    time = np.linspace(0, 1e-6, 11)
    current = np.full(11, -0.5e-3)
    assert measure.average_power_mw(time, current, 1.2, 0, 1e-6) == pytest.approx(0.6)


def test_average_power_integrates_a_ramp_exactly():
    time = np.array([0.0, 2e-6])
    current = np.array([0.0, 2e-3])
    assert measure.average_power_mw(time, current, 1.0, 0.5e-6, 1.5e-6) == pytest.approx(1.0)


@pytest.mark.parametrize("t0, t1", [(0.0, 2e-6), (1e-6, 0.5e-6), (-1e-6, 0.5e-6)])
def test_average_power_bad_window_raises(t0, t1):
    with pytest.raises(ValueError):
        measure.average_power_mw([0.0, 1e-6], [1e-3, 1e-3], 1.2, t0, t1)


def test_average_power_garbled_raises():
    with pytest.raises(ValueError):
        measure.average_power_mw([0.0, 1e-6], [1e-3, np.nan], 1.2, 0, 1e-6)
    with pytest.raises(ValueError):
        measure.average_power_mw([0.0, 1e-6], [1e-3], 1.2, 0, 1e-6)
    with pytest.raises(ValueError):
        measure.average_power_mw([0.0, 1e-6], [1e-3, 1e-3], np.nan, 0, 1e-6)


# phase_margin

def loop_gain(freq, dc_gain, poles):
    s = 2j * np.pi * freq
    gain = dc_gain * np.ones_like(s)
    for pole in poles:
        gain = gain / (1 + s / (2 * np.pi * pole))
    return gain


def test_phase_margin_two_pole_loop():
    freq = np.logspace(2, 10, 4001)
    gain = loop_gain(freq, 1000, [1e4, 1e7])
    # |T| = 1 where x^2 (1 + x^2) = 1 with x = f / 10 MHz
    crossing = 1e7 * math.sqrt((math.sqrt(5) - 1) / 2)
    expected = 180 - math.degrees(math.atan(crossing / 1e4) + math.atan(crossing / 1e7))
    assert measure.phase_margin(freq, gain) == pytest.approx(expected, abs=0.05)


def test_phase_margin_below_zero_for_three_poles():
    freq = np.logspace(2, 10, 4001)
    gain = loop_gain(freq, 1e4, [1e5, 1e6, 1e6])
    assert measure.phase_margin(freq, gain) < 0


def test_phase_margin_single_pole_is_ninety():
    freq = np.logspace(3, 9, 3001)
    gain = loop_gain(freq, 100, [1e4])
    assert measure.phase_margin(freq, gain) == pytest.approx(90.57, abs=0.05)


@pytest.mark.parametrize("freq, gain", [
    (np.logspace(3, 6, 10), 10 * np.ones(10)),
    (np.logspace(3, 6, 10), 0.1 * np.ones(10)),
    (np.logspace(3, 6, 10), np.ones(9)),
    (np.logspace(6, 3, 10), np.linspace(10, 0.1, 10)),
    (np.logspace(3, 6, 10), np.full(10, np.nan)),
    ([], []),
])
def test_phase_margin_garbled_or_no_crossing_raises(freq, gain):
    with pytest.raises(ValueError):
        measure.phase_margin(freq, gain)
