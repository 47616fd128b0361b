"""Parameters of the real-number model from block runs at one corner and mismatch sample."""

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from polstep import thresholds as comparator_thresholds

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
BOLTZMANN = 1.380649e-23

VREF = 0.3
T_SETTLE = 240e-9
ANALOG_WAKE = 1.75e-6
STAGES = 6

# names and targets of the comparator thresholds: the MDACs' from polstep/thresholds.py, the
# flash's from the converter deck benches/flash.sp
NOMINAL_THRESHOLDS = {
    **{f"mdac{k}_threshold_low": -0.075 for k in range(1, STAGES + 1)},
    **{f"mdac{k}_threshold_high": 0.075 for k in range(1, STAGES + 1)},
    "flash_threshold_low": -0.15,
    "flash_threshold_mid": 0.0,
    "flash_threshold_high": 0.15,
}

FLASH_DECK = ROOT / "benches" / "flash.sp"

# The model's flash searches start on the sample's isolated thresholds and take 5 decisions
# with steps of 20 mV down to 1.25 mV, so they reach +-38.75 mV around them. The deck reads
# the residue of the last decision, which lies within 2.5 mV of the threshold. The isolated
# deck draws its own mismatch, so the seeds follow the corner but not the sample's flash,
# and two tt_1v20_27 samples put the converter thresholds 24 mV and more from them. The
# searches start with the first cycle after the CMFB preset.
FLASH_SEARCH = {"decisions": 5, "step_half": 20e-3, "step_zero": 20e-3, "t0": 1.1e-6}

# model parameter, and the flash deck's figure in mV
FLASH_FIGURES = {
    "flash_threshold_low": "half_neg_mv",
    "flash_threshold_mid": "zero_mv",
    "flash_threshold_high": "half_pos_mv",
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
RUN_ERRORS = (
    "timestep too small",
    "simulation(s) aborted",
    "doAnalyses",
    "singular matrix",
    "no such vector",
    "Error:",
    "error:",
)


class FitError(Exception):
    pass


class RunError(Exception):
    pass


# Deck assembly

def subcircuits(text):
    return set(re.findall(r"^\s*\.subckt\s+(\S+)", text, flags=re.MULTILINE | re.IGNORECASE))


def standard_cells(netlist_text, deck_texts):
    """Kit standard cells that the decks use and the netlist does not define."""
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    used = set()
    for text in deck_texts:
        used |= set(re.findall(r"\b(sg13g2_\w+_\d+)\b", text))
    missing = used - subcircuits(netlist_text)
    if not missing:
        return ""
    if not library.is_file():
        raise RunError(f"{library}: no such file, needed for {sorted(missing)}")
    found = {}
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends[^\n]*", library.read_text(), flags=re.MULTILINE | re.DOTALL):
        found[match.group(1)] = match.group(0)
    absent = missing - set(found)
    if absent:
        raise RunError(f"standard cells {sorted(absent)} are not in {library}")
    return "\n".join(found[name] for name in sorted(missing)) + "\n"


def subcircuit_text(name, sources):
    """The .subckt NAME block from the first text in sources that defines it."""
    pattern = rf"^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*"
    for text in sources:
        match = re.search(pattern, text, flags=re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if match:
            return match.group(0)
    raise RunError(f"no subcircuit {name} to derive the loop blocks from")


def derive(text, name, nodes=None, drop=(), extra=()):
    """A copy of a subcircuit under a new name, with some instances rewired or left out.

    nodes maps an instance to {position: node}, counting its connections from 0. Every
    instance named in nodes or drop must be there, so that a change to the block stops
    the derivation instead of silently giving a different circuit.
    """
    nodes = nodes or {}
    lines = re.sub(r"\n\+", " ", text).splitlines()
    lines[0] = re.sub(r"^(\.subckt\s+)\S+", rf"\g<1>{name}", lines[0], flags=re.IGNORECASE)
    found = set()
    body = []
    for line in lines[:-1]:
        words = line.split()
        instance = words[0].lower() if words else ""
        if instance in drop:
            found.add(instance)
            continue
        if instance in nodes:
            found.add(instance)
            for position, node in nodes[instance].items():
                words[1 + position] = node
            line = " ".join(words)
        body.append(line)
    missing = (set(nodes) | set(drop)) - found
    if missing:
        raise RunError(f"{name}: instances {sorted(missing)} are not in the block it derives from")
    return "\n".join(body + list(extra) + [f".ends {name}"]) + "\n"


OFF = {2: "vssa", 3: "vdda"}
DECODE = ("xgup", "xgdn", "xgmd", "xiup", "xidn", "ximd")


def loop_blocks(netlist_text):
    """The SHA and MDAC of the converter as the loop deck needs them.

    sha_hold and mdac_amplify get zero sources in series with the switches that close the
    loop, so that an AC source there acts like the held input (and, at the reference
    switches, like the reference). mdac_amplify has d = +1 wired and mdac_load d = 0. Their
    comparators stay in reset and the decode is left out, because a latch at its metastable
    point stopped the operating point at tt_1v20_27.
    """
    sources = [netlist_text, (ROOT / "spice" / "sha.sp").read_text(), (ROOT / "spice" / "mdac.sp").read_text()]
    sha = subcircuit_text("sha", sources)
    mdac = subcircuit_text("mdac", sources)
    reset = {"xch": {4: "vssa"}, "xcl": {4: "vssa"}}
    blocks = [
        derive(sha, "sha_hold", {"xshp": {0: "hp"}, "xshn": {0: "hn"}},
               extra=["vinjp bp hp dc 0 ac 0", "vinjn bn hn dc 0 ac 0"]),
        derive(mdac, "mdac_amplify", {
            **reset,
            "xafp": {0: "hfp"}, "xafn": {0: "hfn"},
            "xrup1": {1: "hrp", 2: "pa", 3: "pab"}, "xrup2": {1: "hrn", 2: "pa", 3: "pab"},
            "xrdn1": OFF, "xrdn2": OFF, "xrmd": OFF,
        }, drop=DECODE, extra=[
            "vinjp bfp hfp dc 0 ac 0", "vinjn bfn hfn dc 0 ac 0",
            "vrefjp hrp vrefp dc 0 ac 0", "vrefjn hrn vrefn dc 0 ac 0",
        ]),
        derive(mdac, "mdac_load", {
            **reset,
            "xrup1": OFF, "xrup2": OFF, "xrdn1": OFF, "xrdn2": OFF, "xrmd": {2: "pa", 3: "pab"},
        }, drop=DECODE),
    ]
    return "* generated by polstep/model_params.py from the project's sha and mdac\n" + "\n".join(blocks)


def override(lines, params, origin):
    """The deck lines with the values of params in its .param lines.

    Each name must be set exactly once, so that a renamed parameter stops the run instead of
    leaving the deck's own value in place.
    """
    counts = dict.fromkeys(params, 0)
    result = []
    for line in lines:
        if re.match(r"^\s*\.param\b", line, flags=re.IGNORECASE):
            for name, value in params.items():
                line, count = re.subn(rf"(?<![\w.])({re.escape(name)}\s*=\s*)(\{{[^}}]*\}}|[^\s{{]+)",
                                      lambda match: f"{match.group(1)}{{{value:.9g}}}", line, flags=re.IGNORECASE)
                counts[name] += count
        result.append(line)
    wrong = sorted(name for name, count in counts.items() if count != 1)
    if wrong:
        raise RunError(f"{origin}: {', '.join(wrong)} not set exactly once in a .param line")
    return result


def assemble(source, workdir, header, netlist, params=None):
    """The deck at source with the sample's header and cells and params' values, in workdir."""
    source = Path(source)
    name = source.stem
    lines = override(source.read_text().splitlines(), params or {}, source)
    netlist_text = Path(netlist).read_text()
    leaves = subcircuits(netlist_text)

    body = []
    included = []
    for line in lines[1:]:
        match = re.match(r"^\s*\.include\s+(\S+)", line, flags=re.IGNORECASE)
        if match:
            path = (source.parent / match.group(1)).resolve()
            if not path.is_file():
                raise RunError(f"{source}: included {path} does not exist")
            defined = subcircuits(path.read_text())
            if defined and defined <= leaves:
                continue
            included.append(path.read_text())
            body.append(f".include {path}")
        else:
            body.append(line)

    if name in DERIVED:
        blocks = DERIVED[name](netlist_text)
        blocks_path = Path(workdir) / f"{name}_blocks.spice"
        blocks_path.write_text(blocks)
        included.append(blocks)
        body.insert(0, f".include {blocks_path}")

    cells = standard_cells(netlist_text, included + ["\n".join(body)])
    cells_path = Path(workdir) / f"{name}_stdcells.spice"
    cells_path.write_text("* kit standard cells that the netlist leaves out\n" + cells)

    deck = [lines[0], f".include {header}", f".include {netlist}", f".include {cells_path}"] + body
    path = Path(workdir) / f"{name}.sp"
    path.write_text("\n".join(deck) + "\n")
    return path


# decks that take blocks derived from the project's netlists
DERIVED = {"loops": loop_blocks}


def spiceinit(workdir):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not kit.is_file():
        raise RunError(f"{kit}: no such file")
    comparator_thresholds.install(kit, Path(workdir) / ".spiceinit")


def start(source, workdir, header, netlist, params=None):
    deck = assemble(source, workdir, header, netlist, params)
    log = Path(workdir) / f"{deck.stem}.log"
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    handle = open(log, "w")
    process = subprocess.Popen(
        ["ngspice", "-b", str(deck)], cwd=workdir, stdout=handle, stderr=subprocess.STDOUT, env=environment
    )
    return process, handle, log


def stop(process, handle, log):
    """Ends a run that the bench no longer waits for."""
    if process.poll() is None:
        process.kill()
        process.wait()
    handle.close()


def wait(name, process, handle, log, timeout):
    """The log of a finished run, checked for ngspice's failures."""
    try:
        code = process.wait(timeout=timeout)
    except subprocess.TimeoutExpired:
        process.kill()
        process.wait()
        raise RunError(f"{name}: ngspice ran past {timeout} s, see {log}")
    finally:
        handle.close()
    text = log.read_text(errors="replace")
    if code != 0:
        raise RunError(f"{name}: ngspice exited with {code}, see {log}")
    for marker in RUN_ERRORS:
        if marker in text:
            raise RunError(f"{name}: {marker!r} in {log}")
    return text


def finish(name, process, handle, log, timeout):
    return read_figures(wait(name, process, handle, log, timeout), log)


def read_figures(text, origin="log"):
    figures = {}
    for line in text.splitlines():
        match = re.match(r"^model:\s+(\w+)\s+(\S+)\s*$", line.strip())
        if not match:
            continue
        key, value = match.groups()
        if not re.fullmatch(NUMBER, value):
            raise RunError(f"{origin}: {key} reads {value!r}")
        figures[key] = float(value)
    return figures


def need(figures, names, origin):
    missing = [name for name in names if name not in figures]
    if missing:
        raise RunError(f"{origin}: no value for {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(figures[name])]
    if bad:
        raise RunError(f"{origin}: {', '.join(bad)} not finite")


# Fits

def uniform(time, value, step):
    grid = np.arange(time[0], time[-1], step)
    return grid, np.interp(grid, time, value)


def settling_fit(time, value, step=0.5e-9, upper=0.01, lower=1e-3, settled=0.1):
    """tau and final value of the tail of a settling waveform.

    The final value is the mean of the last tenth of the phase, which must stay within lower
    of the step. The tail starts once the error stays under upper of the step and after the
    last turning point (an overshoot peak, or the trough of a ring), and ends where the error
    falls under lower. A straight line through the log of the error gives tau, so the slow
    part of the tail, which sets the error at the end of the phase, weighs as much as the
    start.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if len(time) < 10 or np.any(np.diff(time) <= 0):
        raise FitError("settling fit needs at least 10 points in increasing time")
    grid, trace = uniform(time, value, step)
    end = grid >= grid[-1] - settled * (grid[-1] - grid[0])
    final = float(np.mean(trace[end]))
    for _ in range(6):
        size = final - trace[0]
        if abs(size) < 1e-6:
            raise FitError(f"settling step of {size:.3g} V is too small to fit")
        remaining = (final - trace) / size
        if np.max(np.abs(remaining[end])) > lower:
            raise FitError(f"the waveform moves {np.ptp(trace[end]):.3g} V over the last {settled:.0%} of the phase")

        above = np.nonzero(np.abs(remaining) > upper)[0]
        first = above[-1] + 1 if len(above) else 0
        # Turning points count only while the error is above lower, because a settled trace
        # still drifts by a few uV. At ff_1v26_85 MDAC1 rings 1 mV below its final value and
        # then creeps up, and the old fit, which only looked for an overshoot peak, took the
        # ring into its tail
        slope = np.diff(trace)
        turns = np.nonzero(slope[:-1] * slope[1:] < 0)[0] + 1
        turns = turns[np.abs(remaining[turns]) > lower]
        if len(turns):
            first = max(first, turns[-1] + 1)
        below = np.nonzero(np.abs(remaining[first:]) < lower)[0]
        last = first + below[0] if len(below) else len(trace)
        index = np.arange(first, last)
        if len(index) < 8:
            raise FitError(f"only {len(index)} points in the settling tail")
        if np.any(remaining[index] * remaining[index[0]] <= 0):
            raise FitError("the settling tail crosses its final value")

        slope, _ = np.polyfit(grid[index], np.log(np.abs(remaining[index])), 1)
        if not slope < 0:
            raise FitError(f"the settling tail grows, log slope {slope:.3g} per s")
        tau = -1 / slope

        # the end of the phase still carries a little of the tail, so refit the final value
        # with tau held, over the tail and the end together
        points = np.concatenate([index, np.nonzero(end)[0]])
        basis = np.column_stack([np.ones(len(points)), np.exp(-(grid[points] - grid[0]) / tau)])
        (final, _), *_ = np.linalg.lstsq(basis, trace[points], rcond=None)
    return tau, float(final)


def slew_rate(time, value, window=2e-9, step=0.1e-9):
    """Steepest slope of the waveform, averaged over window so that switch edges do not count."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    grid, trace = uniform(time, value, step)
    span = max(1, int(round(window / step)))
    if len(trace) <= span:
        raise FitError("waveform shorter than the slew window")
    slopes = (trace[span:] - trace[:-span]) / (grid[span:] - grid[:-span])
    return float(np.max(np.abs(slopes)))


# Parameters

LOOP_FIGURES = [
    "sha_in_re", "sha_in_im", "m1_in_re", "m1_in_im", "m1_ref_re", "m1_ref_im",
    "sha_onoise", "m1_onoise", "hold_current_max", "sha_out_op", "m1_out_op",
    "sha_out_tran", "m1_out_tran",
]
PROBES = ["xcp_sha_p", "xcp_sha_n"] + [
    f"xcp{k}_{plate}" for k in range(1, STAGES + 1) for plate in ("sp", "fp", "sn", "fn")
]
HOLD_CURRENT_MAX = 25e-9


def loop_parameters(figures, temperature):
    need(figures, LOOP_FIGURES + [f"cap_{probe}" for probe in PROBES], "loops")
    if figures["hold_current_max"] > HOLD_CURRENT_MAX:
        raise FitError(f"loops: a hold carries {figures['hold_current_max']:.3g} A")
    for name in ("sha_in", "m1_in", "m1_ref"):
        if abs(figures[f"{name}_im"]) > 0.01 * abs(figures[f"{name}_re"]):
            raise FitError(f"loops: {name} transfer has a phase at 1 kHz, {figures[name + '_im']:.3g}")

    cap = {probe: figures[f"cap_{probe}"] for probe in PROBES}
    # both sources drive the inverting side, so the transfers read -gain and -gain Cs/Cf
    sha_gain = -figures["sha_in_re"]
    mdac1_gain = -figures["m1_in_re"]
    mdac1_ratio = figures["m1_ref_re"] / figures["m1_in_re"]
    if not 0.9 < sha_gain < 1.01 or not 0.9 < mdac1_gain < 1.01 or not 0.9 < mdac1_ratio < 1.1:
        raise FitError(f"loops: gains {sha_gain:.5f}, {mdac1_gain:.5f} and ratio {mdac1_ratio:.5f} out of range")

    params = {"sha_gain": sha_gain, "mdac1_gain": mdac1_gain, "mdac1_ratio": mdac1_ratio}
    for k in range(2, STAGES + 1):
        # the differential residue averages the two halves
        ratio = (cap[f"xcp{k}_sp"] / cap[f"xcp{k}_fp"] + cap[f"xcp{k}_sn"] / cap[f"xcp{k}_fn"]) / 2
        params[f"mdac{k}_ratio"] = ratio
        params[f"mdac{k}_gain"] = mdac1_gain

    # kT/C on each side, differential, and the OTA noise referred to the block input
    kt = BOLTZMANN * (temperature + 273.15)
    sha_ktc = kt / cap["xcp_sha_p"] + kt / cap["xcp_sha_n"]
    params["sha_noise"] = math.sqrt(sha_ktc + (figures["sha_onoise"] / sha_gain) ** 2)
    m1_gain_in = mdac1_gain * (1 + mdac1_ratio)
    for k in range(1, STAGES + 1):
        side_p = cap[f"xcp{k}_sp"] + cap[f"xcp{k}_fp"]
        side_n = cap[f"xcp{k}_sn"] + cap[f"xcp{k}_fn"]
        ktc = kt / side_p + kt / side_n
        params[f"mdac{k}_noise"] = math.sqrt(ktc + (figures["m1_onoise"] / m1_gain_in) ** 2)
    return params


# phase windows of benches/model/step.sp, from the middle of the opening edge to the edge
# where the next stage samples
SHA_HOLD = (1003.5e-9, 1247.0e-9)
MDAC1_AMPLIFY = (1253.5e-9, 1497.0e-9)
EDGE_GUARD = 1e-9
STEP_FIGURES = ["sha_held", "m1_residue", "m1_low", "m1_high"]


def window(time, value, bounds):
    inside = (time >= bounds[0] + EDGE_GUARD) & (time <= bounds[1])
    if np.count_nonzero(inside) < 20:
        raise FitError(f"fewer than 20 points between {bounds[0]:.4g} and {bounds[1]:.4g} s")
    return time[inside], value[inside]


def step_parameters(figures, table, loop_params, supply):
    need(figures, STEP_FIGURES, "step")
    if not (figures["m1_low"] > supply / 2 > figures["m1_high"]):
        raise FitError(f"step: MDAC1 did not decide d = 0 at zero input ({figures['m1_low']:.3g}, {figures['m1_high']:.3g} V)")
    time = table["time"]
    params = {}
    for name, column, bounds in (("sha", "s0", SHA_HOLD), ("mdac1", "s1", MDAC1_AMPLIFY)):
        phase_time, phase_value = window(time, table[column], bounds)
        tau, _ = settling_fit(phase_time, phase_value)
        params[f"{name}_tau"] = tau
        params[f"{name}_slew"] = slew_rate(phase_time, phase_value)

    sha_gain = loop_params["sha_gain"]
    mdac1_gain_in = loop_params["mdac1_gain"] * (1 + loop_params["mdac1_ratio"])
    params["sha_offset"] = figures["sha_held"] / sha_gain
    params["mdac1_offset"] = figures["m1_residue"] / mdac1_gain_in - figures["sha_held"]
    return params


def read_step(path):
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    names = [name.lower() for name in lines[0]]
    if names != ["time", "s0", "s1"]:
        raise RunError(f"{path}: columns {names}, expected time s0 s1")
    data = np.array([[float(word) for word in line] for line in lines[1:]])
    if data.shape[0] < 100 or not np.all(np.isfinite(data)):
        raise RunError(f"{path}: {data.shape[0]} rows or values that are not finite")
    return {name: data[:, index] for index, name in enumerate(names)}


def block_parameters(runs, workdir, temperature, supply, timeout=600):
    """Every model parameter except the thresholds, and the raw figures behind them.

    runs holds the started loop and step decks.
    """
    workdir = Path(workdir)
    try:
        loop_figures = finish("loops", *runs["loops"], timeout)
    finally:
        step_figures = finish("step", *runs["step"], timeout)
    params = {"vref": VREF, "t_settle": T_SETTLE, "analog_wake": ANALOG_WAKE}
    params.update(loop_parameters(loop_figures, temperature))
    params.update(step_parameters(step_figures, read_step(workdir / "step.dat"), params, supply))

    # Stages 2 to 6 have MDAC1's capacitors, OTA and switches, so they take its settling.
    # Their offsets stay at zero, because the 1.5-bit redundancy absorbs them
    for k in range(2, STAGES + 1):
        params[f"mdac{k}_tau"] = params["mdac1_tau"]
        params[f"mdac{k}_slew"] = params["mdac1_slew"]
        params[f"mdac{k}_offset"] = 0.0
    return params, {**loop_figures, **step_figures}


# Flash thresholds

def flash_params(seeds):
    """Overrides of benches/flash.sp for narrow searches around seeds (target_pos, target_neg, target_zero)."""
    return {**FLASH_SEARCH, **{name: float(seeds[name]) for name in ("target_pos", "target_neg", "target_zero")}}


def flash_thresholds(text, origin="flash.log"):
    """The flash thresholds in volts from the log of benches/flash.sp."""
    deck = FLASH_DECK.relative_to(ROOT)
    figures = {}
    for name in ["at_end", *FLASH_FIGURES.values()]:
        match = re.search(rf"^{name}\s*=\s*(\S+)\s*$", text, flags=re.MULTILINE)
        if not match:
            raise RunError(f"{deck}: no {name} in {origin}")
        if not re.fullmatch(NUMBER, match.group(1)) or not math.isfinite(float(match.group(1))):
            raise RunError(f"{deck}: {name} reads {match.group(1)!r} in {origin}")
        figures[name] = float(match.group(1))
    found = ", ".join(f"{figure} {figures[figure]:.2f}" for figure in FLASH_FIGURES.values())
    if figures["at_end"] != 0:
        raise RunError(f"{deck}: at_end is {figures['at_end']:g}, a search ended at the end of its reach "
                       f"({found}), so its threshold in the converter lies beyond it, see {origin}")
    return {name: figures[figure] * 1e-3 for name, figure in FLASH_FIGURES.items()}
