from pathlib import Path

import pytest

from polstep import thresholds

CASES = Path(__file__).parent / "cases" / "thresholds"


def search_log():
    return (CASES / "search_tt.log").read_text()


def test_reads_every_threshold_in_volts():
    found = thresholds.parse(search_log())
    assert list(found) == thresholds.NAMES
    assert found["mdac1_threshold_low"] == pytest.approx(-73.4955e-3)
    assert found["mdac6_threshold_high"] == pytest.approx(73.34903e-3)


def test_reads_the_isolated_flash_seeds():
    log = (CASES / "flash_isolated_tt.log").read_text()
    found = thresholds.parse(log, thresholds.SEARCHES["flash_isolated"])
    assert found == {
        "target_neg": pytest.approx(-151.581e-3),
        "target_zero": pytest.approx(-0.408799e-3),
        "target_pos": pytest.approx(150.7118e-3),
    }


def test_the_mdac_search_has_no_flash_comparators():
    assert thresholds.SEARCHES["thresholds"] == thresholds.NAMES
    assert len(thresholds.NAMES) == 12
    assert not [name for name in thresholds.NAMES if "flash" in name]

    deck = (thresholds.DECKS / "thresholds.sp").read_text()
    lines = [line for line in deck.splitlines() if not line.startswith("*")]
    assert not [line for line in lines if "flash_comparator" in line]
    instances = [line.split() for line in lines if line.startswith("x")]
    comparators = [words for words in instances if words[-1] == "comparator"]
    pairs = [words for words in instances if words[-1] == "mdac_pair"]
    assert len(comparators) == 2 and len(pairs) == 6
    assert "vector(12)" in deck and "vector(15)" not in deck


def test_a_search_at_the_end_of_its_window_fails():
    log = search_log().replace("bad_ends = 0.000000e+00", "bad_ends = 1.000000e+00")
    with pytest.raises(thresholds.ThresholdError, match="end of their window"):
        thresholds.parse(log)


def test_a_missing_row_fails():
    log = "\n".join(line for line in search_log().splitlines() if not line.startswith("7\t"))
    with pytest.raises(thresholds.ThresholdError, match="expected 12"):
        thresholds.parse(log)


def test_the_old_fifteen_rows_fail():
    rows = "".join(f"{index}\t-1.5e+02\t0\t\n" for index in range(12, 15))
    log = search_log().replace("Note: Simulation", rows + "Note: Simulation")
    with pytest.raises(thresholds.ThresholdError, match="expected 12"):
        thresholds.parse(log)


def test_a_log_without_the_end_check_fails():
    with pytest.raises(thresholds.ThresholdError, match="no end check"):
        thresholds.parse(search_log().replace("bad_ends", "ends"))


def test_a_garbled_value_fails():
    log = search_log().replace("-7.34955e+01", "-7.34955e+0x")
    with pytest.raises((thresholds.ThresholdError, ValueError)):
        thresholds.parse(log)


def test_install_leaves_an_identical_spiceinit_alone(tmp_path):
    source = tmp_path / "kit.spiceinit"
    source.write_text("osdi 'psp103.osdi'\n")
    target = tmp_path / ".spiceinit"
    thresholds.install(source, target)
    first = target.stat().st_ino
    thresholds.install(source, target)
    assert target.stat().st_ino == first
    assert target.read_text() == source.read_text()


def test_install_swaps_in_a_changed_spiceinit_whole(tmp_path):
    source = tmp_path / "kit.spiceinit"
    source.write_text("osdi 'psp103.osdi'\n")
    target = tmp_path / ".spiceinit"
    target.write_text("old\n")
    thresholds.install(source, target)
    assert target.read_text() == source.read_text()
    assert sorted(path.name for path in tmp_path.iterdir()) == [".spiceinit", "kit.spiceinit"]
