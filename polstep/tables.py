"""gm/ID tables of the sg13_lv devices at each corner; run as python3 -m polstep.tables."""

import argparse
import csv
import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from polstep.post import PostError, read_table

KIT = "ihp-sg13g2"
DEFAULT_PDK_ROOT = "/opt/pdk"
CORNERS = {
    "tt_1v20_27": ("mos_tt", 27),
    "ss_1v14_85": ("mos_ss", 85),
    "ss_1v14_m40": ("mos_ss", -40),
    "ff_1v26_m40": ("mos_ff", -40),
    "ff_1v26_85": ("mos_ff", 85),
}
DEVICES = ("nmos", "pmos")
LENGTHS_UM = (0.13, 0.25, 0.5, 1.0, 2.0)
WIDTH_UM = 10.0
VDS = (0.05, 0.1, 0.3, 0.6)
VGS_MAX = 1.2
VGS_STEP = 0.005
PARAMETERS = ("ids", "gm", "gds", "cgg", "vdss")

# Summary point: the kit's constant-current threshold and gm/ID there
SQUARE_CURRENT = 100e-9
SUMMARY_LENGTH_UM = 0.5
THRESHOLD_VDS = 0.05
SATURATION_VDS = 0.6

MAX_JOBS = 2
COLUMNS = ("l_um", "vds", "vgs", "id_per_w", "gm_id", "gm_gds", "ft_hz", "vdsat")


class KitError(Exception):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT") or DEFAULT_PDK_ROOT
    kit = Path(root) / KIT
    if not (kit / "libs.tech/ngspice/models/cornerMOSlv.lib").is_file():
        raise KitError(f"no {KIT} ngspice models under {root}")
    return kit


def model_file(name):
    return kit_root() / "libs.tech/ngspice/models" / name


def prepare_folder(folder):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit_root() / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")


def run_ngspice(folder, deck, timeout=600):
    """Run one deck in batch mode in its folder; return the log text."""
    env = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    log = folder / (Path(deck).stem + ".log")
    try:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=env,
                                capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise KitError("ngspice is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise KitError(f"{folder / deck}: ngspice took more than {timeout} s") from None
    text = result.stdout + result.stderr
    log.write_text(text)
    errors = [line for line in text.splitlines() if line.lstrip().lower().startswith("error")]
    if result.returncode != 0 or errors:
        first = errors[0].strip() if errors else f"exit code {result.returncode}"
        raise KitError(f"{folder / deck}: ngspice failed ({first}); see {log}")
    return text


def device_name(index, device):
    return f"@n.xm{index}.nsg13_lv_{device}"


def sweep_deck(device, corner):
    library, temp = CORNERS[corner]
    sign = 1 if device == "nmos" else -1
    lines = [
        f"gm/ID sweep of sg13_lv_{device} at {corner}",
        f".lib {model_file('cornerMOSlv.lib')} {library}",
        f".temp {temp}",
        "",
    ]
    for index, length in enumerate(LENGTHS_UM, start=1):
        lines.append(f"xm{index} d g 0 0 sg13_lv_{device} w={WIDTH_UM:g}u l={length:g}u ng=1")
    lines += [
        "vd d 0 0",
        "vg g 0 0",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
    ]
    vectors = [f"{device_name(index, device)}[{name}]"
               for index in range(1, len(LENGTHS_UM) + 1) for name in PARAMETERS]
    lines += [f"save {vector}" for vector in vectors]
    for step, vds in enumerate(VDS):
        lines += [
            f"alter vd dc = {sign * vds:g}",
            f"dc vg 0 {sign * VGS_MAX:g} {sign * VGS_STEP:g}",
            f"wrdata vds{step}.dat {' '.join(vectors)}",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run_sweep(device, corner, root):
    folder = root / "run" / f"{device}_{corner}"
    prepare_folder(folder)
    (folder / "sweep.sp").write_text(sweep_deck(device, corner))
    run_ngspice(folder, "sweep.sp")

    rows = []
    for step, vds in enumerate(VDS):
        path = folder / f"vds{step}.dat"
        table = read_table(path)
        vgs = np.abs(table["v-sweep"])
        for index, length in enumerate(LENGTHS_UM, start=1):
            values = {}
            for name in PARAMETERS:
                key = f"{device_name(index, device)}[{name}]"
                if key not in table:
                    raise KitError(f"{path}: no column {key}")
                values[name] = np.abs(table[key])
            for name in ("ids", "gm", "gds", "cgg"):
                if np.any(values[name] <= 0):
                    raise KitError(f"{path}: {name} of L = {length} um is zero somewhere")
            block = np.column_stack([
                np.full(vgs.size, length),
                np.full(vgs.size, vds),
                vgs,
                values["ids"] / (WIDTH_UM * 1e-6),
                values["gm"] / values["ids"],
                values["gm"] / values["gds"],
                values["gm"] / (2 * np.pi * values["cgg"]),
                values["vdss"],
            ])
            rows.append(block)
    data = np.vstack(rows)

    with open(root / f"{device}_{corner}.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in data:
            writer.writerow([f"{value:.6g}" for value in row])
    return data


def select(data, length, vds):
    rows = data[(data[:, 0] == length) & (data[:, 1] == vds)]
    return rows[np.argsort(rows[:, 2])]


def summary_point(data, length):
    """Constant-current threshold at |VDS| = 50 mV, and gm/ID at that current in saturation."""
    current = SQUARE_CURRENT / length * 1e6
    linear = select(data, length, THRESHOLD_VDS)
    if not linear[0, 3] < current < linear[-1, 3]:
        raise KitError(f"{SQUARE_CURRENT:g} A per square is outside the sweep at L = {length} um")
    threshold = float(np.interp(np.log(current), np.log(linear[:, 3]), linear[:, 2]))

    saturated = select(data, length, SATURATION_VDS)
    gm_id = float(np.interp(np.log(current), np.log(saturated[:, 3]), saturated[:, 4]))
    return threshold, gm_id


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m polstep.tables")
    parser.add_argument("--corner", action="append", choices=list(CORNERS),
                        help="corner to sweep (repeat for more; default all)")
    parser.add_argument("--out", default="build/tables", help="output folder")
    arguments = parser.parse_args(argv)
    corners = arguments.corner or list(CORNERS)
    root = Path(arguments.out)

    started = time.monotonic()
    try:
        kit_root()
        root.mkdir(parents=True, exist_ok=True)
        jobs = [(device, corner) for corner in corners for device in DEVICES]
        with ThreadPoolExecutor(max_workers=MAX_JOBS) as pool:
            futures = {job: pool.submit(run_sweep, *job, root) for job in jobs}
            tables = {job: future.result() for job, future in futures.items()}

        summary = []
        for (device, corner), data in tables.items():
            for length in LENGTHS_UM:
                threshold, gm_id = summary_point(data, length)
                summary.append((corner, device, length, threshold, gm_id))
    except (KitError, PostError, ValueError) as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1

    with open(root / "summary.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("corner", "device", "l_um", "vth_cc", "gm_id"))
        for corner, device, length, threshold, gm_id in summary:
            writer.writerow((corner, device, f"{length:g}", f"{threshold:.4f}", f"{gm_id:.2f}"))

    print(f"Constant-current threshold at {SQUARE_CURRENT * 1e9:g} nA per square and "
          f"|VDS| = {THRESHOLD_VDS * 1e3:g} mV, gm/ID at that current and "
          f"|VDS| = {SATURATION_VDS:g} V, L = {SUMMARY_LENGTH_UM:g} um")
    for corner in corners:
        parts = []
        for corner_name, device, length, threshold, gm_id in summary:
            if corner_name == corner and length == SUMMARY_LENGTH_UM:
                parts.append(f"{device} {threshold:.3f} V {gm_id:.1f} /V")
        print(f"  {corner:<12} " + "   ".join(parts))
    print(f"{len(tables)} tables in {root}/, {time.monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
