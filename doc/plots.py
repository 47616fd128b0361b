#!/usr/bin/env python3
"""Datasheet plots from the run folders of signoff runs (python3 doc/plots.py PLOT FOLDER PNG).

FOLDER is one run's folder, except for powerdown, which reads spec/values.csv of a whole
signoff run.
"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from polstep import linearity, measure, model, post  # noqa: E402


def staircase(folder, axes):
    table = post.read_table(folder / "staircase.dat")
    time = table["time"]
    level = post.log_value(folder / "run.log", "supply_v") / 2
    clk = table["clk"]
    sampling = post.crossings(time, clk, level, "clk", rising=False)
    ready_at = post.crossings(time, table["ready"], level, "ready")[-1]
    period = float(np.median(np.diff(sampling)))
    reads = sampling + 4.5 * period + period / 4
    judged = (reads > ready_at) & (reads <= time[-1])
    vin = measure.sample(time, table["vin"], sampling[judged])
    bits = [measure.sample(time, table[f"code_{k}"], reads[judged]) for k in range(8)]
    codes = measure.bits_to_codes(bits, level)
    ideal = measure.ideal_code(vin, post.VREF, post.BITS)

    axes.plot(vin * 1e3, ideal, "-", color="0.6", label="ideal")
    axes.plot(vin * 1e3, codes, "o", markersize=3, label="transistors")
    axes.set_xlabel("differential input (mV)")
    axes.set_ylabel("code")
    axes.legend()
    twin = axes.twinx()
    twin.bar(vin * 1e3, codes - ideal, width=4, color="tab:red", alpha=0.4)
    twin.set_ylim(-3, 3)
    twin.set_ylabel("code - ideal (LSB)")


def stage(folder, axes):
    table = post.read_table(folder / "stage.dat")
    time = table["time"]
    start = post.log_value(folder / "run.log", "amp_start_ns") * 1e-9
    window = (time > start - 20e-9) & (time < start + 260e-9)
    final = measure.sample(time, table["vres_held"], start + post.HELD_TIME)
    error = (table["vres"][window] - final) / post.LSB
    axes.plot((time[window] - start) * 1e9, error)
    axes.axvline(post.SETTLE_TIME * 1e9, color="0.5", linestyle="--")
    axes.axhline(0.25, color="tab:red", linestyle=":")
    axes.axhline(-0.25, color="tab:red", linestyle=":")
    axes.set_ylim(-2, 2)
    axes.set_xlabel("time into the amplify phase (ns)")
    axes.set_ylabel("residue - final value (LSB)")


def wake(folder, axes):
    table = post.read_table(folder / "staircase.dat")
    time = table["time"]
    level = post.log_value(folder / "run.log", "supply_v") / 2
    released = post.crossings(time, table["pd"], level, "pd", rising=False)[0]
    ready_at = post.crossings(time, table["ready"], level, "ready")[0]
    window = (time > released - 0.5e-6) & (time < ready_at + 3e-6)
    bits = [table[f"code_{k}"][window] > level for k in range(8)]
    code = sum(bit.astype(int) << k for k, bit in enumerate(bits))
    shown = (time[window] - released) * 1e6

    axes.plot(shown, code, label="code")
    axes.set_xlabel("time from pd falling (us)")
    axes.set_ylabel("code")
    twin = axes.twinx()
    twin.plot(shown, table["pd"][window], color="0.5", label="pd")
    twin.plot(shown, table["ready"][window], color="tab:green", label="ready")
    twin.set_ylabel("pd, ready (V)")
    twin.legend(loc="center right")
    axes.axvline((ready_at - released) * 1e6, color="tab:green", linestyle=":")


def _model_codes(path):
    return np.loadtxt(path, dtype=np.int64, ndmin=1)


def linearity_plot(folder, axes):
    dnl, inl = linearity.histogram_dnl_inl(_model_codes(folder / "ramp_codes.txt"))
    codes = np.arange(1, dnl.size + 1)
    axes.step(codes, dnl, where="mid", label="DNL")
    axes.plot(codes, inl, label="INL")
    axes.axhline(0.5, color="tab:red", linestyle=":")
    axes.axhline(-0.5, color="tab:red", linestyle=":")
    axes.set_ylim(-0.6, 0.6)
    axes.set_xlabel("code")
    axes.set_ylabel("LSB")
    axes.legend()


def spectrum(folder, axes):
    codes = _model_codes(folder / "sine_codes.txt").astype(float)
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power_db = 10 * np.log10(power / power.max() + 1e-30)
    bins = np.arange(power.size)
    axes.plot(bins / codes.size, power_db, linewidth=0.7)
    axes.set_ylim(-100, 5)
    axes.set_xlabel("frequency / sample rate")
    axes.set_ylabel("power from the carrier (dB)")
    sndr = linearity.sndr_db(codes, model.SINE_CYCLES)
    axes.text(0.45, -10, f"SNDR {sndr:.1f} dB", ha="right")


CORNER_ORDER = ["ss_1v14_m40", "ss_1v14_85", "tt_1v20_27", "ff_1v26_m40", "ff_1v26_85"]


def powerdown(folder, axes):
    values = {}
    with open(folder / "values.csv") as handle:
        for line in handle.read().splitlines()[1:]:
            row, where, value = line.split(",")[:3]
            if row == "powerdown_current":
                values[where] = float(value)
    corners = [corner for corner in CORNER_ORDER if corner in values]
    if not corners:
        raise SystemExit(f"{folder / 'values.csv'}: no powerdown_current figures")
    axes.bar(corners, [values[corner] for corner in corners])
    axes.axhline(2.0, color="tab:red", linestyle=":")
    axes.set_ylabel("power-down supply current (uA)")
    axes.tick_params(axis="x", labelsize=8)


PLOTS = {"staircase": staircase, "stage": stage, "wake": wake, "linearity": linearity_plot,
         "spectrum": spectrum, "powerdown": powerdown}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(PLOTS))
    parser.add_argument("folder", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--title", default="")
    arguments = parser.parse_args()

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    PLOTS[arguments.bench](arguments.folder, axes)
    axes.set_title(arguments.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.png)


if __name__ == "__main__":
    main()
