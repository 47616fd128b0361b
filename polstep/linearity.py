"""Static and dynamic linearity of code records."""

import numpy as np

from polstep.measure import _vector


def _codes(codes, bits, minimum):
    array = _vector("codes", codes, minimum)
    if np.any(array != np.round(array)):
        raise ValueError("codes hold non-integer values")
    if array.min() < 0 or array.max() > 2**bits - 1:
        raise ValueError(f"codes outside 0 to {2**bits - 1}")
    return array.astype(np.int64)


def histogram_dnl_inl(codes, bits=8, min_hits=256):
    """DNL and INL in LSB of a ramp record, by code histogram.

    Returns (dnl, inl): dnl[i] is the DNL of code i + 1 (codes 1 to 2**bits - 2), and
    inl[i] the INL at the lower edge of code i + 1, with the end points fitted.
    """
    levels = 2**bits
    inner = levels - 2
    codes = _codes(codes, bits, min_hits * inner)
    hits = np.bincount(codes, minlength=levels)

    # The ramp must overdrive both ends, or the end codes are not the full-scale ones.
    if hits[0] == 0 or hits[-1] == 0:
        raise ValueError("the ramp does not reach both end codes")
    widths = hits[1:-1].astype(float)
    if widths.sum() < min_hits * inner:
        raise ValueError(f"{widths.sum():.0f} hits in codes 1 to {levels - 2}, "
                         f"needs at least {min_hits} a code")

    # Widths normalised to their mean make the end-point line pass through both ends.
    dnl = widths / widths.mean() - 1.0
    inl = np.concatenate(([0.0], np.cumsum(dnl)[:-1]))
    return dnl, inl


def largest_dnl_inl(codes, bits=8, min_hits=256):
    """Largest |DNL| and |INL| in LSB; a missing code counts as 1."""
    dnl, inl = histogram_dnl_inl(codes, bits, min_hits)
    return float(np.max(np.abs(dnl))), float(np.max(np.abs(inl)))


def sndr_db(codes, cycles, bits=8):
    """SNDR of a coherent sine record, no window: DC left out, every bin but the
    signal's counted as noise and distortion."""
    codes = _codes(codes, bits, 64)
    points = codes.size
    if int(cycles) != cycles or not 0 < cycles < points / 2:
        raise ValueError(f"cycles must be an integer from 1 to {points // 2 - 1}, got {cycles!r}")
    cycles = int(cycles)
    if np.gcd(cycles, points) != 1:
        raise ValueError(f"{cycles} cycles in {points} points repeat the same samples")

    power = np.abs(np.fft.fft(codes.astype(float))) ** 2
    signal = power[cycles] + power[points - cycles]
    rest = power[1:].sum() - signal
    if signal == 0:
        raise ValueError("no signal in the record")
    if rest <= 0:
        raise ValueError("no noise in the record, which a quantised sine cannot give")
    return float(10 * np.log10(signal / rest))
