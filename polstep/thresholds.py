"""Comparator thresholds from isolated searches, for the real-number model."""

import os
import re
import subprocess
from pathlib import Path

DECKS = Path(__file__).resolve().parent.parent / "benches" / "model"

# deck order of the searched comparators: the model's parameter names for the MDACs, and
# for the flash the targets of benches/flash.sp that the isolated thresholds seed
NAMES = [f"mdac{stage}_threshold_{side}" for stage in range(1, 7) for side in ("low", "high")]
SEARCHES = {
    "thresholds": NAMES,
    "flash_isolated": ["target_neg", "target_zero", "target_pos"],
}

# time-out of the whole search, a guard against a hung simulator only
RUN_LIMIT_S = 900


class ThresholdError(RuntimeError):
    pass


def spiceinit():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise ThresholdError(f"no ngspice set-up for the kit at {path}")
    return path


def install(source, target):
    """Copies source to target unless target already holds the same bytes.

    The model bench starts other ngspice runs in the same folder first, and one that is
    starting reads .spiceinit: a plain copy truncates it under that reader, which then runs
    without the kit's OSDI models. A changed file is swapped in whole.
    """
    data = Path(source).read_bytes()
    target = Path(target)
    if target.is_file() and target.read_bytes() == data:
        return
    staged = target.with_name(target.name + ".new")
    staged.write_bytes(data)
    os.replace(staged, target)


def write_deck(workdir, header, netlist, search="thresholds"):
    body = (DECKS / f"{search}.sp").read_text().splitlines()
    lines = [body[0], f".include {header}", f".include {netlist}"] + body[1:]
    deck = workdir / f"{search}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def parse(log, names=NAMES):
    ends = re.search(r"^bad_ends\s*=\s*(\S+)", log, re.M)
    if not ends:
        raise ThresholdError("the search printed no end check")
    if float(ends.group(1)) != 0:
        raise ThresholdError(f"{ends.group(1)} comparators decided wrongly at an end of their window")

    rows = re.findall(r"^(\d+)\s+(\S+)\s+(\S+)\s*$", log.split("threshold_mv", 1)[-1], re.M)
    values = {}
    for index, threshold, _ in rows:
        values[int(index)] = float(threshold) * 1e-3
    if sorted(values) != list(range(len(names))):
        raise ThresholdError(f"expected {len(names)} thresholds, read {len(values)}")
    return {name: values[index] for index, name in enumerate(names)}


def measure(workdir, header, netlist, search="thresholds"):
    """Runs benches/model/SEARCH.sp on the cells of `netlist` and returns volts by name."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    install(spiceinit(), workdir / ".spiceinit")
    deck = write_deck(workdir, header, netlist, search)

    environment = dict(os.environ, PDK="ihp-sg13g2")
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, env=environment,
                                capture_output=True, text=True, timeout=RUN_LIMIT_S)
    except subprocess.TimeoutExpired:
        raise ThresholdError(f"{search}: the threshold search ran past {RUN_LIMIT_S} s") from None
    log = result.stdout + result.stderr
    (workdir / f"{search}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^(Error|ERROR)", log, re.M):
        raise ThresholdError(f"ngspice failed on {deck} (exit {result.returncode}), see {search}.log")
    try:
        return parse(log, SEARCHES[search])
    except ThresholdError as error:
        raise ThresholdError(f"{search}: {error}") from None


if __name__ == "__main__":
    import sys

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    for search in SEARCHES:
        found = measure(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], search)
        for name, value in found.items():
            print(f"{name}_mv = {value * 1e3:.3f}")
    sys.exit(0)
