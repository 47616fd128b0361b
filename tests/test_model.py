import concurrent.futures
import pathlib

import numpy as np
import pytest

from polstep import linearity, model

CASES = pathlib.Path(__file__).parent / "cases" / "model"

# Each code edge of the ramp is placed to 1/261 LSB and the normalisation by the mean
# width moves a figure by up to 0.003 LSB, so the DNL figures below hold to 0.01 LSB.
DNL_TOLERANCE = 0.01

# Stage-1 transitions at -Vref/4 and +Vref/4 are the lower edges of codes 96 and 160.
STAGE1_CODES = [95, 96, 159, 160]

RAMP_CASES = {
    "nominal": {},
    "flash_apart": {"flash_threshold_low": -0.165, "flash_threshold_mid": 0.015},
    # stage 6's low comparator 10 mV low lets its residue reach the flash's low threshold
    "flash_apart_stage6_low": {"flash_threshold_low": -0.165, "flash_threshold_mid": 0.015,
                               "mdac6_threshold_low": -0.085},
    "ratio": {"mdac1_ratio": 1.0037},
    # both stage-1 comparators 1 mV high, well inside their offset
    "ratio_comparators_high": {"mdac1_ratio": 1.0037, "mdac1_threshold_low": -0.074,
                               "mdac1_threshold_high": 0.076},
}


def params_with(changes):
    params = dict(model.NOMINAL)
    params.update(changes)
    return params


@pytest.fixture(scope="module")
def ramp_dnl(tmp_path_factory):
    """DNL of every ramp case, two Icarus runs at a time."""
    root = tmp_path_factory.mktemp("ramps")

    def run(name):
        codes = model.run_ramp(params_with(RAMP_CASES[name]), root / name)
        dnl, _ = linearity.histogram_dnl_inl(codes, min_hits=model.MIN_HITS)
        return name, dnl

    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        return dict(pool.map(run, RAMP_CASES))


def dnl_of(dnl, code):
    return dnl[code - 1]


# Ramps through the model

def test_nominal_model_has_no_dnl(ramp_dnl):
    assert np.max(np.abs(ramp_dnl["nominal"])) < DNL_TOLERANCE


def test_flash_thresholds_15_mv_apart_give_0_20_lsb(ramp_dnl):
    dnl = ramp_dnl["flash_apart"]
    assert np.max(np.abs(dnl)) == pytest.approx(0.20, abs=DNL_TOLERANCE)

    # With ideal stage-6 comparators the residue stays within the flash's outer
    # thresholds except at the bottom of the range, so the 0.20 LSB is code 1 alone and
    # the middle threshold gives 0.10 LSB everywhere else.
    assert np.argmax(np.abs(dnl)) + 1 == 1
    assert np.max(np.abs(dnl[1:])) == pytest.approx(0.10, abs=DNL_TOLERANCE)


def test_flash_thresholds_15_mv_apart_give_0_20_lsb_inside_the_range(ramp_dnl):
    dnl = ramp_dnl["flash_apart_stage6_low"]
    assert np.max(np.abs(dnl[1:-1])) == pytest.approx(0.20, abs=DNL_TOLERANCE)
    assert np.sum(np.abs(dnl[1:-1]) > 0.15) > 20


@pytest.mark.xfail(strict=True, reason=(
    "listed miss: with the stage-1 comparators at exactly +-Vref/4 the model gives 0.174 "
    "and 0.057 LSB on codes 96 and 95, because stage 1's residue gain of 2.0037 places "
    "the 0.237 LSB overlap across a code edge"))
def test_stage1_ratio_error_gives_0_24_lsb(ramp_dnl):
    dnl = ramp_dnl["ratio"]
    worst = max(abs(dnl_of(dnl, code)) for code in STAGE1_CODES)
    assert worst == pytest.approx(0.24, abs=DNL_TOLERANCE)


def test_stage1_ratio_error_is_shared_by_the_codes_at_each_transition(ramp_dnl):
    dnl = ramp_dnl["ratio"]
    for low, high in [(95, 96), (159, 160)]:
        assert dnl_of(dnl, low) + dnl_of(dnl, high) == pytest.approx(0.237, abs=DNL_TOLERANCE)
    others = np.delete(dnl, [code - 1 for code in STAGE1_CODES])
    assert np.max(np.abs(others)) < DNL_TOLERANCE


def test_stage1_ratio_error_gives_0_24_lsb_with_comparators_off_an_edge(ramp_dnl):
    dnl = ramp_dnl["ratio_comparators_high"]
    assert dnl_of(dnl, 96) == pytest.approx(0.24, abs=DNL_TOLERANCE)
    assert dnl_of(dnl, 160) == pytest.approx(0.24, abs=DNL_TOLERANCE)
    assert np.max(np.abs(dnl)) == pytest.approx(0.24, abs=DNL_TOLERANCE)


# Sines through the model

def sndr(tmp_path, changes, seed=1):
    codes = model.run_sine(params_with(changes), tmp_path, seed)
    return linearity.sndr_db(codes, model.SINE_CYCLES)


def test_noise_free_model_gives_the_quantisation_limit(tmp_path):
    assert sndr(tmp_path, {}) == pytest.approx(49.9, abs=0.15)


# 0.42 mV rms with 0.677 mV of quantisation noise against a sine of 0.99 Vref gives
# 48.4 dB; the figure of a 4096-point record scatters by about 0.1 dB.
@pytest.mark.parametrize("changes", [
    {"sha_noise": 0.42e-3},
    {"mdac1_noise": 0.42e-3},
    {"mdac2_noise": 0.84e-3},
])
def test_noise_is_referred_to_the_block_input(tmp_path, changes):
    assert sndr(tmp_path, changes) == pytest.approx(48.4, abs=0.3)


def test_noise_follows_the_seed(tmp_path):
    params = params_with({"sha_noise": 0.42e-3})
    first = model.run_sine(params, tmp_path / "a", seed=3)
    again = model.run_sine(params, tmp_path / "b", seed=3)
    other = model.run_sine(params, tmp_path / "c", seed=4)
    assert first == again
    assert first != other


def test_run_model_gives_the_three_figures(tmp_path):
    figures = model.run_model(params_with({"sha_noise": 0.42e-3}), tmp_path, seed=1)
    assert figures["dnl_lsb"] < DNL_TOLERANCE
    assert figures["inl_lsb"] < DNL_TOLERANCE
    assert figures["sndr_db"] == pytest.approx(48.4, abs=0.3)


# Parameter files

def nominal_lines():
    return (CASES / "nominal.txt").read_text().splitlines(keepends=True)


def test_read_params_takes_the_nominal_file():
    assert model.read_params(CASES / "nominal.txt") == model.NOMINAL


def test_write_params_reads_back(tmp_path):
    params = params_with({"mdac3_gain": 0.99871234567, "sha_offset": -1.5e-4})
    model.write_params(params, tmp_path / "params.txt")
    assert model.read_params(tmp_path / "params.txt") == params


def garbled(tmp_path, kind):
    lines = nominal_lines()
    if kind == "unknown":
        lines.append("mdac7_ratio 1.0\n")
    elif kind == "missing":
        lines = [line for line in lines if not line.startswith("mdac3_tau ")]
    elif kind == "unparsable":
        lines = [line.replace("vref 0.3", "vref 0.3V") for line in lines]
    elif kind == "empty_value":
        lines = [line.replace("sha_gain 1.0", "sha_gain") for line in lines]
    elif kind == "repeated":
        lines.append("sha_gain 0.99\n")
    elif kind == "three_fields":
        lines = [line.replace("mdac2_slew 1e9", "mdac2_slew 1e9 V/s") for line in lines]
    path = tmp_path / f"{kind}.txt"
    path.write_text("".join(lines))
    return path


KINDS = ["unknown", "missing", "unparsable", "empty_value", "repeated", "three_fields"]


@pytest.mark.parametrize("kind", KINDS)
def test_read_params_rejects_a_garbled_file(tmp_path, kind):
    with pytest.raises(ValueError):
        model.read_params(garbled(tmp_path, kind))


def test_read_params_rejects_a_missing_file(tmp_path):
    with pytest.raises(OSError):
        model.read_params(tmp_path / "absent.txt")


@pytest.mark.parametrize("kind", KINDS + ["absent"])
def test_icarus_model_stops_on_a_bad_parameter_file(tmp_path, kind):
    path = tmp_path / "absent.txt" if kind == "absent" else garbled(tmp_path, kind)
    with pytest.raises(RuntimeError, match="FATAL"):
        model._simulate(path, tmp_path / "codes.txt", ["+stimulus=sine"], 16, model.IMAGE)


@pytest.mark.parametrize("changes", [{"sha_tau": 0.0}, {"mdac4_slew": -1.0}, {"mdac2_noise": -1e-3}])
def test_icarus_model_stops_on_impossible_values(tmp_path, changes):
    path = tmp_path / "params.txt"
    model.write_params(params_with(changes), path)
    with pytest.raises(RuntimeError, match="FATAL"):
        model._simulate(path, tmp_path / "codes.txt", ["+stimulus=sine"], 16, model.IMAGE)


@pytest.mark.parametrize("params", [
    {name: value for name, value in model.NOMINAL.items() if name != "flash_threshold_mid"},
    params_with({"mdac0_ratio": 1.0}),
    params_with({"vref": "0.3 V"}),
    params_with({"vref": float("nan")}),
])
def test_run_model_rejects_bad_parameters(tmp_path, params):
    with pytest.raises(ValueError):
        model.run_model(params, tmp_path, seed=1)


def test_run_model_without_the_image_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        model.run_model(model.NOMINAL, tmp_path, seed=1, image=tmp_path / "absent.vvp")


# Code records

@pytest.mark.parametrize("name, count", [
    ("codes_short.txt", 4096),
    ("codes_letter.txt", 4096),
    ("codes_range.txt", 4096),
    ("codes_blank.txt", 4096),
])
def test_garbled_code_record_fails(name, count):
    with pytest.raises(ValueError):
        model.read_codes(CASES / name, count)


def test_code_record_reads_exactly(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("0\n17\n255\n")
    assert model.read_codes(path, 3) == [0, 17, 255]
    with pytest.raises(ValueError):
        model.read_codes(path, 4)


# Command line

def test_cli_prints_the_three_figures(monkeypatch, capsys):
    figures = {"dnl_lsb": 0.1234, "inl_lsb": 0.2345, "sndr_db": 47.891}
    seen = {}

    def fake_run(params, workdir, seed):
        seen.update(params=params, seed=seed)
        return figures

    monkeypatch.setattr(model, "run_model", fake_run)
    assert model.main([str(CASES / "nominal.txt"), "--seed", "7"]) == 0
    assert seen == {"params": model.NOMINAL, "seed": 7}
    assert capsys.readouterr().out.splitlines() == [
        "dnl_lsb = 0.1234", "inl_lsb = 0.2345", "sndr_db = 47.891"]


def test_cli_fails_on_a_missing_file(tmp_path, capsys):
    assert model.main([str(tmp_path / "absent.txt")]) == 1
    assert "absent.txt" in capsys.readouterr().err
