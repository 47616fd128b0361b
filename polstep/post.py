"""Figures from the data files that the benches write; run as python3 -m polstep.post BENCH."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from polstep import measure

VREF = 0.3
BITS = 8
LSB = 2 * VREF / 2**BITS

COMPARATOR_FIGURES = {
    "quarter_p": "error_mv",
    "quarter_n": "error_quarter_n_mv",
    "half_p": "error_half_p_mv",
    "half_n": "error_half_n_mv",
    "zero": "error_zero_mv",
}
FLASH = ("half_p", "half_n", "zero")

DECISION_TIME = 5e-9
FLASH_DECISION_TIME = 12e-9
SEARCH_CYCLES = 13
SEARCH_RESOLUTION = 0.1e-3
SETTLE_TIME = 220e-9
HELD_TIME = 1000e-9
RESIDUE_GUARD = 0.1

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class PostError(Exception):
    pass


def column_name(raw):
    name = raw.strip().lower()
    match = re.fullmatch(r"v\((.+)\)", name)
    return match.group(1) if match else name


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise PostError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise PostError(f"{path}: empty file")

    names = [column_name(word) for word in lines[0].split()]
    if len(set(names)) != len(names):
        raise PostError(f"{path}: repeated column names in {lines[0].strip()!r}")
    if any(re.fullmatch(NUMBER, name) for name in names):
        raise PostError(f"{path}: first line is not a header of names")
    if len(lines) < 3:
        raise PostError(f"{path}: fewer than two rows of data")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise PostError(f"{path}:{number}: {len(words)} values for {len(names)} columns")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise PostError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise PostError(f"{path}: NaN or infinite values")
    return {name: data[:, i] for i, name in enumerate(names)}


def column(table, name, path):
    if name not in table:
        raise PostError(f"{path}: no column {name} (has {', '.join(table)})")
    return table[name]


def time_column(table, path):
    time = column(table, "time", path)
    if np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise PostError(f"{path}: time column is not increasing")
    return time


def crossings(time, wave, level, name, rising=True):
    try:
        return measure.edges(time, wave, level, rising)
    except ValueError as error:
        raise PostError(f"{name}: {error}") from None


def log_value(path, name):
    """The number printed as 'name = NUMBER' in an ngspice log."""
    path = Path(path)
    if not path.is_file():
        raise PostError(f"{path}: no such file")
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*({NUMBER})(?:\s|$)", re.MULTILINE)
    values = {float(value) for value in pattern.findall(path.read_text())}
    if not values:
        raise PostError(f"{path}: no line '{name} = NUMBER'")
    if len(values) > 1:
        raise PostError(f"{path}: {name} printed with different values {sorted(values)}")
    value = values.pop()
    if not np.isfinite(value):
        raise PostError(f"{path}: {name} is not finite")
    return value


def search_threshold(vin, decisions, path, name):
    """Threshold from a search's decisions, midway between the closest inputs decided each way."""
    taken, missed = vin[decisions], vin[~decisions]
    if taken.size == 0 or missed.size == 0:
        raise PostError(f"{path}: q_{name}: decisions never change over the search, "
                        f"which ended at {vin[-1] * 1e3:.1f} mV")
    lowest_taken, highest_missed = taken.min(), missed.max()
    # A gap is the search's bracket; an overlap is a decision against the order of inputs.
    if abs(lowest_taken - highest_missed) > SEARCH_RESOLUTION:
        raise PostError(f"{path}: q_{name}: search did not converge, taken from "
                        f"{lowest_taken * 1e3:.3f} mV and not taken up to {highest_missed * 1e3:.3f} mV")
    return 0.5 * (lowest_taken + highest_missed)


def latch_reads(time, latch, decision_time, search_start, path, name):
    """Start and read time of the search's latch pulses on one clock."""
    level = 0.5 * latch.max()
    rises = crossings(time, latch, level, name)
    falls = crossings(time, latch, level, name, rising=False)

    starts, reads = [], []
    for fall in falls:
        earlier = rises[rises < fall]
        if earlier.size == 0 or earlier[-1] < search_start:
            continue
        start = earlier[-1]
        if start + decision_time >= fall:
            raise PostError(f"{path}: {name} pulse at {start:g} s ends before the decision is read")
        starts.append(start)
        reads.append(start + decision_time)
    if len(reads) < SEARCH_CYCLES:
        raise PostError(f"{path}: {len(reads)} {name} pulses from {search_start:g} s, "
                        f"fewer than the search's {SEARCH_CYCLES}")
    return starts[:SEARCH_CYCLES], reads[:SEARCH_CYCLES]


def comparator(folder):
    path = folder / "comparator.dat"
    table = read_table(path)
    time = time_column(table, path)
    search_start = log_value(folder / "run.log", "search_start_ns") * 1e-9
    inputs = {name: column(table, f"d_{name}", path) for name in COMPARATOR_FIGURES}
    outputs = {name: column(table, f"q_{name}", path) for name in COMPARATOR_FIGURES}

    # The flash variants have a clock of their own, high longer and read later.
    clocks = {}
    for clock, decision_time in (("latch", DECISION_TIME), ("latchf", FLASH_DECISION_TIME)):
        latch = column(table, clock, path)
        clocks[clock] = (0.5 * latch.max(),
                         *latch_reads(time, latch, decision_time, search_start, path, clock))

    figures = {}
    errors = {}
    # Each variant's search input is relative to its own target, so its threshold is the error.
    for name in COMPARATOR_FIGURES:
        level, starts, reads = clocks["latchf" if name in FLASH else "latch"]
        vin = measure.sample(time, inputs[name], starts)
        decisions = measure.sample(time, outputs[name], reads) > level
        errors[name] = search_threshold(vin, decisions, path, name) * 1e3
        figures[COMPARATOR_FIGURES[name]] = errors[name]
    figures["flash_error_max_mv"] = max(abs(errors[name]) for name in FLASH)
    return figures


def ideal_residue(vin, vref):
    """2 vin - d Vref of a 1.5-bit stage, d from the thresholds at +-Vref/4."""
    if vref <= 0:
        raise PostError(f"reference is {vref:g} V, not positive")
    # An input near a threshold could be decided either way, and each way has its own ideal.
    if abs(abs(vin) - vref / 4) < RESIDUE_GUARD * vref:
        raise PostError(f"input {vin:g} V is within {RESIDUE_GUARD * vref:g} V of a threshold")
    decision = 1 if vin > vref / 4 else -1 if vin < -vref / 4 else 0
    return 2 * vin - decision * vref


def stage(folder):
    path = folder / "stage.dat"
    table = read_table(path)
    time = time_column(table, path)
    vres = column(table, "vres", path)
    vres_held = column(table, "vres_held", path)
    vind = column(table, "vind", path)
    vref = column(table, "vref", path)
    log = folder / "run.log"
    amp_start = log_value(log, "amp_start_ns") * 1e-9
    held_sample = log_value(log, "held_sample_ns") * 1e-9
    held_start = log_value(log, "held_start_ns") * 1e-9
    if not held_sample < held_start:
        raise PostError(f"held amplify phase at {held_start:g} s starts before its sample at {held_sample:g} s")

    final = measure.sample(time, vres_held, held_start + HELD_TIME)
    error = measure.settle_error_lsb(time, vres, amp_start + SETTLE_TIME, final, LSB)
    ideal = ideal_residue(measure.sample(time, vind, held_sample),
                          measure.sample(time, vref, held_sample))
    return {
        "settle_error_lsb": error,
        "final_residue_v": final,
        "ideal_residue_v": ideal,
        "residue_error_lsb": abs(final - ideal) / LSB,
    }


def staircase(folder):
    path = folder / "staircase.dat"
    table = read_table(path)
    time = time_column(table, path)
    clk = column(table, "clk", path)
    pd = column(table, "pd", path)
    ready = column(table, "ready", path)
    bits = [column(table, f"code_{k}", path) for k in range(BITS)]
    vin = column(table, "vin", path)
    idd = column(table, "idd", path)
    supply = log_value(folder / "run.log", "supply_v")
    levels = log_value(folder / "run.log", "levels")
    if supply <= 0:
        raise PostError(f"supply_v is {supply:g}")
    level = supply / 2

    # Wake-up
    if pd[0] < level:
        raise PostError(f"{path}: pd is low at the start; the record must start in power-down")
    release = crossings(time, pd, level, "pd", rising=False)[-1]
    if measure.sample(time, ready, release) > level:
        raise PostError(f"{path}: ready is high when pd falls")
    ready_rises = crossings(time, ready, level, "ready")
    ready_rises = ready_rises[ready_rises > release]
    if ready_rises.size == 0:
        raise PostError(f"{path}: ready never rises after pd falls at {release:g} s")
    ready_at = ready_rises[0]

    # Clock
    sampling = crossings(time, clk, level, "clk", rising=False)
    if sampling.size < 2:
        raise PostError(f"{path}: fewer than two falling clk edges")
    periods = np.diff(sampling)
    period = float(np.median(periods))
    if np.any(np.abs(periods - period) > 0.01 * period):
        raise PostError(f"{path}: clk period varies from {periods.min():g} to {periods.max():g} s")

    # Codes
    reads = sampling + 4.5 * period + period / 4
    judged = (reads > ready_at) & (reads <= time[-1])
    if judged.sum() < levels:
        raise PostError(f"{path}: {judged.sum()} judged samples, needs {levels:g}")
    expected = measure.ideal_code(measure.sample(time, vin, sampling[judged]), VREF, BITS)
    sampled_bits = [measure.sample(time, bit, reads[judged]) for bit in bits]
    codes = measure.bits_to_codes(sampled_bits, level)
    invalid = int(np.sum(np.abs(codes - expected) > 1))

    figures = {
        "code_error_lsb": measure.code_error(codes, expected),
        "judged_samples": int(judged.sum()),
    }
    # The bench releases pd just ahead of a rising edge, which gives the least settling time.
    # A release just after the edge before it gives the same ready one period later, so the
    # wake time is counted from that edge, the latest release that still leads to this ready.
    if invalid == 0:
        before = crossings(time, clk, level, "clk")
        before = before[before <= release]
        if before.size == 0:
            raise PostError(f"{path}: no rising clk edge before pd falls at {release:g} s")
        figures["wake_us"] = (ready_at - before[-1]) * 1e6
    else:
        figures["wake_invalid_codes"] = invalid
    figures["power_mw"] = measure.average_power_mw(time, idd, supply, ready_at, time[-1])
    return figures


BENCHES = {"comparator": comparator, "stage": stage, "staircase": staircase}


def format_figure(name, value):
    if isinstance(value, (int, np.integer)):
        return f"{name} = {int(value)}"
    return f"{name} = {float(value):.7g}"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m polstep.post {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    bench = argv[0]
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"post {bench}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    try:
        figures = BENCHES[bench](Path(folder))
    except (PostError, ValueError) as error:
        print(f"post {bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(format_figure(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
