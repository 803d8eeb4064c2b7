#!/usr/bin/env python3
import argparse
import ast
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from char import config, measure, spice  # noqa: E402
from char.errors import CharError  # noqa: E402
from spice_files import BenchError, subcircuit  # noqa: E402

CELL = "rep_inv_4"
INPUT = "A"
OUTPUT = "Y"
RAILS = ("VGND", "VPWR")
CORNER = "tt_025C_0v50"
LIBERTY = "build/lib/ursa_sc__tt_025C_0v50.lib"
NETLIST = "build/extracted/rep_inv_4_merged.spice"
CONFIG = "signoff/ursa_sc.toml"

LOADS_PF = (0.25, 0.94)        # the two load index points of the delay slope
LEVELS = 5                     # output levels from the rail to mid-swing, odd for Simpson's rule
LIMIT = 1.5                    # table over hand, either way
AGREEMENT = 0.02               # capacitances from the model files against ngspice's own
MODELS = {"sky130_fd_pr__nfet_01v8_lvt": "n", "sky130_fd_pr__pfet_01v8_lvt": "p"}

UNSIGNED = r"(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
NUMBER = rf"[-+]?{UNSIGNED}"
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15}


class HandError(Exception):
    pass


def spice_number(text, where):
    match = re.fullmatch(rf"({NUMBER})(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise HandError(f"{where}: {text!r} is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def least_index(values):
    return min(range(len(values)), key=lambda index: values[index])


# LIBERTY

def liberty_groups(text, kind):
    """(argument, body) of every `kind (argument) { ... }` group at any depth of text."""
    found = []
    for match in re.finditer(rf"\b{kind}\s*\(\s*\"?([^\")]*?)\"?\s*\)\s*\{{", text):
        depth, index = 1, match.end()
        while depth and index < len(text):
            depth += {"{": 1, "}": -1}.get(text[index], 0)
            index += 1
        if depth:
            raise HandError(f"{kind} ({match.group(1)}) is not closed")
        found.append((match.group(1).strip(), text[match.end():index - 1]))
    return found


def liberty_attribute(body, name, where):
    matches = re.findall(rf"^\s*{name}\s*(?::\s*([^;]*?)|\(([^)]*)\))\s*;", body, re.MULTILINE)
    if len(matches) != 1:
        raise HandError(f"{where}: {len(matches)} {name} attributes, expected one")
    simple, complex_value = matches[0]
    return (simple or complex_value).strip()


def liberty_numbers(text, where):
    rows = re.findall(r'"([^"]*)"', text.replace("\\\n", " "))
    if not rows:
        raise HandError(f"{where}: no quoted values")
    try:
        return [[float(value) for value in row.split(",")] for row in rows]
    except ValueError:
        raise HandError(f"{where}: values that are not numbers") from None


@dataclass
class LibertyTable:
    slews_ns: list
    loads_pf: list
    rows: list

    def at(self, slew, load, where):
        def position(index, value, name):
            for number, entry in enumerate(index):
                if math.isclose(entry, value, rel_tol=1e-9):
                    return number
            listed = ", ".join(f"{entry:g}" for entry in index)
            raise HandError(f"{where}: no {name} {value:g} in the index ({listed})")
        row = position(self.slews_ns, slew, "input transition")
        return self.rows[row][position(self.loads_pf, load, "load")]


def read_liberty(path, cell=CELL):
    path = Path(path)
    if not path.is_file():
        raise HandError(f"{path} is missing: run the characteriser for {CORNER}")
    text = re.sub(r"/\*.*?\*/", " ", path.read_text(errors="replace"), flags=re.DOTALL)
    units = {"time_unit": '"1ns"', "voltage_unit": '"1V"', "capacitive_load_unit": "1, pf"}
    for name, expected in units.items():
        value = liberty_attribute(text, name, path)
        if value.replace(" ", "").lower() != expected.replace(" ", "").lower():
            raise HandError(f"{path}: {name} is {value}, expected {expected}")
    nominal = float(liberty_attribute(text, "nom_voltage", path))

    cells = [body for name, body in liberty_groups(text, "cell") if name == cell]
    if not cells:
        raise HandError(f"{path} has no cell {cell}")
    if len(cells) > 1:
        raise HandError(f"{path} has {len(cells)} cells named {cell}")
    templates = {name: body for kind in ("lu_table_template", "power_lut_template")
                 for name, body in liberty_groups(text, kind)}

    tables = {}
    for kind in ("cell_rise", "cell_fall", "rise_power", "fall_power"):
        found = liberty_groups(cells[0], kind)
        where = f"{path}: {cell} {kind}"
        if len(found) != 1:
            raise HandError(f"{where}: {len(found)} tables, expected one")
        template, body = found[0]
        if template not in templates:
            raise HandError(f"{where}: no template {template}")
        variable_1 = liberty_attribute(templates[template], "variable_1", where)
        variable_2 = liberty_attribute(templates[template], "variable_2", where)
        if variable_1 not in ("input_net_transition", "input_transition_time") \
                or variable_2 != "total_output_net_capacitance":
            raise HandError(f"{where}: template {template} runs over {variable_1} and {variable_2}, "
                            "expected the input transition and the output load")
        slews = liberty_numbers(liberty_attribute(templates[template], "index_1", where), where)[0]
        loads = liberty_numbers(liberty_attribute(templates[template], "index_2", where), where)[0]
        rows = liberty_numbers(liberty_attribute(body, "values", where), where)
        if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
            raise HandError(f"{where}: values are not {len(slews)} rows of {len(loads)}")
        tables[kind] = LibertyTable(slews, loads, rows)
    return nominal, tables


def table_delays(tables):
    """Delay difference between the two loads at the least input transition, by output edge, in s."""
    found = {}
    for edge in ("rise", "fall"):
        table = tables[f"cell_{edge}"]
        slew = table.slews_ns[least_index(table.slews_ns)]
        low, high = (table.at(slew, load, f"cell_{edge}") for load in LOADS_PF)
        found[edge] = (high - low) * 1e-9
    return found


def table_energies(tables):
    """Internal energy at the least load and the least input transition, by output edge, in J."""
    found = {}
    for edge in ("rise", "fall"):
        table = tables[f"{edge}_power"]
        slew = table.slews_ns[least_index(table.slews_ns)]
        load = table.loads_pf[least_index(table.loads_pf)]
        found[edge] = table.at(slew, load, f"{edge}_power") * 1e-12
    return found


# EXTRACTED NETLIST

@dataclass
class Device:
    name: str
    model: str
    terminal: str       # "d" or "s", whichever is the output
    body: str
    width: float        # kit units, before scale
    length: float
    area: float
    perimeter: float
    count: int
    fingers: int


def read_netlist(path, cell=CELL):
    path = Path(path)
    if not path.is_file():
        raise HandError(f"{path} is missing: run make merged")
    text = path.read_text(errors="replace")
    try:
        lines = subcircuit(text, cell)
        ports = spice.subcircuit_ports(text, cell)
    except (BenchError, CharError) as error:
        raise HandError(f"{path}: {error}") from None

    wires, devices = [], []
    for line in lines:
        words = line.split()
        head = words[0].lower()
        where = f"{path}: {words[0]}"
        if not head.startswith(("c", "x")):
            raise HandError(f"{where}: only capacitors and transistors are expected")
        if head.startswith("c"):
            if len(words) < 4:
                raise HandError(f"{where}: capacitor with {len(words)} fields")
            nodes = [word.upper() for word in words[1:3]]
            if OUTPUT in nodes:
                wires.append((words[0], nodes[1] if nodes[0] == OUTPUT else nodes[0],
                              spice_number(words[3], where)))
        elif head.startswith("x"):
            if len(words) < 6:
                raise HandError(f"{where}: device with {len(words)} fields")
            drain, gate, source, body = (word.upper() for word in words[1:5])
            model = words[5].lower()
            if model not in MODELS:
                raise HandError(f"{where}: unexpected model {words[5]}")
            if OUTPUT not in (drain, source):
                continue
            if drain == source:
                raise HandError(f"{where}: drain and source both on {OUTPUT}")
            if gate != INPUT:
                raise HandError(f"{where}: gate on {gate}, not {INPUT}")
            if body not in RAILS:
                raise HandError(f"{where}: body on {body}, not a rail")
            values = {}
            for word in words[6:]:
                key, equals, value = word.partition("=")
                if not equals:
                    raise HandError(f"{where}: cannot read {word!r}")
                values[key.lower()] = spice_number(value, where)
            terminal = "d" if drain == OUTPUT else "s"
            needed = ("w", "l", f"a{terminal}", f"p{terminal}")
            missing = [key for key in needed if key not in values]
            if missing:
                raise HandError(f"{where}: no {', '.join(missing)}")
            count, fingers = values.get("m", 1.0), values.get("nf", 1.0)
            if count < 1 or count != int(count) or fingers < 1 or fingers != int(fingers):
                raise HandError(f"{where}: m={count:g} and nf={fingers:g} must be whole counts")
            devices.append(Device(words[0], model, terminal, body, values["w"], values["l"],
                                  values[f"a{terminal}"], values[f"p{terminal}"], int(count),
                                  int(fingers)))
    if not devices:
        raise HandError(f"{path}: no device of {cell} drives {OUTPUT}")
    return ports, wires, devices


def wire_weights(wires):
    """Switched share of each wiring capacitor on the output: twice for one to the input, which
    swings the other way while a fast input edge leaves the output behind."""
    weighted = []
    for name, other, farad in wires:
        if other == INPUT:
            weight = 2
        elif other in RAILS:
            weight = 1
        else:
            raise HandError(f"{name} joins {OUTPUT} to {other}, which the sum does not cover")
        weighted.append((name, other, weight, farad))
    return weighted


# KIT MODEL FILES

def joined(text):
    """Lines with continuations joined, comment lines and inline comments left out."""
    lines = []
    for line in text.splitlines():
        if line.lstrip().startswith("*"):
            continue
        line = re.split(r"\s;|\s\$", line)[0]
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


TERM = r"(?:\{[^}]*\}|'[^']*'|[^\s=]+)"
ASSIGNMENT = re.compile(rf"(\w+)\s*=\s*({TERM}(?:\s*[-+*/]\s*{TERM})*)(?=\s+\w+\s*=|\s*$)")


def assignments(text):
    """name = value pairs of a .param or .model line, values in braces or quotes kept whole."""
    return {name.lower(): value for name, value in ASSIGNMENT.findall(text)}


class Parameters:
    """Top-level .param values of the kit model files, evaluated on demand."""
    FUNCTIONS = {"gauss": lambda mean, *rest: mean, "agauss": lambda mean, *rest: mean,
                 "exp": math.exp, "sqrt": math.sqrt, "log": math.log, "abs": abs, "min": min,
                 "max": max, "pow": math.pow}

    def __init__(self, texts, fixed):
        self.raw = {}
        for text in texts:
            inside = False
            for line in joined(text):
                head = line.split(None, 1)[0].lower() if line.strip() else ""
                if head == ".subckt":
                    inside = True
                elif head == ".ends":
                    inside = False
                elif head == ".param" and not inside:
                    self.raw.update(assignments(line.split(None, 1)[1] if " " in line.strip() else ""))
        self.raw.update({name.lower(): value for name, value in fixed.items()})
        self.values = {}

    def value(self, name, stack=()):
        name = name.lower()
        if name in self.values:
            return self.values[name]
        if name in stack:
            raise HandError(f"parameter {name} depends on itself")
        if name not in self.raw:
            raise HandError(f"parameter {name} is not in the kit model files")
        self.values[name] = self.evaluate(self.raw[name], stack + (name,))
        return self.values[name]

    def evaluate(self, text, stack=()):
        expression = str(text).strip().strip("'").replace("{", "(").replace("}", ")")
        expression = re.sub(rf"(?<![\w.])({UNSIGNED})(meg|[tgkmunpf])(?![\w])",
                            lambda match: repr(float(match.group(1)) * SUFFIXES[match.group(2).lower()]),
                            expression, flags=re.IGNORECASE)
        try:
            tree = ast.parse(expression, mode="eval")
        except SyntaxError:
            raise HandError(f"cannot read the expression {text!r}") from None
        return self.node(tree.body, text, stack)

    def node(self, node, text, stack):
        operators = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b,
                     ast.Mult: lambda a, b: a * b, ast.Div: lambda a, b: a / b,
                     ast.Pow: lambda a, b: a ** b}
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            return self.value(node.id, stack)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            value = self.node(node.operand, text, stack)
            return -value if isinstance(node.op, ast.USub) else value
        if isinstance(node, ast.BinOp) and type(node.op) in operators:
            left, right = (self.node(side, text, stack) for side in (node.left, node.right))
            return operators[type(node.op)](left, right)
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) \
                and node.func.id.lower() in self.FUNCTIONS:
            arguments = [self.node(argument, text, stack) for argument in node.args]
            return self.FUNCTIONS[node.func.id.lower()](*arguments)
        raise HandError(f"cannot evaluate {text!r}")


def kit_texts(pdk_root, process):
    texts = []
    for name in spice.MODEL_FILES:
        path = Path(f"{spice.KIT}/{name}".replace("$PDK_ROOT", pdk_root).format(process=process))
        if not path.is_file():
            raise HandError(f"{path} is missing")
        texts.append((path, path.read_text(errors="replace")))
    return texts


def kit_scale(texts):
    """The instance unit that the kit sets with .option scale."""
    found = 1.0
    for path, text in texts:
        pattern = r"^\s*\.options?\b[^\n]*?\bscale\s*=\s*(\S+)"
        for match in re.finditer(pattern, text, re.MULTILINE | re.IGNORECASE):
            found = spice_number(match.group(1), path)
    return found


def in_bin(value, low, high, closed=False):
    def same(a, b):
        return abs(a - b) <= 1e-9 * max(abs(a), abs(b))
    if closed:
        return same(value, low) or same(value, high) or low < value < high
    return (same(value, low) or value > low) and value < high and not same(value, high)


def model_bins(text, subcircuit_name, path):
    """Cards of the binned model that the kit subcircuit instantiates, with their raw values."""
    match = re.search(rf"^\.subckt\s+{re.escape(subcircuit_name)}\b(.*?)^\.ends\b", text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise HandError(f"{path}: no subcircuit {subcircuit_name}")
    lines = joined(match.group(1))
    devices = [line.split() for line in lines if line[:1].lower() == "m"]
    if len(devices) != 1 or len(devices[0]) < 6:
        raise HandError(f"{path}: {subcircuit_name} does not hold exactly one transistor")
    base = devices[0][5].lower()
    cards = {}
    for line in lines:
        words = line.split(None, 3)
        if len(words) >= 3 and words[0].lower() == ".model" and words[1].lower().startswith(base + "."):
            cards[words[1].lower()] = assignments(words[3] if len(words) > 3 else "")
    if not cards:
        raise HandError(f"{path}: no {base} cards in {subcircuit_name}")
    return cards


def select_bin(cards, length, width, where):
    """The card whose lmin <= L < lmax and wmin <= W < wmax, as ngspice bins; closed ends only
    when no card holds the device otherwise."""
    for closed in (False, True):
        for name, card in cards.items():
            try:
                limits = [float(card[key]) for key in ("lmin", "lmax", "wmin", "wmax")]
            except (KeyError, ValueError):
                raise HandError(f"{where}: {name} has no plain lmin, lmax, wmin and wmax") from None
            if in_bin(length, *limits[:2], closed) and in_bin(width, *limits[2:], closed):
                return name, card
    raise HandError(f"{where}: no bin holds L={length:.4g} m, W={width:.4g} m")


# Junction and overlap parameters, by the terminal that the output sits on. BSIM4 lets the
# drain ones fall back to the source ones, and the few others to the values below.
JUNCTION = ("cj", "cjsw", "cjswg", "mj", "mjsw", "mjswg", "pb", "pbsw", "pbswg")
FALLBACK = {"dwj": "dwc", "cjd": "cjs", "cjswd": "cjsws", "cjswgd": "cjswgs", "mjd": "mjs",
            "mjswd": "mjsws", "mjswgd": "mjswgs", "pbd": "pbs", "pbswd": "pbsws", "pbswgd": "pbswgs"}
DEFAULTS = {"xw": 0.0, "cgdl": 0.0, "cgsl": 0.0, "tcj": 0.0, "tcjsw": 0.0, "tcjswg": 0.0,
            "tpb": 0.0, "tpbsw": 0.0, "tpbswg": 0.0, "permod": 1.0, "tnom": 27.0}


def device_model(parameters, card_name, card, terminal, where):
    def value(name):
        name = name.lower()
        if name in card:
            return parameters.evaluate(card[name])
        if name in FALLBACK:
            return value(FALLBACK[name])
        if name in DEFAULTS:
            return DEFAULTS[name]
        raise HandError(f"{where}: {card_name} has no {name}")
    values = {name: value(name + terminal) for name in JUNCTION}
    for name in ("dwc", "dwj", "xw", "permod", "tnom", "cf", "tcj", "tcjsw", "tcjswg", "tpb", "tpbsw",
                 "tpbswg"):
        values[name] = value(name)
    values["cgo"] = value(f"cg{terminal}o")
    values["cgl"] = value(f"cg{terminal}l")
    return values


# CAPACITANCE SUM

def swing_share(grading, potential, swing):
    """Charge of a graded junction taken from zero to swing reverse bias, over its zero-bias
    capacitance times swing."""
    if swing <= 0:
        raise HandError("the swing must be positive")
    if math.isclose(grading, 1.0):
        return potential / swing * math.log(1 + swing / potential)
    return potential / ((1 - grading) * swing) * ((1 + swing / potential) ** (1 - grading) - 1)


@dataclass
class DeviceTerms:
    area: float         # F at zero bias
    perimeter: float
    gate_edge: float
    area_share: float
    perimeter_share: float
    gate_edge_share: float
    overlap: float      # F, the full overlap of the output side
    gradings: tuple     # (grading, potential) of area, perimeter, gate edge

    def junction_at(self, reverse):
        parts = zip((self.area, self.perimeter, self.gate_edge), self.gradings)
        return sum(zero * (1 + reverse / potential) ** -grading for zero, (grading, potential) in parts)

    def switched_junction(self):
        return (self.area * self.area_share + self.perimeter * self.perimeter_share
                + self.gate_edge * self.gate_edge_share)


def device_terms(device, values, scale, temperature, vdd):
    width = device.width * scale / device.fingers + values["xw"]
    junction_width = width - 2 * values["dwj"]
    overlap_width = width - 2 * values["dwc"]
    perimeter = device.perimeter * scale
    if values["permod"] == 1:
        perimeter -= junction_width * device.fingers
    perimeter = max(perimeter, 0.0)

    # The kit cards are at tnom, so the zero-bias values are moved to the corner temperature.
    change = temperature - values["tnom"]
    area_cap = values["cj"] * (1 + values["tcj"] * change)
    perimeter_cap = values["cjsw"] * (1 + values["tcjsw"] * change)
    edge_cap = values["cjswg"] * (1 + values["tcjswg"] * change)
    gradings = ((values["mj"], values["pb"] - values["tpb"] * change),
                (values["mjsw"], values["pbsw"] - values["tpbsw"] * change),
                (values["mjswg"], values["pbswg"] - values["tpbswg"] * change))
    count = device.count
    return DeviceTerms(
        area=count * device.area * scale ** 2 * area_cap,
        perimeter=count * perimeter * perimeter_cap,
        gate_edge=count * junction_width * device.fingers * edge_cap,
        area_share=swing_share(*gradings[0], vdd),
        perimeter_share=swing_share(*gradings[1], vdd),
        gate_edge_share=swing_share(*gradings[2], vdd),
        # cgdl is counted in full, though it falls by about a fifth where the overlap depletes
        overlap=count * device.fingers * overlap_width * (values["cgo"] + values["cf"] + values["cgl"]),
        gradings=gradings)


# OUTPUT CURRENTS

def levels(vdd, edge):
    """Output levels from the rail that the edge leaves, to mid-swing."""
    step = vdd / 2 / (LEVELS - 1)
    start = vdd if edge == "fall" else 0.0
    direction = -1 if edge == "fall" else 1
    return [start + direction * step * index for index in range(LEVELS)]


def current_names():
    return [f"i(v{edge}{index})" for edge in ("fall", "rise") for index in range(LEVELS)]


def check_probes(devices):
    """(device, junction, overlap) ngspice names, each device read at mid-swing in the hold where
    it drives the output."""
    found = []
    for device in devices:
        edge = "fall" if MODELS[device.model] == "n" else "rise"
        path = f"@m.x{edge}{LEVELS - 1}.{device.name.lower()}.m{device.model}"
        found.append((device, f"{path}[capb{device.terminal}]", f"{path}[cg{device.terminal}o]"))
    return found


def op_deck(corner, options, pdk_root, netlist, ports, devices):
    lines = spice.header(f"{CELL} output currents at {corner.name}", corner, options, pdk_root)
    lines.append(f".include {Path(netlist).resolve()}")
    lines += [f"vvpwr vpwr 0 {corner.vdd:g}", "vvgnd vgnd 0 0",
              f"vhigh high 0 {corner.vdd:g}", "vlow low 0 0"]
    for edge, input_node in (("fall", "high"), ("rise", "low")):
        for index, level in enumerate(levels(corner.vdd, edge)):
            nodes = {INPUT: input_node, "VGND": "vgnd", "VPWR": "vpwr", "VNB": "vgnd", "VPB": "vpwr",
                     OUTPUT: f"y{edge}{index}"}
            unknown = [port for port in ports if port.upper() not in nodes]
            if unknown:
                raise HandError(f"{CELL}: port {' '.join(unknown)} has no place in the bench")
            lines.append(f"x{edge}{index} {' '.join(nodes[port.upper()] for port in ports)} {CELL}")
            lines.append(f"v{edge}{index} y{edge}{index} 0 {level:.6g}")
    names = current_names()
    for _device, junction, overlap in check_probes(devices):
        names += [junction, overlap]
    lines += [".control", "set num_threads=1", "op"] + [f"print {name}" for name in names]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines), names


def read_op(text, names):
    """Values of ngspice print lines `name = value` for each expected name."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if not match or match.group(1).lower() not in names:
            continue
        name = match.group(1).lower()
        if name in found:
            raise HandError(f"ngspice op output: {name} is printed twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise HandError(f"ngspice op output: {name} = {match.group(2)!r} is not a number") from None
        if not math.isfinite(value):
            raise HandError(f"ngspice op output: {name} is {value}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise HandError(f"ngspice op output: no value for {', '.join(missing)}")
    return found


def run_op(deck, work):
    work.mkdir(parents=True, exist_ok=True)
    path = work / "op.sp"
    path.write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=work, capture_output=True, text=True,
                            env=environment)
    log = work / "op.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise HandError(f"ngspice exited with {result.returncode}; see {log}")
    for line in (result.stdout + result.stderr).splitlines():
        lowered = line.lower()
        if "error" in lowered or "fatal" in lowered or "not available" in lowered:
            raise HandError(f"ngspice: {line.strip()}; see {log}")
    return result.stdout


def edge_currents(values):
    """Current into the load at each level, by output edge: sunk from the output on the fall,
    sourced into it on the rise."""
    found = {}
    for edge, sign in (("fall", -1), ("rise", 1)):
        currents = [sign * values[f"i(v{edge}{index})"] for index in range(LEVELS)]
        if min(currents) <= 0:
            raise HandError(f"the {edge} holds take current the wrong way ({min(currents):.4g} A)")
        found[edge] = currents
    return found


def swing_seconds_per_farad(currents, vdd):
    """Integral of dV / I from the rail to mid-swing by Simpson's rule, in s/F."""
    if len(currents) < 3 or len(currents) % 2 == 0:
        raise HandError("Simpson's rule needs an odd count of three or more levels")
    step = vdd / 2 / (len(currents) - 1)
    weights = [1] + [4 if index % 2 else 2 for index in range(1, len(currents) - 1)] + [1]
    return step / 3 * sum(weight / current for weight, current in zip(weights, currents))


def out_of_limits(figures):
    return [name for name, value in figures.items()
            if name.endswith("_ratio") and not 1 / LIMIT <= value <= LIMIT]


# FIGURES

def figures(liberty_path, netlist_path, setup, corner, pdk_root, work):
    nominal, tables = read_liberty(liberty_path)
    if not math.isclose(nominal, corner.vdd, rel_tol=1e-6):
        raise HandError(f"{liberty_path}: nom_voltage {nominal:g}, not {corner.vdd:g} of {corner.name}")
    ports, wires, devices = read_netlist(netlist_path)
    vdd = corner.vdd
    result = {"vdd": vdd}

    # Kit models of the devices on the output
    texts = kit_texts(pdk_root, corner.process)
    scale = kit_scale(texts)
    fixed = dict(switch.split("=") for switch in spice.SWITCHES)
    parameters = Parameters([text for _path, text in texts], fixed)
    fet_path, fet_text = next((path, text) for path, text in texts if path.name == "models_fet.spice")
    terms = {}
    for device in devices:
        where = f"{device.name} ({device.model})"
        cards = model_bins(fet_text, device.model, fet_path)
        card_name, card = select_bin(cards, device.length * scale, device.width * scale / device.fingers, where)
        model = device_model(parameters, card_name, card, device.terminal, where)
        terms[device.name] = device_terms(device, model, scale, corner.temp, vdd)

    # Output currents, one op run
    deck, names = op_deck(corner, setup.options, pdk_root, netlist_path, ports, devices)
    values = read_op(run_op(deck, Path(work)), names)
    currents = edge_currents(values)

    # Model-file capacitances against ngspice at mid-swing
    for device, junction, overlap in check_probes(devices):
        own = terms[device.name]
        reverse = vdd / 2
        for kind, mine, theirs in (("junction", own.junction_at(reverse), values[junction]),
                                   ("overlap", own.overlap, values[overlap])):
            agreement = mine / theirs if theirs > 0 else math.inf
            result[f"{kind}_{device.name.lower()}_vs_ngspice"] = agreement
            if abs(agreement - 1) > AGREEMENT:
                raise HandError(f"{device.name} {kind} at mid-swing: {mine:.4g} F from the model files, "
                                f"{theirs:.4g} F from ngspice")

    # Delay slope between the two loads
    # Near threshold the current still grows with the drain voltage, so the slope is taken as the
    # integral of dV / I from the rail to mid-swing rather than from the current at mid-swing alone.
    table = table_delays(tables)
    load_step = (LOADS_PF[1] - LOADS_PF[0]) * 1e-12
    for edge in ("fall", "rise"):
        middle = currents[edge][-1]
        swing = swing_seconds_per_farad(currents[edge], vdd)
        result[f"current_{edge}_mid_ua"] = middle * 1e6
        result[f"current_{edge}_swing_ua"] = vdd / 2 / swing * 1e6
        result[f"delay_{edge}_hand_mid_ns"] = load_step * vdd / 2 / middle * 1e9
        result[f"delay_{edge}_hand_ns"] = load_step * swing * 1e9
        result[f"delay_{edge}_table_ns"] = table[edge] * 1e9
        result[f"delay_{edge}_mid_ratio"] = table[edge] / (load_step * vdd / 2 / middle)
        result[f"delay_{edge}_ratio"] = table[edge] / (load_step * swing)

    # Switched capacitance of the output
    switched = 0.0
    for name, other, weight, farad in wire_weights(wires):
        result[f"switched_{name.lower()}_{other.lower()}_ff"] = weight * farad * 1e15
        switched += weight * farad
    for device in devices:
        own = terms[device.name]
        label = device.name.lower()
        result[f"junction_{label}_zero_bias_ff"] = (own.area + own.perimeter + own.gate_edge) * 1e15
        result[f"switched_{label}_junction_area_ff"] = own.area * own.area_share * 1e15
        result[f"switched_{label}_junction_perimeter_ff"] = own.perimeter * own.perimeter_share * 1e15
        result[f"switched_{label}_junction_gate_edge_ff"] = own.gate_edge * own.gate_edge_share * 1e15
        result[f"switched_{label}_overlap_ff"] = 2 * own.overlap * 1e15
        switched += own.switched_junction() + 2 * own.overlap
    result["switched_total_ff"] = switched * 1e15

    energy = table_energies(tables)
    ramp = min(tables["rise_power"].slews_ns) * 1e-9 / (measure.SLEW_UPPER - measure.SLEW_LOWER)
    result["energy_hand_pj"] = switched * vdd ** 2 * 1e12
    result["energy_table_rise_pj"] = energy["rise"] * 1e12
    result["energy_table_fall_pj"] = energy["fall"] * 1e12
    result["energy_table_pj"] = (energy["rise"] + energy["fall"]) * 1e12
    result["energy_ratio"] = (energy["rise"] + energy["fall"]) / (switched * vdd ** 2)

    # Both devices conduct together only while the input ramps, and never more than the p
    # device's full current, so two ramps at that current bound the short-circuit energy.
    result["short_circuit_bound_pj"] = 2 * vdd * currents["rise"][0] * ramp * 1e12
    return result


def main(arguments=None):
    parser = argparse.ArgumentParser(description=f"{CELL} delay slope and energy against the Liberty")
    parser.add_argument("--liberty", default=str(ROOT / LIBERTY))
    parser.add_argument("--netlist", default=str(ROOT / NETLIST))
    parser.add_argument("--config", default=str(ROOT / CONFIG))
    parser.add_argument("--work", default=str(ROOT / "build" / "rep_inv4_hand"))
    options = parser.parse_args(arguments)
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise HandError("PDK_ROOT is not set")
    try:
        setup = config.load(options.config)
    except CharError as error:
        raise HandError(str(error)) from None
    if CORNER not in setup.corners:
        raise HandError(f"no corner {CORNER} in {options.config}")
    found = figures(options.liberty, options.netlist, setup, setup.corners[CORNER], pdk_root, options.work)
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    failed = out_of_limits(found)
    if failed:
        raise HandError(f"outside 1/{LIMIT:g} to {LIMIT:g}: {', '.join(failed)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except HandError as error:
        print(f"rep_inv4_hand: {error}", file=sys.stderr)
        sys.exit(2)
