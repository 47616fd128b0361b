"""Device sizes and operating points of a hand-written block; run as python3 -m polstep.size BLOCK."""

import argparse
import ast
import operator
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from polstep.tables import KitError, model_file, prepare_folder, run_ngspice

KIT_DEVICES = {
    "sg13_lv_nmos": "nmos",
    "sg13_lv_pmos": "pmos",
    "cap_cmim": "cmim",
    "rppd": "rppd",
    "rsil": "rsil",
    "rhigh": "rhigh",
}
MOS = ("nmos", "pmos")

PORTS = {
    "comparator": "inp inn refp refn latch outp outn vdda vssa",
    "comp_quarter": "inp inn refp refn latch outp outn vdda vssa",
    "comp_half": "inp inn refp refn latch outp outn vdda vssa",
    "comp_zero": "inp inn refp refn latch outp outn vdda vssa",
    "ota": "inp inn outp outn vbn vbnc vbp vbpc vcmref vcm phr phrb pht phtb preset presetb "
           "vdda vssa",
    "bias": "pd pdb vbn vbnc vbp vbpc vcmref vcm vdda vssa",
    "clkgen": "clk pd p1 p1b p1e p1eb p2 p2b p2e p2eb vdda vssa",
}

# The comparator is either one cell with its ratio as parameters or three cells.
BLOCKS = {
    "comparator": (("comparator",), ("comp_quarter", "comp_half", "comp_zero")),
    "ota": (("ota",),),
    "bias": (("bias",),),
    "clkgen": (("clkgen",),),
}

VDD = 1.2
VCM = 0.6
VREFP = 0.75
VREFN = 0.45
TEMP = 27

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*",
                    re.IGNORECASE)
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
             ast.Div: operator.truediv, ast.Pow: operator.pow, ast.USub: operator.neg,
             ast.UAdd: operator.pos}


class SizeError(Exception):
    pass


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    parameters: dict
    comment: str
    line: int

    @property
    def kind(self):
        return KIT_DEVICES.get(self.model)


@dataclass
class Cell:
    name: str
    ports: list
    defaults: dict
    path: Path
    devices: list = field(default_factory=list)
    others: list = field(default_factory=list)


def evaluate(text, names):
    """Value of a SPICE number or a brace expression over the known parameters."""
    text = text.strip()
    if text[:1] in "{'" and text[-1:] in "}'":
        text = text[1:-1]
    python = NUMBER.sub(
        lambda match: repr(float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1)),
        text)
    try:
        tree = ast.parse(python, mode="eval")
    except SyntaxError:
        raise SizeError(f"cannot read value {text!r}") from None

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in names:
                raise SizeError(f"unknown parameter {node.id!r} in {text!r}")
            return names[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        raise SizeError(f"cannot evaluate {text!r}")

    return walk(tree)


def split_words(text):
    """Whitespace-separated words, keeping braces and quotes whole and name=value together."""
    text = re.sub(r"\s*=\s*", "=", text)
    words, current, depth, quote = [], "", 0, False
    for char in text:
        if char == "'" and depth == 0:
            quote = not quote
        elif char == "{" and not quote:
            depth += 1
        elif char == "}" and not quote:
            depth -= 1
        if char.isspace() and depth == 0 and not quote:
            if current:
                words.append(current)
            current = ""
        else:
            current += char
    if current:
        words.append(current)
    return words


def logical_lines(path):
    """(line number, text, inline comment) with continuations joined; comment lines kept as '*'."""
    result = []
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        stripped = raw.strip()
        if stripped.startswith("+") and result and result[-1][1] and not result[-1][1].startswith("*"):
            first, text, comment = result[-1]
            body, inline = strip_inline(stripped[1:])
            result[-1] = (first, f"{text} {body}", " ".join(filter(None, (comment, inline))))
            continue
        if stripped.startswith("*"):
            result.append((number, stripped, ""))
            continue
        body, inline = strip_inline(stripped)
        result.append((number, body, inline))
    return result


def strip_inline(text):
    match = re.search(r"(?:^|\s)[$;]\s?(.*)$", text)
    if not match:
        return text.strip(), ""
    return text[:match.start()].strip(), match.group(1).strip()


def parse_netlist(path):
    """Every .subckt in a file, with its kit devices and their size comments."""
    path = Path(path)
    if not path.is_file():
        raise SizeError(f"{path} does not exist")
    cells, cell = {}, None
    file_parameters = {}
    group_comment, last_was_device = "", False

    for number, text, inline in logical_lines(path):
        if not text:
            group_comment, last_was_device = "", False
            continue
        if text.startswith("*"):
            comment = text.lstrip("*").strip()
            if last_was_device or not group_comment:
                group_comment = comment
            else:
                group_comment = f"{group_comment} / {comment}"
            last_was_device = False
            continue

        words = split_words(text)
        keyword = words[0].lower()
        if keyword == ".subckt":
            if cell is not None:
                raise SizeError(f"{path}:{number}: .subckt inside .subckt {cell.name}")
            ports = [word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:"]
            defaults = dict(file_parameters)
            for word in words[2:]:
                if "=" in word:
                    key, value = word.split("=", 1)
                    defaults[key.lower()] = evaluate(value, defaults)
            cell = Cell(words[1].lower(), ports, defaults, path)
            group_comment, last_was_device = "", False
        elif keyword == ".ends":
            if cell is None:
                raise SizeError(f"{path}:{number}: .ends without .subckt")
            cells[cell.name] = cell
            cell = None
        elif keyword == ".param":
            target = cell.defaults if cell is not None else file_parameters
            for word in words[1:]:
                if "=" in word:
                    key, value = word.split("=", 1)
                    target[key.lower()] = evaluate(value, target)
        elif cell is not None and keyword[0] == "x":
            positional = [word for word in words[1:] if "=" not in word]
            if not positional:
                raise SizeError(f"{path}:{number}: instance {words[0]} has no subcircuit")
            parameters = {}
            for word in words[1:]:
                if "=" in word:
                    key, value = word.split("=", 1)
                    parameters[key.lower()] = value
            device = Device(words[0].lower(), [n.lower() for n in positional[:-1]],
                            positional[-1].lower(), parameters,
                            inline or group_comment, number)
            if device.kind:
                cell.devices.append(device)
            else:
                cell.others.append(device)
            last_was_device = True
        elif cell is not None:
            last_was_device = True

    if cell is not None:
        raise SizeError(f"{path}: .subckt {cell.name} has no .ends")
    return cells


def device_sizes(device, values):
    """W, L in um and ng, evaluated with the cell's parameters."""
    def size(key, scale):
        if key not in device.parameters:
            return None
        return evaluate(device.parameters[key], values) * scale

    width = size("w", 1e6)
    length = size("l", 1e6)
    fingers = size("ng", 1)
    multiplier = size("m", 1)
    return width, length, fingers, multiplier


def format_number(value, digits=3):
    return "-" if value is None else f"{value:.{digits}g}"


def print_table(header, rows):
    widths = [max(len(str(row[i])) for row in [header] + rows) for i in range(len(header))]
    for row in [header] + rows:
        cells = [str(value).ljust(width) for value, width in zip(row[:-1], widths[:-1])]
        print("  ".join(cells + [str(row[-1])]).rstrip())


def size_rows(cell, values):
    rows = []
    for device in cell.devices:
        width, length, fingers, multiplier = device_sizes(device, values)
        rows.append([device.name, device.kind, format_number(width), format_number(length),
                     format_number(fingers), format_number(multiplier),
                     device.comment or "(no size comment)"])
    return rows


def instance_variants(cell, spice_dir):
    """Distinct parameter sets with which other netlists instantiate the cell."""
    variants = {}
    for path in sorted(Path(spice_dir).glob("*.sp")):
        if path == cell.path:
            continue
        try:
            others = parse_netlist(path)
        except SizeError:
            continue
        for parent in others.values():
            for device in parent.others:
                if device.model != cell.name:
                    continue
                key = tuple(sorted(device.parameters.items()))
                variants.setdefault(key, []).append(f"{path.name}:{parent.name}.{device.name}")
    return variants


def drive(lines, node, value, index):
    """Fixture input through a 1 kohm source resistance."""
    lines.append(f"vin{index} {node}_src 0 {value}")
    lines.append(f"rin{index} {node}_src {node} 1k")


def fixture(block, cell, parameters, spice_dir):
    """Deck for one .op of the cell at tt_1v20_27, with the ports held as the block's fixture."""
    lines = [
        f"operating point of {cell.name} at tt_1v20_27",
        f".lib {model_file('cornerMOSlv.lib')} mos_tt",
        f".lib {model_file('cornerCAP.lib')} cap_typ",
        f".lib {model_file('cornerRES.lib')} res_typ",
        f".temp {TEMP}",
        f".include {cell.path.resolve()}",
    ]
    instance_parameters = " ".join(f"{key}={value}" for key, value in parameters)
    inputs = {}

    if block == "comparator":
        inputs = {"inp": VCM, "inn": VCM, "refp": VREFP, "refn": VREFN, "latch": 0}
        dut = f"xdut inp inn refp refn latch outp outn vdd 0 {cell.name}"
    elif block == "bias":
        inputs = {"pd": 0, "pdb": VDD, "vcm": VCM}
        dut = f"xdut pd pdb vbn vbnc vbp vbpc vcmref vcm vdd 0 {cell.name}"
    elif block == "ota":
        bias = Path(spice_dir) / "bias.sp"
        if not bias.is_file():
            raise SizeError(f"the ota fixture needs the bias cell, and {bias} does not exist")
        lines.append(f".include {bias.resolve()}")
        lines.append("xbias pd pdb vbn vbnc vbp vbpc vcmref vcm vdd 0 bias")
        inputs = {"pd": 0, "pdb": VDD, "vcm": VCM, "phr": 0, "phrb": VDD, "pht": 0,
                  "phtb": VDD, "preset": VDD, "presetb": 0}
        dut = (f"xdut vcm vcm outp outn vbn vbnc vbp vbpc vcmref vcm phr phrb pht phtb "
               f"preset presetb vdd 0 {cell.name}")
    elif block == "clkgen":
        inputs = {"clk": 0, "pd": 0}
        dut = f"xdut clk pd p1 p1b p1e p1eb p2 p2b p2e p2eb vdd 0 {cell.name}"
        for output in ("p1", "p1b", "p1e", "p1eb", "p2", "p2b", "p2e", "p2eb"):
            lines.append(f"cl_{output} {output} 0 20f")
    else:
        raise SizeError(f"no fixture for {block}")

    lines.append(f"{dut} {instance_parameters}".rstrip())
    lines.append(f"vdd vdd 0 {VDD}")
    for index, (node, value) in enumerate(inputs.items()):
        drive(lines, node, value, index)

    lines += [".control", "set num_threads=1", "op"]
    for device in cell.devices:
        if device.kind in MOS:
            for name in ("ids", "vgs", "vds", "vdss", "gm"):
                lines.append(f"print {probe(device)}[{name}]")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def probe(device):
    return f"@n.xdut.{device.name}.n{device.model}"


def operating_point(block, cell, parameters, spice_dir, folder):
    prepare_folder(folder)
    (folder / "op.sp").write_text(fixture(block, cell, parameters, spice_dir))
    text = run_ngspice(folder, "op.sp", timeout=300)

    values = {}
    pattern = re.compile(r"^\s*(@\S+)\s*=\s*(\S+)", re.MULTILINE)
    for name, value in pattern.findall(text):
        values[name.lower()] = float(value)
    fallback = "transient op" in text.lower()

    rows = []
    for device in cell.devices:
        if device.kind not in MOS:
            continue
        point = {}
        for name in ("ids", "vgs", "vds", "vdss", "gm"):
            key = f"{probe(device)}[{name}]"
            if key not in values:
                raise SizeError(f"{folder}/op.log has no {key}")
            point[name] = abs(values[key])
        gm_id = point["gm"] / point["ids"] if point["ids"] > 0 else float("nan")
        rows.append([device.name, f"{point['ids'] * 1e6:.3g}", f"{point['vgs']:.3f}",
                     f"{point['vds']:.3f}", f"{point['vdss']:.3f}", f"{gm_id:.3g}",
                     f"{point['vds'] - point['vdss']:+.3f}"])
    return rows, fallback


def find_cells(block, spice_dir):
    spice_dir = Path(spice_dir)
    for names in BLOCKS[block]:
        paths = [spice_dir / f"{name}.sp" for name in names]
        if all(path.is_file() for path in paths):
            return names, paths
    expected = " or ".join(", ".join(f"{spice_dir}/{name}.sp" for name in names)
                           for names in BLOCKS[block])
    raise SizeError(f"{block} is not written yet: expected {expected}")


def check_ports(cell):
    expected = PORTS.get(cell.name)
    if expected and cell.ports != expected.split():
        raise SizeError(f"{cell.path}: .subckt {cell.name} ports are '{' '.join(cell.ports)}', "
                        f"the interface is '{expected}'")


def size_block(block, spice_dir="spice", build="build/size", run_op=True):
    names, paths = find_cells(block, spice_dir)
    for name, path in zip(names, paths):
        cells = parse_netlist(path)
        if name not in cells:
            raise SizeError(f"{path} holds no .subckt {name}")
        cell = cells[name]
        check_ports(cell)

        variants = {(): []}
        if block == "comparator" and cell.defaults:
            variants = instance_variants(cell, spice_dir) or variants
        for index, (parameters, users) in enumerate(variants.items()):
            values = dict(cell.defaults)
            for key, value in parameters:
                values[key] = evaluate(value, values)
            label = " ".join(f"{key}={value}" for key, value in parameters)
            where = f"{path}; used by {', '.join(users)}" if parameters else str(path)
            print(f"{cell.name} {label}".rstrip() + f"  ({where})")
            print_table(["instance", "kind", "W um", "L um", "ng", "m", "comment"],
                        size_rows(cell, values))
            if cell.others:
                print("subcircuits: " + ", ".join(f"{d.name} ({d.model})" for d in cell.others))

            if run_op and any(device.kind in MOS for device in cell.devices):
                folder = Path(build) / f"{cell.name}_{index}"
                rows, fallback = operating_point(block, cell, parameters, spice_dir, folder)
                print(f"operating point at tt_1v20_27 ({folder}/op.sp)")
                if fallback:
                    print("note: the DC solution failed and ngspice took a transient operating point")
                print_table(["instance", "ID uA", "VGS", "VDS", "VDSAT", "gm/ID", "VDS-VDSAT"],
                            rows)
            print()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m polstep.size")
    parser.add_argument("block", nargs="?", help="one of " + ", ".join(BLOCKS))
    parser.add_argument("--spice", default="spice", help="folder of the block netlists")
    parser.add_argument("--build", default="build/size", help="folder for the fixture runs")
    parser.add_argument("--no-op", action="store_true", help="list sizes only")
    arguments = parser.parse_args(argv)
    if arguments.block not in BLOCKS:
        print(f"size: give BLOCK as one of {', '.join(BLOCKS)} (make size BLOCK=ota)",
              file=sys.stderr)
        return 2
    try:
        size_block(arguments.block, arguments.spice, arguments.build, not arguments.no_op)
    except (SizeError, KitError, ValueError) as error:
        print(f"size: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
