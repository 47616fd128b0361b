"""Waveform measurements on simulation records."""

import numpy as np


def _vector(name, values, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < minimum:
        raise ValueError(f"{name} has {array.size} points, needs at least {minimum}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


def _scalar(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not np.isfinite(number):
        raise ValueError(f"{name} is not finite: {value!r}")
    return number


def _record(time, wave, minimum=2):
    time = _vector("time", time, minimum)
    wave = _vector("wave", wave, minimum)
    if time.size != wave.size:
        raise ValueError(f"time has {time.size} points but wave has {wave.size}")
    if np.any(np.diff(time) < 0):
        raise ValueError("time is not monotonic")
    if time[-1] <= time[0]:
        raise ValueError("time record has zero length")
    return time, wave


def edges(time, wave, level, rising=True):
    """Times where wave crosses level, linearly interpolated."""
    time, wave = _record(time, wave)
    level = _scalar("level", level)

    before, after = wave[:-1], wave[1:]
    if rising:
        found = np.flatnonzero((before < level) & (after >= level))
    else:
        found = np.flatnonzero((before > level) & (after <= level))
    if found.size == 0:
        direction = "rising" if rising else "falling"
        raise ValueError(f"no {direction} crossing of {level:g}")

    fraction = (level - wave[found]) / (wave[found + 1] - wave[found])
    return time[found] + fraction * (time[found + 1] - time[found])


def sample(time, wave, at):
    """Wave at the given times, linearly interpolated."""
    time, wave = _record(time, wave)
    scalar = np.ndim(at) == 0
    points = _vector("at", np.atleast_1d(at))
    if points.min() < time[0] or points.max() > time[-1]:
        raise ValueError(
            f"sample time outside the record {time[0]:g} to {time[-1]:g}")

    # Take the right-hand value at a repeated time point (a breakpoint).
    index = np.searchsorted(time, points, side="right") - 1
    index = np.clip(index, 0, time.size - 2)
    span = time[index + 1] - time[index]
    fraction = np.divide(points - time[index], span,
                         out=np.ones_like(points), where=span > 0)
    values = wave[index] + fraction * (wave[index + 1] - wave[index])
    return float(values[0]) if scalar else values


def bits_to_codes(bit_waves_lsb_first, threshold):
    """Integer codes from sampled bit voltages, shape [bits, N], LSB first."""
    try:
        bits = np.asarray(bit_waves_lsb_first, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"bit values are not numeric: {error}") from None
    if bits.ndim != 2 or bits.shape[0] < 1 or bits.shape[1] < 1:
        raise ValueError(f"bit values must have shape [bits, N], got {bits.shape}")
    if not np.all(np.isfinite(bits)):
        raise ValueError("bit values hold NaN or infinite values")
    threshold = _scalar("threshold", threshold)

    weights = np.left_shift(1, np.arange(bits.shape[0]))
    return ((bits > threshold).astype(np.int64) * weights[:, None]).sum(axis=0)


def ideal_code(vin_diff, vref=0.3, bits=8):
    """Ideal ADC code: floor((vin + vref) / LSB), clipped to the code range."""
    vref = _scalar("vref", vref)
    if vref <= 0:
        raise ValueError(f"vref must be positive, got {vref:g}")
    if int(bits) != bits or bits < 1:
        raise ValueError(f"bits must be a positive integer, got {bits!r}")
    scalar = np.ndim(vin_diff) == 0
    vin = _vector("vin_diff", np.atleast_1d(vin_diff))

    lsb = 2 * vref / 2**bits
    codes = np.clip(np.floor((vin + vref) / lsb), 0, 2**bits - 1).astype(np.int64)
    return int(codes[0]) if scalar else codes


def _integers(name, values):
    array = _vector(name, np.atleast_1d(values))
    if np.any(array != np.round(array)):
        raise ValueError(f"{name} holds non-integer values")
    return array.astype(np.int64)


def code_error(codes, ideal):
    """Largest |code - ideal| over the record."""
    codes = _integers("codes", codes)
    ideal = _integers("ideal", ideal)
    if codes.size != ideal.size:
        raise ValueError(f"{codes.size} codes against {ideal.size} ideal codes")
    return int(np.max(np.abs(codes - ideal)))


def settle_error_lsb(time, wave, t_eval, final_value, lsb):
    """Distance of wave(t_eval) from its final value, in LSB."""
    final_value = _scalar("final_value", final_value)
    lsb = _scalar("lsb", lsb)
    if lsb <= 0:
        raise ValueError(f"lsb must be positive, got {lsb:g}")
    value = sample(time, wave, _scalar("t_eval", t_eval))
    return abs(value - final_value) / lsb


def average_power_mw(time, current, vdd, t0, t1):
    """Mean of |current| from t0 to t1 (trapezoid) times vdd, in mW."""
    time, current = _record(time, current)
    vdd = _scalar("vdd", vdd)
    t0, t1 = _scalar("t0", t0), _scalar("t1", t1)
    if t1 <= t0:
        raise ValueError(f"averaging window {t0:g} to {t1:g} is empty")

    inside = (time > t0) & (time < t1)
    points = np.concatenate(([t0], time[inside], [t1]))
    ends = sample(time, current, [t0, t1])
    magnitude = np.abs(np.concatenate(([ends[0]], current[inside], [ends[1]])))
    charge = np.sum(0.5 * (magnitude[1:] + magnitude[:-1]) * np.diff(points))
    return charge / (t1 - t0) * vdd * 1e3


def phase_margin(freq, loop_gain_complex):
    """180 degrees plus the loop-gain phase where |T| first falls through 1."""
    freq = _vector("freq", freq, 2)
    try:
        gain = np.asarray(loop_gain_complex, dtype=complex)
    except (TypeError, ValueError) as error:
        raise ValueError(f"loop gain is not numeric: {error}") from None
    if gain.ndim != 1 or gain.size != freq.size:
        raise ValueError(f"loop gain has shape {gain.shape}, freq has {freq.size} points")
    if not np.all(np.isfinite(gain)):
        raise ValueError("loop gain holds NaN or infinite values")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise ValueError("freq must be positive and strictly increasing")
    if np.any(gain == 0):
        raise ValueError("loop gain is zero at some frequency")

    magnitude_db = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    found = np.flatnonzero((magnitude_db[:-1] >= 0) & (magnitude_db[1:] < 0))
    if found.size == 0:
        raise ValueError("|T| never falls through 1")

    # Interpolate the phase against |T| in dB between the two points.
    i = found[0]
    fraction = magnitude_db[i] / (magnitude_db[i] - magnitude_db[i + 1])
    return 180.0 + phase[i] + fraction * (phase[i + 1] - phase[i])
