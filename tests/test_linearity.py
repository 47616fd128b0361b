import numpy as np
import pytest

from polstep import linearity


def ramp_codes(widths, hits=256, ends=300):
    """Codes of a ramp whose codes 1 to 254 have the given widths in LSB."""
    counts = np.concatenate(([ends], np.round(np.asarray(widths) * hits), [ends]))
    return np.repeat(np.arange(256), counts.astype(int))


def sine_codes(amplitude_lsb, cycles=199, points=4096, bits=8, phase=0.1):
    levels = 2**bits
    k = np.arange(points)
    wave = levels / 2 + amplitude_lsb * np.sin(2 * np.pi * cycles * k / points + phase)
    return np.clip(np.floor(wave), 0, levels - 1)


# histogram DNL and INL

def test_ideal_ramp_has_zero_dnl_and_inl():
    dnl, inl = linearity.histogram_dnl_inl(ramp_codes(np.ones(254)))
    assert dnl.shape == (254,) and inl.shape == (254,)
    assert np.all(dnl == 0) and np.all(inl == 0)
    assert linearity.largest_dnl_inl(ramp_codes(np.ones(254))) == (0.0, 0.0)


def test_ideal_quantiser_on_a_fine_ramp_has_zero_dnl():
    vin = np.linspace(-1.02, 1.02, 70000) * 128 + 128
    dnl, inl = linearity.largest_dnl_inl(np.clip(np.floor(vin), 0, 255))
    assert dnl < 0.01 and inl < 0.01


def test_double_code_and_missing_neighbour_give_plus_and_minus_one():
    widths = np.ones(254)
    widths[99] = 2.0   # code 100
    widths[100] = 0.0  # code 101
    dnl, inl = linearity.histogram_dnl_inl(ramp_codes(widths))
    assert dnl[99] == pytest.approx(1.0)
    assert dnl[100] == pytest.approx(-1.0)
    assert np.delete(dnl, [99, 100]) == pytest.approx(0.0)
    assert linearity.largest_dnl_inl(ramp_codes(widths))[0] == pytest.approx(1.0)


def test_a_missing_code_counts_one_against_smaller_errors():
    widths = np.ones(254)
    widths[40] = 0.0
    widths[41] = 0.5
    widths[42] = 1.5
    dnl, inl = linearity.histogram_dnl_inl(ramp_codes(widths, hits=300))
    assert dnl[40] == -1.0
    assert linearity.largest_dnl_inl(ramp_codes(widths, hits=300))[0] == 1.0


@pytest.mark.parametrize("wide, narrow", [(1.5, 0.25), (1.75, 0.5)])
def test_largest_dnl_takes_either_sign(wide, narrow):
    widths = np.ones(254)
    widths[10] = wide
    widths[200] = narrow
    mean = widths.mean()
    expected = max(wide / mean - 1, 1 - narrow / mean)
    assert linearity.largest_dnl_inl(ramp_codes(widths, 300))[0] == pytest.approx(expected)
    assert linearity.largest_dnl_inl(ramp_codes(widths[::-1], 300))[0] == pytest.approx(expected)


def test_inl_is_the_end_point_fitted_sum():
    widths = np.ones(254)
    widths[9] = 1.5    # code 10
    widths[19] = 0.5   # code 20
    dnl, inl = linearity.histogram_dnl_inl(ramp_codes(widths))
    assert inl[:10] == pytest.approx(0.0)
    assert inl[10:20] == pytest.approx(0.5)
    assert inl[20:] == pytest.approx(0.0)
    assert linearity.largest_dnl_inl(ramp_codes(widths))[1] == pytest.approx(0.5)


def test_inl_keeps_its_sign_and_fits_a_gain_error_out():
    widths = np.ones(254)
    widths[9] = 0.5
    widths[19] = 1.5
    _, inl = linearity.histogram_dnl_inl(ramp_codes(widths))
    assert inl[10:20] == pytest.approx(-0.5)

    # a uniform gain error is no INL with end points fitted
    assert linearity.largest_dnl_inl(ramp_codes(np.full(254, 1.25)))[1] == pytest.approx(0.0)

    # a bow: codes widen towards the middle
    bow = 1 + 0.1 * np.cos(np.linspace(-np.pi, np.pi, 254))
    _, inl = linearity.histogram_dnl_inl(ramp_codes(bow, hits=4096))
    expected = np.cumsum(bow / bow.mean() - 1)
    assert np.max(np.abs(inl)) == pytest.approx(np.max(np.abs(expected)), abs=0.01)


@pytest.mark.parametrize("codes", [
    [],
    np.zeros(70000),
    ramp_codes(np.ones(254), hits=100),
    ramp_codes(np.ones(254), ends=0),
    np.append(ramp_codes(np.ones(254)), 256),
    np.append(ramp_codes(np.ones(254)), -1),
    np.append(ramp_codes(np.ones(254)), 12.5),
    np.append(ramp_codes(np.ones(254)), np.nan),
    ramp_codes(np.ones(254)).reshape(2, -1),
    ["a"] * 70000,
])
def test_short_or_garbled_ramp_raises(codes):
    with pytest.raises(ValueError):
        linearity.histogram_dnl_inl(codes)


def test_a_ramp_short_of_hits_in_the_middle_raises():
    widths = np.ones(254)
    widths[:200] = 0.2
    with pytest.raises(ValueError):
        linearity.histogram_dnl_inl(ramp_codes(widths))


# SNDR

def test_ideal_8_bit_quantiser_gives_49_9_db():
    assert linearity.sndr_db(sine_codes(127.9), 199) == pytest.approx(49.9, abs=0.1)


def test_fewer_bits_cost_6_db_each():
    six_bits = 4 * sine_codes(31.9, bits=6)
    assert linearity.sndr_db(six_bits, 199) == pytest.approx(37.9, abs=0.3)


def test_a_harmonic_counts_as_distortion():
    # 16 bits, so that the quantisation noise is far below the harmonic
    points = 4096
    k = np.arange(points)
    wave = 2**15 + 20000 * np.sin(2 * np.pi * 199 * k / points) \
        + 200 * np.sin(2 * np.pi * 3 * 199 * k / points)
    codes = np.floor(wave)
    assert linearity.sndr_db(codes, 199, bits=16) == pytest.approx(40.0, abs=0.01)


def test_dc_is_left_out():
    codes = sine_codes(60.0)
    assert linearity.sndr_db(codes + 60, 199) == pytest.approx(linearity.sndr_db(codes, 199), abs=1e-9)


def test_the_signal_bin_is_the_given_one():
    codes = sine_codes(127.9)
    assert linearity.sndr_db(codes, 197) < 0


@pytest.mark.parametrize("codes, cycles", [
    (sine_codes(127.9)[:32], 3),
    (sine_codes(127.9), 0),
    (sine_codes(127.9), 2048),
    (sine_codes(127.9), 198.5),
    (sine_codes(127.9), 256),
    (np.append(sine_codes(127.9)[:-1], 300), 199),
    (np.append(sine_codes(127.9)[:-1], 1.5), 199),
    (np.append(sine_codes(127.9)[:-1], np.nan), 199),
    (np.full(4096, 128), 199),
])
def test_short_or_garbled_sine_raises(codes, cycles):
    with pytest.raises(ValueError):
        linearity.sndr_db(codes, cycles)
