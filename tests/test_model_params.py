import math
from pathlib import Path

import numpy as np
import pytest

from polstep import model_params

CASES = Path(__file__).parent / "cases" / "model"


def settling_cases():
    cases = []
    for line in (CASES / "settling.txt").read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        name, *numbers = line.split()
        cases.append((name, *map(float, numbers)))
    return cases


def waveform(start, final, tau, slew, step, length):
    """The model's own stage response: slew while the linear rate is faster, then settle."""
    fine = 1e-11
    time = np.arange(0, length, fine)
    value = np.empty_like(time)
    level = start
    for index in range(len(time)):
        value[index] = level
        rate = (final - level) / tau
        if slew and abs(rate) > slew:
            rate = math.copysign(slew, rate)
        level += rate * fine
    if step:
        keep = np.arange(0, len(time), int(round(step / fine)))
    else:
        gaps = np.random.default_rng(7).uniform(0.2e-9, 1.0e-9, 1000)
        keep = np.searchsorted(time, np.cumsum(gaps))
        keep = keep[keep < len(time)]
    return time[keep], value[keep]


@pytest.mark.parametrize("case", settling_cases(), ids=lambda case: case[0])
def test_settling_fit(case):
    name, start, final, tau, slew, step, length = case
    time, value = waveform(start, final, tau, slew, step, length)
    fitted_tau, fitted_final = model_params.settling_fit(time, value)
    assert fitted_tau == pytest.approx(tau, rel=0.01)
    assert fitted_final == pytest.approx(final, abs=1e-5 * abs(final - start))
    if slew:
        assert model_params.slew_rate(time, value) == pytest.approx(slew, rel=0.02)


def test_settling_fit_overshoot():
    # a ramp to 2 % above the final value at 30 ns, then a single exponential back to it
    time = np.arange(0, 240e-9, 0.5e-9)
    peak = 0.29 * 1.02
    value = np.where(time < 30e-9, peak * time / 30e-9, 0.29 + (peak - 0.29) * np.exp(-(time - 30e-9) / 15e-9))
    tau, final = model_params.settling_fit(time, value)
    assert tau == pytest.approx(15e-9, rel=0.01)
    assert final == pytest.approx(0.29, abs=1e-6)


def test_settling_fit_after_a_ring():
    # MDAC1 at ff_1v26_85: a ramp that stops 1 mV short, a small ring below the final value
    # and then a slow exponential creep up to it
    time = np.arange(0, 240e-9, 0.5e-9)
    final = 0.2797
    ramp = final - 1.0e-3 + 0.2e-3 * np.sin(2 * np.pi * (time - 80e-9) / 10e-9)
    creep = final - 1.2e-3 * np.exp(-(time - 85e-9) / 17e-9)
    value = np.where(time < 80e-9, (final - 1.0e-3) * time / 80e-9, np.where(time < 85e-9, ramp, creep))
    tau, fitted = model_params.settling_fit(time, value)
    assert tau == pytest.approx(17e-9, rel=0.01)
    assert fitted == pytest.approx(final, abs=1e-6)


def test_settling_fit_refuses_unsettled_trace():
    time = np.arange(0, 240e-9, 0.5e-9)
    value = 0.29 * (1 - np.exp(-time / 100e-9))
    with pytest.raises(model_params.FitError):
        model_params.settling_fit(time, value)


def test_settling_fit_refuses_flat_trace():
    time = np.arange(0, 240e-9, 0.5e-9)
    with pytest.raises(model_params.FitError):
        model_params.settling_fit(time, np.full_like(time, 0.1))


def test_loop_parameters_nominal():
    figures = model_params.read_figures((CASES / "loops_tt_1v20_27.log").read_text())
    params = model_params.loop_parameters(figures, 27.0)
    assert params["sha_gain"] == pytest.approx(0.999526)
    assert params["mdac1_gain"] == pytest.approx(0.999217)
    assert params["mdac1_ratio"] == pytest.approx(1.0, abs=1e-6)
    for k in range(2, 7):
        assert params[f"mdac{k}_ratio"] == pytest.approx(1.0, abs=1e-9)
    kt = model_params.BOLTZMANN * 300.15
    ktc = math.sqrt(2 * kt / 2.01952e-13)
    assert params["sha_noise"] == pytest.approx(math.hypot(ktc, 0.000204371 / 0.999526), rel=1e-6)


def test_loop_parameters_missing_figure():
    text = (CASES / "loops_tt_1v20_27.log").read_text()
    text = "\n".join(line for line in text.splitlines() if "m1_ref_re" not in line)
    figures = model_params.read_figures(text)
    with pytest.raises(model_params.RunError):
        model_params.loop_parameters(figures, 27.0)


def test_loop_parameters_ratio_from_capacitors():
    figures = model_params.read_figures((CASES / "loops_tt_1v20_27.log").read_text())
    figures["cap_xcp3_sp"] *= 1.002
    params = model_params.loop_parameters(figures, 27.0)
    assert params["mdac3_ratio"] == pytest.approx(1.001, rel=1e-9)


def test_loop_blocks_come_from_the_project_netlists():
    blocks = model_params.loop_blocks("")
    assert "xshp hp voutp p2 p2b vdda vssa tgate" in blocks
    assert "xrup1 bsp hrp pa pab vdda vssa tgate" in blocks
    assert "xrmd bsp bsn pa pab vdda vssa tgate" in blocks
    assert "xgup" not in blocks
    assert [line.split()[1] for line in blocks.splitlines() if line.startswith(".subckt")] == [
        "sha_hold", "mdac_amplify", "mdac_load"]


def test_loop_blocks_stop_on_a_renamed_switch():
    sha = (model_params.ROOT / "spice" / "sha.sp").read_text().replace("xshp ", "xholdp ")
    with pytest.raises(model_params.RunError):
        model_params.loop_blocks(sha)


# Flash thresholds from the converter deck

SEEDS = {"target_pos": 0.1506, "target_neg": -0.1501, "target_zero": -0.00025}


def flash_log():
    return (CASES / "flash_tt_1v20_27.log").read_text()


def test_flash_thresholds_in_volts():
    found = model_params.flash_thresholds(flash_log())
    assert found == {
        "flash_threshold_low": pytest.approx(-157.345e-3),
        "flash_threshold_mid": pytest.approx(-2.90219e-3),
        "flash_threshold_high": pytest.approx(151.7081e-3),
    }


def test_flash_search_at_the_end_of_its_reach_fails():
    log = flash_log().replace("at_end = 0.000000e+00", "at_end = 1.000000e+00")
    with pytest.raises(model_params.RunError, match=r"benches/flash\.sp: at_end is 1, a search ended at the end of its reach"):
        model_params.flash_thresholds(log)


def test_flash_thresholds_beyond_the_reach_fail():
    # the half thresholds near +-277 mV, searched from the isolated +-151 mV
    log = (CASES / "flash_at_end_tt_1v20_27.log").read_text()
    with pytest.raises(model_params.RunError, match=r"benches/flash\.sp: at_end is 2.*half_pos_mv 188\.10"):
        model_params.flash_thresholds(log, "flash.log")


@pytest.mark.parametrize("figure", ["at_end", "half_pos_mv", "half_neg_mv", "zero_mv"])
def test_flash_log_without_a_figure_fails(figure):
    log = "\n".join(line for line in flash_log().splitlines() if not line.startswith(f"{figure} "))
    with pytest.raises(model_params.RunError, match=rf"benches/flash\.sp: no {figure}"):
        model_params.flash_thresholds(log)


@pytest.mark.parametrize("value", ["-2.27609e+0x", "nan"])
def test_flash_log_with_a_garbled_figure_fails(value):
    log = flash_log().replace("zero_mv = -2.90219e+00", f"zero_mv = {value}")
    with pytest.raises(model_params.RunError, match="zero_mv reads"):
        model_params.flash_thresholds(log)


def cell_netlist(path, cells):
    path.write_text("".join(f".subckt {cell} a b\n.ends {cell}\n" for cell in cells))
    return path


def test_flash_deck_takes_the_narrow_search(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n")
    netlist = cell_netlist(tmp_path / "cells.spice", [
        "comparator", "flash_comparator", "tgate", "ota", "bias", "clkgen", "sg13g2_inv_1"])
    deck = model_params.assemble(model_params.FLASH_DECK, tmp_path, header, netlist,
                                 model_params.flash_params(SEEDS))
    assert deck == tmp_path / "flash.sp"
    lines = deck.read_text().splitlines()
    source = model_params.FLASH_DECK.read_text().splitlines()
    assert lines[0] == source[0]
    assert lines[1:4] == [f".include {header}", f".include {netlist}", f".include {tmp_path / 'flash_stdcells.spice'}"]

    params = [line for line in lines if line.startswith(".param")]
    assert ".param decisions={5}" in params
    assert ".param step_half={0.02} step_zero={0.02}" in params
    assert ".param target_pos={0.1506} target_neg={-0.1501} target_zero={-0.00025}" in params
    assert ".param t0={1.1e-06}" in params
    assert ".param period=500n vref=0.3" in params

    # cells from the netlist, the levels above them from spice/ by absolute path
    includes = [line.split()[1] for line in lines if line.startswith(".include")]
    assert str(model_params.ROOT / "spice" / "mdac.sp") in includes
    assert str(model_params.ROOT / "spice" / "flash.sp") in includes
    assert not [path for path in includes if "comparator" in path or "clkgen" in path]

    # everything else as in the bench's own deck
    body = [line for line in source[1:] if not line.startswith((".include", ".param"))]
    assert [line for line in lines[4:] if not line.startswith((".include", ".param"))] == body


def test_flash_search_reaches_38_75_mv_around_its_seed():
    search = model_params.FLASH_SEARCH
    reach = 2 * search["step_half"] * (1 - 2 ** -search["decisions"])
    assert reach == pytest.approx(38.75e-3)
    assert search["step_zero"] == search["step_half"]


def test_an_override_that_the_deck_does_not_set_fails(tmp_path):
    netlist = cell_netlist(tmp_path / "cells.spice", ["comparator", "flash_comparator", "tgate", "ota", "bias"])
    with pytest.raises(model_params.RunError, match="decision not set"):
        model_params.assemble(model_params.FLASH_DECK, tmp_path, tmp_path / "header.spice", netlist,
                              {"decision": 4})


def test_override_replaces_whole_names_only():
    lines = [".param t0=1600n xt0=2 step0={vref/8}", "vt0 a 0 {t0}", ".csparam t0c={t0}"]
    assert model_params.override(lines, {"t0": 1.1e-6, "step0": 0.01}, "deck") == [
        ".param t0={1.1e-06} xt0=2 step0={0.01}", "vt0 a 0 {t0}", ".csparam t0c={t0}"]
