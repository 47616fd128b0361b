#!/usr/bin/env python3
"""Datasheet plots from the data files of signoff runs (python3 doc/plots.py BENCH RUN_FOLDER PNG)."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from polstep import measure, post  # noqa: E402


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


PLOTS = {"staircase": staircase, "stage": stage}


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
