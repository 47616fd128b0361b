import shutil
from pathlib import Path

import pytest

from polstep import size

CASES = Path(__file__).resolve().parent / "cases" / "size"


def test_parser_reads_ports_sizes_and_comments():
    cells = size.parse_netlist(CASES / "bias.sp")
    cell = cells["bias"]
    assert cell.ports == "pd pdb vbn vbnc vbp vbpc vcmref vcm vdda vssa".split()
    assert cell.defaults == {"unit": 1e-6, "lb": 1e-6}

    devices = {device.name: device for device in cell.devices}
    assert [d.name for d in cell.devices][:4] == ["xr1", "xm1", "xm2", "xm3"]
    assert devices["xm1"].kind == "nmos"
    assert devices["xm3"].kind == "pmos"
    assert devices["xc1"].kind == "cmim"
    assert devices["xr1"].kind == "rppd"
    assert devices["xm3"].nodes == ["vbp", "vbp", "vdda", "vdda"]

    assert size.device_sizes(devices["xm1"], cell.defaults) == pytest.approx((4, 1, 2, None))
    assert size.device_sizes(devices["xm3"], cell.defaults) == pytest.approx((8, 1, 4, None))
    assert size.device_sizes(devices["xm8"], cell.defaults) == pytest.approx((1, 0.13, None, None))

    assert devices["xm1"].comment == "mirrors / long devices for matching"
    assert devices["xm7"].comment == "mirrors / long devices for matching"
    assert devices["xm2"].comment == "copy of xm1"
    assert devices["xm3"].comment == "pmos diode"
    assert devices["xr1"].comment == "reference branch"
    assert devices["xm8"].comment == ""
    assert devices["xc1"].comment == ""


def test_parser_keeps_project_subcircuits_apart(tmp_path):
    path = tmp_path / "ota.sp"
    path.write_text(
        ".subckt ota a b vdda vssa\n"
        "xm1 a b vssa vssa sg13_lv_nmos w=2u l=0.5u\n"
        "xs1 a b en enb vdda vssa tgate wn=1u\n"
        ".ends ota\n")
    cell = size.parse_netlist(path)["ota"]
    assert [d.name for d in cell.devices] == ["xm1"]
    assert [(d.name, d.model) for d in cell.others] == [("xs1", "tgate")]


def test_parameters_follow_the_instance():
    cell = size.parse_netlist(CASES / "bias.sp")["bias"]
    device = next(d for d in cell.devices if d.name == "xm1")
    values = dict(cell.defaults, lb=0.5e-6, unit=2e-6)
    assert size.device_sizes(device, values) == pytest.approx((8, 0.5, 2, None))


@pytest.mark.parametrize("text, value", [
    ("0.5u", 0.5e-6), ("2f", 2e-15), ("1meg", 1e6), ("10k", 1e4), ("3", 3.0),
    ("1e-6", 1e-6), ("{2*wn}", 4e-6), ("'wn/2'", 1e-6), ("{-wn+1u}", -1e-6),
])
def test_evaluate_values(text, value):
    assert size.evaluate(text, {"wn": 2e-6}) == pytest.approx(value)


@pytest.mark.parametrize("text", ["{wp}", "{2*}", "{__import__('os')}", "{wn.real}"])
def test_evaluate_rejects_unknown_or_garbled(text):
    with pytest.raises(size.SizeError):
        size.evaluate(text, {"wn": 2e-6})


def test_parser_rejects_broken_structure(tmp_path):
    path = tmp_path / "bad.sp"
    path.write_text(".subckt bias a b\nxm1 a b a a sg13_lv_nmos w=1u l=1u\n")
    with pytest.raises(size.SizeError, match="no .ends"):
        size.parse_netlist(path)
    with pytest.raises(size.SizeError, match="does not exist"):
        size.parse_netlist(tmp_path / "none.sp")


def test_missing_block_fails_with_a_clear_message(tmp_path, capsys):
    assert size.main(["ota", "--spice", str(tmp_path)]) == 1
    assert "ota is not written yet" in capsys.readouterr().err
    assert size.main(["comparator", "--spice", str(tmp_path)]) == 1
    assert "comp_quarter" in capsys.readouterr().err
    assert size.main(["mdac"]) == 2
    assert size.main([]) == 2


def test_wrong_port_order_fails(tmp_path, capsys):
    text = (CASES / "bias.sp").read_text().replace("vbn vbnc vbp vbpc", "vbp vbpc vbn vbnc")
    (tmp_path / "bias.sp").write_text(text)
    assert size.main(["bias", "--spice", str(tmp_path), "--no-op"]) == 1
    assert "interface" in capsys.readouterr().err


def test_comparator_variants_come_from_the_instances(tmp_path, capsys):
    (tmp_path / "comparator.sp").write_text(
        ".subckt comparator inp inn refp refn latch outp outn vdda vssa na=4 nb=1\n"
        "xmia sa inp s vssa sg13_lv_nmos w={na*1u} l=0.5u ng={na}\n"
        "xmra sa refn s vssa sg13_lv_nmos w={nb*1u} l=0.5u ng={nb}\n"
        ".ends comparator\n")
    (tmp_path / "flash.sp").write_text(
        ".subckt flash a b p n l vdda vssa\n"
        "xc0 a b n p l f0 f0n vdda vssa comparator na=2 nb=1\n"
        "xc1 a b p n l f1 f1n vdda vssa comparator na=2 nb=1\n"
        "xc2 a b p n l f2 f2n vdda vssa comparator na=8 nb=1\n"
        ".ends flash\n")
    assert size.main(["comparator", "--spice", str(tmp_path), "--no-op"]) == 0
    out = capsys.readouterr().out
    assert "comparator na=2 nb=1  (" in out and "flash.xc0, flash.sp:flash.xc1" in out
    assert "comparator na=8 nb=1" in out
    lines = [line.split() for line in out.splitlines() if line.startswith("xmia")]
    assert [line[2] for line in lines] == ["2", "8"]


def test_operating_point_of_a_small_bias_cell(tmp_path, capsys):
    spice = tmp_path / "spice"
    spice.mkdir()
    shutil.copy(CASES / "bias.sp", spice / "bias.sp")
    assert size.main(["bias", "--spice", str(spice), "--build", str(tmp_path / "build")]) == 0
    out = capsys.readouterr().out
    rows = {line.split()[0]: line.split() for line in out.split("operating point")[1].splitlines()[2:]
            if line.strip()}
    # Each mirror copies the diode's current, the pd switches are off.
    diode, copy = float(rows["xm1"][1]), float(rows["xm2"][1])
    assert 5 < diode < 500
    assert copy == pytest.approx(diode, rel=0.1)
    assert float(rows["xm8"][1]) < 1e-3 * diode
    assert float(rows["xm1"][2]) == pytest.approx(float(rows["xm1"][3]), abs=1e-3)
    assert float(rows["xm2"][6]) > 0
