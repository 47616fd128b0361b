import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from polstep import post

ROOT = Path(__file__).resolve().parents[1]
LSB = 0.6 / 256


# Synthetic records, built as piecewise-linear signals on the union of their breakpoints

def steps(initial, changes, edge):
    """Breakpoints of a signal that starts at initial and ramps to each new value in edge seconds."""
    points = [(-1.0, initial)]
    value = initial
    for at, new in changes:
        points += [(at - edge / 2, value), (at + edge / 2, new)]
        value = new
    return points


def write_record(folder, name, signals, end, log="", extra_times=()):
    times = {0.0, end, *extra_times}
    for points in signals.values():
        times.update(t for t, _ in points if 0.0 <= t <= end)
    time = np.array(sorted(times))
    header = ["time"] + [f"v({key})" if key.startswith(("q_", "v", "latch")) else key
                         for key in signals]
    columns = [time] + [np.interp(time, *np.array(points).T) for points in signals.values()]
    rows = np.column_stack(columns)
    with open(folder / name, "w") as handle:
        handle.write(" " + "  ".join(header) + "\n")
        for row in rows:
            handle.write(" " + " ".join(f"{value: .7e}" for value in row) + "\n")
    (folder / "run.log").write_text(log)
    return folder


def run_post(bench, folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), OPENBLAS_NUM_THREADS="1")
    result = subprocess.run([sys.executable, "-m", "polstep.post", bench], cwd=ROOT,
                            env=env, capture_output=True, text=True, timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split("=")
        figures[name.strip()] = float(value)
    return result.returncode, figures, result.stderr


def find(header, column):
    return next(i for i, word in enumerate(header) if word in (column, f"v({column})"))


def swap(folder, name, first, second):
    path = folder / name
    lines = path.read_text().splitlines()
    header = lines[0].split()
    i, j = find(header, first), find(header, second)
    header[i], header[j] = header[j], header[i]
    path.write_text(" ".join(header) + "\n" + "\n".join(lines[1:]) + "\n")


def drop(folder, name, column):
    path = folder / name
    rows = [line.split() for line in path.read_text().splitlines()]
    index = find(rows[0], column)
    path.write_text("\n".join(" ".join(r[:index] + r[index + 1:]) for r in rows) + "\n")


# comparator

# two clocks as in the bench, each with one pulse ahead of the search: (period, high time,
# read time) of the MDAC comparators' and of the flash's
CLOCKS = {"latch": (20e-9, 6e-9, 5e-9), "latchf": (20e-9, 14e-9, 12e-9)}
FLASH = ("half_p", "half_n", "zero")
WARM_DELAY = 1e-9
SEARCH = (0.04, 13, 20e-9)
# each variant's threshold relative to its own target, as the bench's search inputs are
TRUE_THRESHOLDS = {"quarter_p": 0.004, "quarter_n": -0.006, "half_p": 0.009,
                   "half_n": -0.003, "zero": 0.002}


def comparator_case(folder, thresholds=TRUE_THRESHOLDS, vdd=1.2, decision_time=1e-9,
                    cycles=SEARCH[1], flipped=(), search_start=SEARCH[2]):
    """A search as the bench runs it; in a cycle listed in flipped the output read disagrees
    with the step that the search took."""
    step0, _, first = SEARCH
    signals = {}
    for clock, (period, high, _) in CLOCKS.items():
        rises = np.concatenate(([first - period + WARM_DELAY], first + period * np.arange(cycles)))
        edges = [edge for rise in rises for edge in ((rise, vdd), (rise + high, 0.0))]
        signals[clock] = steps(0.0, edges, 0.2e-9)
    inputs = {name: [] for name in thresholds}
    outputs = {name: [] for name in thresholds}
    points = {name: [] for name in thresholds}
    for name, threshold in thresholds.items():
        period, high, read = CLOCKS["latchf" if name in FLASH else "latch"]
        level = 0.0
        # the pulse ahead of the search decides "taken" at 0 V, below the thresholds of
        # quarter_p, half_p and zero
        warm = first - period + WARM_DELAY
        outputs[name] += [(warm + decision_time, vdd), (warm + high, 0.0)]
        for cycle in range(cycles):
            rise = first + period * cycle
            taken = level > threshold
            # a decision slower than the read counts as not taken by the search as well
            taken = taken and decision_time < read
            shown = taken != (cycle in flipped)
            points[name].append((level, shown))
            outputs[name] += [(rise + decision_time, vdd if shown else 0.0), (rise + high, 0.0)]
            level += -step0 * 2.0**-cycle if taken else step0 * 2.0**-cycle
            inputs[name].append((rise + read + 0.25e-9, level))
    end = first + CLOCKS["latchf"][0] * cycles
    for name in thresholds:
        signals[f"d_{name}"] = steps(0.0, inputs[name], 0.1e-9)
    for name in thresholds:
        signals[f"q_{name}"] = steps(0.0, outputs[name], 0.2e-9)
    log = f"search_start_ns = {search_start * 1e9:g}\n"
    write_record(folder, "comparator.dat", signals, end, log=log)
    return points


def expected_threshold(points):
    taken = [level for level, decided in points if decided]
    missed = [level for level, decided in points if not decided]
    return 0.5 * (min(taken) + max(missed))


def test_comparator_thresholds(tmp_path):
    points = comparator_case(tmp_path)
    code, figures, error = run_post("comparator", tmp_path)
    assert code == 0, error

    names = {"quarter_p": "error_mv", "quarter_n": "error_quarter_n_mv",
             "half_p": "error_half_p_mv", "half_n": "error_half_n_mv", "zero": "error_zero_mv"}
    for name, figure in names.items():
        expected = expected_threshold(points[name]) * 1e3
        assert figures[figure] == pytest.approx(expected, abs=1e-4)
        true_error = TRUE_THRESHOLDS[name] * 1e3
        assert figures[figure] == pytest.approx(true_error, abs=0.03)
    assert figures["error_mv"] == pytest.approx(4.0, abs=0.03)
    assert figures["error_quarter_n_mv"] == pytest.approx(-6.0, abs=0.03)
    assert figures["flash_error_max_mv"] == pytest.approx(figures["error_half_p_mv"])


def test_comparator_flash_worst_is_taken_in_either_order(tmp_path):
    thresholds = dict(TRUE_THRESHOLDS, half_p=0.002, half_n=-0.012)
    comparator_case(tmp_path, thresholds)
    code, figures, error = run_post("comparator", tmp_path)
    assert code == 0, error
    assert figures["error_half_n_mv"] == pytest.approx(-12.0, abs=0.03)
    assert figures["flash_error_max_mv"] == pytest.approx(-figures["error_half_n_mv"])


def test_comparator_far_threshold_is_measured(tmp_path):
    comparator_case(tmp_path, dict(TRUE_THRESHOLDS, quarter_n=-0.0775, zero=0.0775))
    code, figures, error = run_post("comparator", tmp_path)
    assert code == 0, error
    assert figures["error_quarter_n_mv"] == pytest.approx(-77.5, abs=0.03)
    assert figures["flash_error_max_mv"] == pytest.approx(77.5, abs=0.03)


def test_comparator_threshold_beyond_the_search_fails(tmp_path):
    comparator_case(tmp_path, dict(TRUE_THRESHOLDS, half_n=-0.081))
    code, figures, error = run_post("comparator", tmp_path)
    assert code != 0 and "q_half_n" in error and "never change" in error


def test_comparator_decision_after_5_ns_is_not_taken(tmp_path):
    comparator_case(tmp_path, decision_time=5.5e-9)
    code, figures, error = run_post("comparator", tmp_path)
    assert code != 0 and "never change" in error


def test_comparator_short_search_fails(tmp_path):
    comparator_case(tmp_path, cycles=8)
    code, figures, error = run_post("comparator", tmp_path)
    assert code != 0 and "fewer than" in error


def test_comparator_unconverged_search_fails(tmp_path):
    comparator_case(tmp_path, flipped=(3,))
    code, figures, error = run_post("comparator", tmp_path)
    assert code != 0 and "did not converge" in error


def test_comparator_without_search_start_fails(tmp_path):
    comparator_case(tmp_path)
    (tmp_path / "run.log").write_text("")
    code, figures, error = run_post("comparator", tmp_path)
    assert code != 0 and "search_start_ns" in error


def test_comparator_flash_pulse_ahead_of_the_search_is_not_read(tmp_path):
    # read, the pulses ahead of the search would put a "taken" at 0 V below three thresholds
    comparator_case(tmp_path)
    code, figures, error = run_post("comparator", tmp_path)
    assert code == 0, error
    comparator_case(tmp_path, search_start=0.0)
    code, figures, error = run_post("comparator", tmp_path)
    assert code != 0 and "did not converge" in error


def test_comparator_swapped_columns_fail(tmp_path):
    comparator_case(tmp_path)
    swap(tmp_path, "comparator.dat", "d_zero", "latch")
    code, figures, error = run_post("comparator", tmp_path)
    assert code != 0 and "latch" in error


def test_comparator_missing_column_fails(tmp_path):
    comparator_case(tmp_path)
    drop(tmp_path, "comparator.dat", "q_zero")
    code, figures, error = run_post("comparator", tmp_path)
    assert code != 0 and "q_zero" in error


def test_comparator_output_that_never_switches_fails(tmp_path):
    comparator_case(tmp_path, dict(TRUE_THRESHOLDS, zero=0.4))
    code, figures, error = run_post("comparator", tmp_path)
    assert code != 0 and "q_zero" in error


# stage

AMP_START = 2000e-9
HELD_SAMPLE = 1750e-9
HELD_START = 2750e-9
TAU = 30e-9
STEP = -0.1
VIN = 0.29
VREF = 0.3
IDEAL = 2 * VIN - VREF
FINAL = IDEAL - 1.2e-3
CREEP = 0.3e-3
STAGE_LOG = (f"amp_start_ns = {AMP_START * 1e9:.1f}\nheld_sample_ns = {HELD_SAMPLE * 1e9:.1f}\n"
             f"held_start_ns = {HELD_START * 1e9:.1f}\n")


def stage_case(folder, log=STAGE_LOG, vin=VIN, held_sign=1):
    time = np.arange(0, 4001) * 1e-9
    after = np.clip(time - AMP_START, 0, None)
    settling = FINAL + STEP * np.exp(-after / TAU)
    vres = np.where((time >= AMP_START) & (time < AMP_START + 240e-9), settling, 0.0)
    after_held = np.clip(time - HELD_START, 0, None)
    held = FINAL + STEP * np.exp(-after_held / TAU) + CREEP * (1 - np.exp(-after_held / 300e-9))
    vres_held = held_sign * np.where(time >= HELD_START, held, 0.0)
    vind = np.where(time >= 1000e-9, vin, -vin)
    vref = np.full_like(time, VREF)
    with open(folder / "stage.dat", "w") as handle:
        handle.write(" time v(vres) v(vres_held) v(vind) v(vref)\n")
        for row in zip(time, vres, vres_held, vind, vref):
            handle.write(" ".join(f"{value: .9e}" for value in row) + "\n")
    (folder / "run.log").write_text("Circuit: stage\n" + log + "Note: done\n")


def test_stage_settling_matches_the_analytic_value(tmp_path):
    stage_case(tmp_path)
    code, figures, error = run_post("stage", tmp_path)
    assert code == 0, error
    final = FINAL + STEP * math.exp(-1000 / 30) + CREEP * (1 - math.exp(-1000 / 300))
    at_220 = FINAL + STEP * math.exp(-220 / 30)
    assert figures["final_residue_v"] == pytest.approx(final, abs=1e-7)
    assert figures["settle_error_lsb"] == pytest.approx(abs(at_220 - final) / LSB, rel=1e-4)
    assert figures["ideal_residue_v"] == pytest.approx(0.28, abs=1e-9)
    assert figures["residue_error_lsb"] == pytest.approx(abs(final - 0.28) / LSB, rel=1e-4)
    assert 0.3 < figures["residue_error_lsb"] < 0.5


def test_stage_residue_of_opposite_sign_fails_the_row(tmp_path):
    stage_case(tmp_path, held_sign=-1)
    code, figures, error = run_post("stage", tmp_path)
    assert code == 0, error
    assert figures["residue_error_lsb"] > 200


def test_stage_ideal_follows_the_applied_input(tmp_path):
    stage_case(tmp_path, vin=-VIN)
    code, figures, error = run_post("stage", tmp_path)
    assert code == 0, error
    assert figures["ideal_residue_v"] == pytest.approx(-0.28, abs=1e-9)
    assert figures["residue_error_lsb"] > 200


@pytest.mark.parametrize("vin, ideal", [(0.02, 0.04), (-0.02, -0.04), (0.2, 0.1), (-0.2, -0.1),
                                        (0.15, 0.0), (-0.15, 0.0)])
def test_ideal_residue_in_every_decision(vin, ideal):
    assert post.ideal_residue(vin, 0.3) == pytest.approx(ideal, abs=1e-12)


@pytest.mark.parametrize("vin, vref", [(0.08, 0.3), (-0.07, 0.3), (0.2, 0.0), (0.2, -0.3)])
def test_ideal_residue_refuses_an_ambiguous_input(vin, vref):
    with pytest.raises(post.PostError):
        post.ideal_residue(vin, vref)


@pytest.mark.parametrize("column", ["vind", "vref", "vres_held"])
def test_stage_missing_column_fails(tmp_path, column):
    stage_case(tmp_path)
    drop(tmp_path, "stage.dat", column)
    code, figures, error = run_post("stage", tmp_path)
    assert code != 0 and column in error


@pytest.mark.parametrize("log", [
    "",
    "amp_start_ns = \n" + STAGE_LOG.split("\n", 1)[1],
    STAGE_LOG + "amp_start_ns = 2500\n",
    STAGE_LOG.replace("amp_start_ns = 2000.0", "amp_start_ns = 3900"),
    STAGE_LOG.replace("held_start_ns = 2750.0", "held_start_ns = 3500"),
    STAGE_LOG.replace("held_start_ns = 2750.0", "held_start_ns = 1700"),
    STAGE_LOG.replace("held_sample_ns = 1750.0\n", ""),
])
def test_stage_bad_log_fails(tmp_path, log):
    stage_case(tmp_path, log)
    code, figures, error = run_post("stage", tmp_path)
    assert code != 0 and error


def test_stage_time_swapped_with_a_signal_fails(tmp_path):
    stage_case(tmp_path)
    swap(tmp_path, "stage.dat", "time", "vres")
    code, figures, error = run_post("stage", tmp_path)
    assert code != 0 and "time" in error


def test_stage_missing_run_log_fails(tmp_path):
    stage_case(tmp_path)
    (tmp_path / "run.log").unlink()
    code, figures, error = run_post("stage", tmp_path)
    assert code != 0 and "run.log" in error


# staircase

PERIOD = 500e-9
RELEASE = 520e-9
READY = 5.005e-6
END = 49.4 * PERIOD
SUPPLY = 1.2
IDD_STEP = 10e-6


def level_code(n):
    return 4 + 8 * (n % 32)


def staircase_case(folder, off=None, end=END, supply=SUPPLY, levels=32, release=RELEASE):
    """Sample n is taken on the falling clk edge of cycle n, its code shows from the rising edge n + 5."""
    off = off or {}
    cycles = int(end / PERIOD) + 2
    clk = []
    for k in range(cycles):
        clk += [(k * PERIOD, supply), (k * PERIOD + PERIOD / 2, 0.0)]
    vin = [(n * PERIOD, -0.3 + (level_code(n) + 0.5) * LSB) for n in range(cycles)]
    codes = []
    for n in range(cycles):
        code = level_code(n) + off.get(n, 0) if n >= 5 else 77
        codes.append(((n + 5) * PERIOD + 3e-9, code))
    bits = {f"code_{k}": steps(0.0, [(t, supply * ((c >> k) & 1)) for t, c in codes], 1e-9)
            for k in range(8)}
    signals = {
        "clk": steps(0.0, clk, 1e-9),
        "pd": steps(supply, [(release, 0.0)], 1e-9),
        "ready": steps(0.0, [(READY, supply)], 1e-9),
        **bits,
        "vin": steps(vin[0][1], vin, 2e-9),
        "idd": steps(-1e-6, [(release, -0.40e-3), (IDD_STEP, -0.50e-3)], 1e-9),
    }
    log = f"Circuit: staircase\nsupply_v = {supply}\nlevels = {levels}\n"
    write_record(folder, "staircase.dat", signals, end, log)


def expected_power(end=END):
    mean = (0.40e-3 * (IDD_STEP - READY) + 0.50e-3 * (end - IDD_STEP)) / (end - READY)
    return mean * SUPPLY * 1e3


def test_staircase_correct_case(tmp_path):
    staircase_case(tmp_path)
    code, figures, error = run_post("staircase", tmp_path)
    assert code == 0, error
    assert figures["code_error_lsb"] == 0
    assert figures["judged_samples"] == 40
    # the last rising clk edge before the release is at 500 ns
    assert figures["wake_us"] == pytest.approx((READY - PERIOD) * 1e6, abs=1e-6)
    assert "wake_invalid_codes" not in figures
    assert figures["power_mw"] == pytest.approx(expected_power(), rel=1e-4)


def test_staircase_code_off_by_one_keeps_wake(tmp_path):
    staircase_case(tmp_path, off={12: -1})
    code, figures, error = run_post("staircase", tmp_path)
    assert code == 0, error
    assert figures["code_error_lsb"] == 1
    assert figures["wake_us"] == pytest.approx(4.505, abs=1e-6)


def test_staircase_code_off_by_two_drops_wake(tmp_path):
    staircase_case(tmp_path, off={20: 2})
    code, figures, error = run_post("staircase", tmp_path)
    assert code == 0, error
    assert figures["code_error_lsb"] == 2
    assert "wake_us" not in figures
    assert figures["wake_invalid_codes"] == 1


def test_staircase_wake_counts_from_the_edge_before_release(tmp_path):
    staircase_case(tmp_path, release=1.499e-6)
    code, figures, error = run_post("staircase", tmp_path)
    assert code == 0, error
    assert figures["wake_us"] == pytest.approx((READY - 1.0e-6) * 1e6, abs=1e-6)


def test_staircase_release_before_any_clk_edge_fails(tmp_path):
    staircase_case(tmp_path, release=0.2e-6)
    code, figures, error = run_post("staircase", tmp_path)
    assert code != 0 and "no rising clk edge" in error


def test_staircase_worst_code_is_taken_in_either_order(tmp_path):
    staircase_case(tmp_path, off={8: -3, 30: 2})
    code, figures, error = run_post("staircase", tmp_path)
    assert code == 0, error
    assert figures["code_error_lsb"] == 3
    assert figures["wake_invalid_codes"] == 2


@pytest.mark.parametrize("first, second", [("clk", "vin"), ("pd", "ready"), ("time", "idd")])
def test_staircase_swapped_columns_fail(tmp_path, first, second):
    staircase_case(tmp_path)
    swap(tmp_path, "staircase.dat", first, second)
    code, figures, error = run_post("staircase", tmp_path)
    assert code != 0 and error


@pytest.mark.parametrize("column", ["code_3", "idd", "ready", "time"])
def test_staircase_missing_column_fails(tmp_path, column):
    staircase_case(tmp_path)
    drop(tmp_path, "staircase.dat", column)
    code, figures, error = run_post("staircase", tmp_path)
    assert code != 0 and column in error


def test_staircase_short_record_fails(tmp_path):
    staircase_case(tmp_path, end=40.4 * PERIOD)
    code, figures, error = run_post("staircase", tmp_path)
    assert code != 0 and "judged samples" in error


def test_staircase_fewer_judged_samples_than_levels_fails(tmp_path):
    staircase_case(tmp_path, levels=41)
    code, figures, error = run_post("staircase", tmp_path)
    assert code != 0 and "judged samples" in error


def test_staircase_without_supply_in_log_fails(tmp_path):
    staircase_case(tmp_path)
    (tmp_path / "run.log").write_text("Circuit: staircase\n")
    code, figures, error = run_post("staircase", tmp_path)
    assert code != 0 and "supply_v" in error


# any bench

@pytest.mark.parametrize("bench", ["comparator", "stage", "staircase"])
def test_empty_file_fails(tmp_path, bench):
    (tmp_path / f"{bench}.dat").write_text("")
    (tmp_path / "run.log").write_text("amp_start_ns = 2000\nsupply_v = 1.2\n")
    code, figures, error = run_post(bench, tmp_path)
    assert code != 0 and "empty" in error


@pytest.mark.parametrize("bench", ["comparator", "stage", "staircase"])
def test_missing_file_fails(tmp_path, bench):
    code, figures, error = run_post(bench, tmp_path)
    assert code != 0 and f"{bench}.dat" in error


def test_garbled_rows_fail(tmp_path):
    stage_case(tmp_path)
    path = tmp_path / "stage.dat"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].rsplit(" ", 1)[0]
    path.write_text("\n".join(lines) + "\n")
    code, figures, error = run_post("stage", tmp_path)
    assert code != 0 and "values for 5 columns" in error

    lines[100] = "1e-7 nan 0.0 0.0 0.3"
    path.write_text("\n".join(lines) + "\n")
    code, figures, error = run_post("stage", tmp_path)
    assert code != 0 and "NaN" in error


def test_header_must_be_names(tmp_path):
    stage_case(tmp_path)
    path = tmp_path / "stage.dat"
    path.write_text("\n".join(path.read_text().splitlines()[1:]) + "\n")
    code, figures, error = run_post("stage", tmp_path)
    assert code != 0 and "header" in error


def test_unknown_bench_and_missing_folder_fail(tmp_path):
    code, figures, error = run_post("loop", tmp_path)
    assert code == 2 and "usage" in error
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", "polstep.post", "stage"], cwd=ROOT,
                            env=env, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0 and "SIGNOFF_DIR" in result.stderr
