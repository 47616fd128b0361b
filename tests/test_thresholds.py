from pathlib import Path

import pytest

from polstep import thresholds

CASES = Path(__file__).parent / "cases" / "thresholds"


def search_log():
    return (CASES / "search_tt.log").read_text()


def test_reads_every_threshold_in_volts():
    found = thresholds.parse(search_log())
    assert list(found) == thresholds.NAMES
    assert found["mdac1_threshold_low"] == pytest.approx(-73.3789e-3)
    assert found["mdac6_threshold_high"] == pytest.approx(73.15923e-3)
    assert found["flash_threshold_mid"] == pytest.approx(-0.435852e-3)


def test_a_search_at_the_end_of_its_window_fails():
    log = search_log().replace("bad_ends = 0.000000e+00", "bad_ends = 1.000000e+00")
    with pytest.raises(thresholds.ThresholdError, match="end of their window"):
        thresholds.parse(log)


def test_a_missing_row_fails():
    log = "\n".join(line for line in search_log().splitlines() if not line.startswith("7\t"))
    with pytest.raises(thresholds.ThresholdError, match="expected 15"):
        thresholds.parse(log)


def test_a_log_without_the_end_check_fails():
    with pytest.raises(thresholds.ThresholdError, match="no end check"):
        thresholds.parse(search_log().replace("bad_ends", "ends"))


def test_a_garbled_value_fails():
    log = search_log().replace("-7.33789e+01", "-7.33789e+0x")
    with pytest.raises((thresholds.ThresholdError, ValueError)):
        thresholds.parse(log)
