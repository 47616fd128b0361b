"""Parameters and runs of the real-number model in Icarus."""

import argparse
import math
import pathlib
import subprocess
import sys

from polstep import linearity

ROOT = pathlib.Path(__file__).resolve().parents[1]
IMAGE = ROOT / "build" / "model" / "model_tb.vvp"

# Ramp and sine records
# 69632 ramp samples over 1.04 of full scale give 261 hits in every code of ideal
# width, so each code edge is placed to 0.004 LSB.
RAMP_SAMPLES = 69632
RAMP_OVERRANGE = 0.02
SINE_POINTS = 4096
SINE_CYCLES = 199
SINE_AMPLITUDE = 0.99
MIN_HITS = 256

# One vvp run takes about 15 s; this limit only catches a hung simulator.
RUN_LIMIT = 600

STAGES = 6


def _nominal():
    params = {
        "vref": 0.3,
        "t_settle": 240e-9,
        "analog_wake": 1.75e-6,
        "sha_gain": 1.0,
        "sha_offset": 0.0,
        "sha_tau": 24e-9,
        "sha_slew": 1e9,
        "sha_noise": 0.0,
    }
    for stage in range(1, STAGES + 1):
        params.update({
            f"mdac{stage}_ratio": 1.0,
            f"mdac{stage}_gain": 1.0,
            f"mdac{stage}_offset": 0.0,
            f"mdac{stage}_tau": 24e-9,
            f"mdac{stage}_slew": 1e9,
            f"mdac{stage}_noise": 0.0,
            f"mdac{stage}_threshold_low": -0.075,
            f"mdac{stage}_threshold_high": 0.075,
        })
    params.update({
        "flash_threshold_low": -0.15,
        "flash_threshold_mid": 0.0,
        "flash_threshold_high": 0.15,
    })
    return params


NOMINAL = _nominal()


def _check(params):
    unknown = sorted(set(params) - set(NOMINAL))
    missing = [name for name in NOMINAL if name not in params]
    if unknown:
        raise ValueError(f"unknown model parameters: {', '.join(unknown)}")
    if missing:
        raise ValueError(f"missing model parameters: {', '.join(missing)}")
    checked = {}
    for name in NOMINAL:
        try:
            value = float(params[name])
        except (TypeError, ValueError):
            raise ValueError(f"{name} is not a number: {params[name]!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite: {params[name]!r}")
        checked[name] = value
    return checked


def read_params(path):
    """Parameter file: one 'name value' a line, # starts a comment."""
    path = pathlib.Path(path)
    params = {}
    with path.open() as file:
        for number, line in enumerate(file, 1):
            fields = line.split("#", 1)[0].split()
            if not fields:
                continue
            if len(fields) != 2:
                raise ValueError(f"{path}:{number}: expected 'name value', got {line.strip()!r}")
            name, text = fields
            if name not in NOMINAL:
                raise ValueError(f"{path}:{number}: unknown parameter {name}")
            if name in params:
                raise ValueError(f"{path}:{number}: {name} given twice")
            try:
                params[name] = float(text)
            except ValueError:
                raise ValueError(f"{path}:{number}: {name} value {text!r} is not a number") from None
    return _check(params)


def write_params(params, path):
    params = _check(params)
    lines = [f"{name} {params[name]!r}\n" for name in NOMINAL]
    pathlib.Path(path).write_text("".join(lines))


def read_codes(path, count):
    """Codes written by the harness, one integer a line, exactly count of them."""
    path = pathlib.Path(path)
    codes = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text.isdigit() or int(text) > 255:
            raise ValueError(f"{path}:{number}: not a code: {line!r}")
        codes.append(int(text))
    if len(codes) != count:
        raise ValueError(f"{path} holds {len(codes)} codes, expected {count}")
    return codes


def _simulate(params_path, codes_path, options, samples, image):
    image = pathlib.Path(image)
    if not image.is_file():
        raise FileNotFoundError(f"{image} is missing; build it with make model-image")
    command = ["vvp", "-n", str(image), f"+params={params_path}", f"+codes={codes_path}",
               f"+samples={samples}"] + options
    pathlib.Path(codes_path).unlink(missing_ok=True)
    result = subprocess.run(command, capture_output=True, text=True, timeout=RUN_LIMIT)
    log = result.stdout + result.stderr
    if result.returncode != 0 or "FATAL" in log or "VVP error" in log or "ERROR" in log:
        raise RuntimeError(f"{' '.join(command)} failed (exit {result.returncode}):\n{log}")
    return read_codes(codes_path, samples)


def run_ramp(params, workdir, image=IMAGE):
    """Codes of the noise-free slow ramp."""
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    params_path = workdir / "params.txt"
    write_params(params, params_path)
    return _simulate(params_path, workdir / "ramp_codes.txt",
                     ["+stimulus=ramp", "+noise=0", f"+overrange={RAMP_OVERRANGE}"],
                     RAMP_SAMPLES, image)


def run_sine(params, workdir, seed, image=IMAGE):
    """Codes of the coherent sine, noise on."""
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    params_path = workdir / "params.txt"
    write_params(params, params_path)
    return _simulate(params_path, workdir / "sine_codes.txt",
                     ["+stimulus=sine", "+noise=1", f"+seed={int(seed)}",
                      f"+cycles={SINE_CYCLES}", f"+amplitude={SINE_AMPLITUDE}"],
                     SINE_POINTS, image)


def run_model(params, workdir, seed, image=IMAGE):
    """Largest |DNL| and |INL| of the ramp and SNDR of the sine, in a dict."""
    ramp = run_ramp(params, workdir, image)
    sine = run_sine(params, workdir, seed, image)
    dnl, inl = linearity.largest_dnl_inl(ramp, min_hits=MIN_HITS)
    return {
        "dnl_lsb": dnl,
        "inl_lsb": inl,
        "sndr_db": linearity.sndr_db(sine, SINE_CYCLES),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m polstep.model",
                                     description="Run the real-number model on a parameter file.")
    parser.add_argument("params", type=pathlib.Path)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--workdir", type=pathlib.Path, default=None,
                        help="where the records go (default: beside the parameter file)")
    args = parser.parse_args(argv)

    try:
        params = read_params(args.params)
        workdir = args.workdir or args.params.resolve().parent / "model_run"
        figures = run_model(params, workdir, args.seed)
    except (OSError, ValueError, RuntimeError, subprocess.SubprocessError) as error:
        print(f"polstep.model: {error}", file=sys.stderr)
        return 1
    print(f"dnl_lsb = {figures['dnl_lsb']:.4f}")
    print(f"inl_lsb = {figures['inl_lsb']:.4f}")
    print(f"sndr_db = {figures['sndr_db']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
