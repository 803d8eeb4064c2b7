#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import cap_density
from cap_density import BenchError, check_agreement, lookup

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "cap_levers.sp"
FINGERS = ROOT / "benches" / "cap_levers_fingers.tcl"
RULES = ROOT / "template" / "rules.toml"
LAYOUT = ROOT / "layout" / "ursa.tcl"
WELLS = ROOT / "build" / "gds" / "bsrep_1_wells.spice"
MAGICRC = "sky130A/libs.tech/magic/sky130A.magicrc"

CORNERS = cap_density.CORNERS
SUPPLIES = cap_density.SUPPLIES
BOOSTS = cap_density.BOOSTS
FREQUENCY = cap_density.FREQUENCY
EDGE = cap_density.EDGE
SLOWDOWN = cap_density.SLOWDOWN
PATH_POINTS = cap_density.PATH_POINTS
AGREEMENT = cap_density.AGREEMENT

# bsrep_1 as drawn, and the capacitor fingers per cell that the sizing of bsrep_4 starts from
BSREP_1 = {"fingers": 27, "length": 2.0, "group": 10}
BSREP_4_FINGERS = 81

# Contact and diffusion sizes that the island code takes from layout/ursa.tcl
LAYOUT_CONSTANTS = ("contact", "contact_diff", "contact_diff_end", "contact_gate", "li_end")


class Template:
    """Island and well geometry from the rule table and the layout constants."""

    def __init__(self, rules, constants):
        try:
            self.read(rules, constants)
        except KeyError as error:
            raise BenchError(f"the rule table gives no {error.args[0]}") from None
        if self.island_height < rules["kit"]["nwell_width"] or self.finger_width <= 0:
            raise BenchError(f"the island band is {self.island_height:.3f} um tall and holds no finger")

    def read(self, rules, constants):
        kit = rules["kit"]
        self.height = rules["site"]["height"]
        self.space = kit["nwell_space"]
        self.enclose = kit["nwell_enclose_pdiff"]
        self.diff_space = kit["diff_space"]
        # an island tap's diffusion is its contact and 0.005 um on each side
        self.tap = constants["contact"] + 0.01
        self.end = constants["contact_diff_end"] + constants["contact"] + constants["contact_gate"]
        self.inner = constants["contact"] + 2 * constants["contact_gate"]
        self.island_bottom = self.space / 2.0
        self.island_top = self.height - rules["nwell"]["overhang"] - self.space
        self.island_height = self.island_top - self.island_bottom
        self.finger_width = self.island_height - 2 * self.enclose
        self.well_bottom = max(rules["nwell"]["bottom"] + self.enclose,
                               rules["implant"]["boundary"] + kit["implant_enclose_diff"])
        self.well_top = min(rules["lvtn"]["top"] - kit["lvtn_enclose_gate"],
                            self.height - rules["rails"]["width"] / 2.0 - kit["li1_space"]
                            - constants["li_end"] + constants["contact_diff"])

    def groups(self, fingers, group):
        if fingers <= 0 or group <= 0:
            raise BenchError(f"an island needs fingers and a group size ({fingers}, {group})")
        return math.ceil(fingers / group)

    def island_width(self, fingers, length, group):
        """Width of an island as bsrep::island draws it: taps at both ends and between groups."""
        count = self.groups(fingers, group)
        strips = count * (2 * self.end - self.inner) + fingers * (length + self.inner)
        return 2 * self.enclose + (count + 1) * self.tap + 2 * count * self.diff_space + strips

    def outline(self, width):
        return {"width": width, "area": width * self.island_height,
                "perimeter": 2.0 * (width + self.island_height)}

    def finger_pitch(self, length):
        return length + self.inner


def read_rules(path=RULES):
    try:
        with open(path, "rb") as file:
            return tomllib.load(file)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"cannot read the rule table {path}: {error}") from None


def read_layout_constants(text):
    constants = {}
    for name in LAYOUT_CONSTANTS:
        match = re.search(rf"^\s*variable\s+{name}\s+([\d.]+)\s*$", text, re.M)
        if not match:
            raise BenchError(f"the layout procedures set no {name}")
        constants[name] = float(match.group(1))
    return constants


def read_drawn_wells(text):
    """Drawn VA island area and sidewall perimeter from the island junction file of a cell."""
    area = re.search(r"drawn area: VA ([\d.]+) um2", text)
    perimeter = re.search(r"^Xsidewall_va\s.*\bperim=([\d.]+)", text, re.M)
    if not area or not perimeter:
        raise BenchError("the island junction file gives no VA area or VA sidewall")
    return {"area": float(area.group(1)), "perimeter": float(perimeter.group(1))}


# LEVER 1: ONE ISLAND

def one_island(template, fingers, length, group):
    """Outline of two islands of fingers each against one island holding both."""
    two = template.outline(2 * template.island_width(fingers, length, group))
    two["perimeter"] += 2 * template.island_height
    one = template.outline(template.island_width(2 * fingers, length, group))
    return {"fingers": fingers, "two": two, "one": one,
            "width_saved": two["width"] - one["width"],
            "area_saved": two["area"] - one["area"],
            "perimeter_saved": two["perimeter"] - one["perimeter"]}


# LEVER 2: CB2 IN THE VPWR WELL
# Gate VBN, S/D VA and the well of each form, before and after the boost.

DEVICES = ("island", "well")
SOURCES = ("vg", "va")


def states(vdd, boost):
    """(VBN, VA, VPWR) in the precharge state and, with a boost, in the boosted state."""
    if boost is None:
        return (0.0, vdd, vdd)
    return (-boost * vdd, 0.0, vdd)


def drive_lines(levels):
    gate, plate, well = levels
    return [f"alter vg dc = {gate:.6g}", f"alter va dc = {plate:.6g}", f"alter vw dc = {well:.6g}"]


def small_signal_lines(tag, levels, excitations=("gate", "sd")):
    lines = drive_lines(levels)
    for excitation in excitations:
        lines += [f"alter vg ac = {1 if excitation == 'gate' else 0}",
                  f"alter va ac = {1 if excitation == 'sd' else 0}",
                  f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
        for device in DEVICES:
            values = []
            for terminal in ("sd", "b", "g"):
                name = f"c_{terminal}_{device}"
                lines.append(f"let {name} = imag(i(v{terminal}_{device}))/(2*pi*{FREQUENCY:g})")
                values.append(f"$&{name}")
            lines.append(f'echo "ROW {tag} {excitation} {FREQUENCY:g} {device} {" ".join(values)}"')
    return lines


def transient_lines(tag, start, end, edge):
    stop = 3 * edge
    step = edge / 50
    lines = drive_lines(start)
    for index, source in enumerate(SOURCES):
        lines.append(f"alter @{source}[pulse] = [ {start[index]:.6g} {end[index]:.6g} "
                     f"{edge:g} {edge:g} {edge:g} 1 4 ]")
    lines.append(f"tran {step:g} {stop:g} 0 {step:g}")
    for device in DEVICES:
        values = []
        for terminal in ("sd", "b", "g"):
            name = f"q_{terminal}_{device}"
            lines.append(f"meas tran {name} integ i(v{terminal}_{device}) from=0 to={stop:g}")
            values.append(f"$&{name}")
        lines.append(f'echo "ROW large {tag} charge {edge:g} {device} {" ".join(values)}"')
    for part in ("area", "edge"):
        lines.append(f"meas tran q_nw_{part} integ i(vnw_{part}) from=0 to={stop:g}")
    lines.append(f'echo "ROW junction {tag} charge {edge:g} nw $&q_nw_area $&q_nw_edge"')
    return lines


def sweep(corner):
    lines = [".control", "set num_threads=1"]
    for vdd in SUPPLIES:
        start = states(vdd, None)
        lines += small_signal_lines(f"small {cap_density.key(corner, vdd, 'precharge', None)}", start)
        for boost in BOOSTS:
            end = states(vdd, boost)
            name = cap_density.key(corner, vdd, "cb2", boost)
            lines += small_signal_lines(f"small {name}", end)
            for edge in (EDGE, EDGE * SLOWDOWN):
                lines += transient_lines(name, start, end, edge)
            for point in range(PATH_POINTS):
                fraction = point / (PATH_POINTS - 1)
                levels = tuple(first + fraction * (last - first) for first, last in zip(start, end))
                lines += small_signal_lines(f"path {name}#{point}", levels)
    lines += ["quit", ".endc"]
    return "\n".join(lines) + "\n"


def run_corner(corner, folder, deck_text, pdk_root):
    folder.mkdir(parents=True, exist_ok=True)
    library = Path(pdk_root) / cap_density.MODEL_LIBRARY
    (folder / "corner.spice").write_text(f".lib {library} {corner}\n.temp {CORNERS[corner]:g}\n")
    (folder / "sweep.spice").write_text(sweep(corner))
    (folder / "cap_levers.sp").write_text(deck_text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "cap_levers.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"cannot run ngspice: {error}") from None
    (folder / "ngspice.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"ngspice failed at corner {corner} (exit {result.returncode}), "
                         f"see {folder / 'ngspice.out'}")
    return result.stdout


# POST

def read_devices(text):
    """Width and length of the two CB2 forms in the deck."""
    devices = {}
    for line in text.splitlines():
        match = re.match(r"\s*xcap_(\w+)\s.*\bsky130_fd_pr__pfet_01v8_lvt\s+w=([\d.]+)\s+l=([\d.]+)", line, re.I)
        if match:
            devices[match.group(1).lower()] = (float(match.group(2)), float(match.group(3)))
    for device in DEVICES:
        if device not in devices:
            raise BenchError(f"no xcap_{device} pfet_01v8_lvt with w= and l= found in the deck")
    return devices


def terminal_closure(charges):
    plate, body, gate = charges
    return abs(plate + body + gate) / max(abs(gate), abs(plate), 1e-30)


def analyse_well(rows, devices):
    """Coupling VA to VBN, VBN to body and the rest of VA's load of both CB2 forms, fF per um2 of gate."""
    failures = []
    small_table = []
    large_table = []
    for corner in CORNERS:
        for vdd in SUPPLIES:
            cases = [(cap_density.key(corner, vdd, "precharge", None), None)]
            cases += [(cap_density.key(corner, vdd, "cb2", boost), boost) for boost in BOOSTS]
            for name, boost in cases:
                for device in DEVICES:
                    width, length = devices[device]
                    area = width * length
                    by_gate = lookup(rows, "small", name, "gate", FREQUENCY, device)
                    by_plate = lookup(rows, "small", name, "sd", FREQUENCY, device)
                    body_on_plate = device == "island"
                    small_table.append(dict(
                        corner=corner, vdd=vdd, boost=boost, device=device,
                        couple=by_plate[2] * 1e15 / area,
                        gate_body=(0.0 if body_on_plate else by_gate[1]) * 1e15 / area,
                        plate_body=(0.0 if body_on_plate else by_plate[1]) * 1e15 / area))
            for boost in BOOSTS:
                name = cap_density.key(corner, vdd, "cb2", boost)
                start = states(vdd, None)
                end = states(vdd, boost)
                gate_step = end[0] - start[0]
                plate_step = end[1] - start[1]
                for device in DEVICES:
                    width, length = devices[device]
                    area = width * length
                    fast = lookup(rows, "large", name, "charge", EDGE, device)
                    slow = lookup(rows, "large", name, "charge", EDGE * SLOWDOWN, device)
                    path = cap_density.path_charges(rows, name, device, start[:2], end[:2])
                    # the island form's body sits on its S/D, so they are checked as one plate
                    plate = lambda charges: charges[0] + (charges[1] if device == "island" else 0.0)
                    compared = [("plate", plate), ("gate", lambda charges: charges[2])]
                    if device == "well":
                        compared.append(("body", lambda charges: charges[1]))
                    for terminal, part in compared:
                        failures += check_agreement(f"{terminal} charge {name} {device} 10x slower",
                                                    part(fast), part(slow))
                        failures += check_agreement(f"{terminal} charge {name} {device} path integral",
                                                    part(fast), part(path), cap_density.PATH_AGREEMENT)
                    if terminal_closure(fast) > AGREEMENT:
                        failures.append(f"terminal charges of {name} {device} do not sum to zero")
                    split = cap_density.coupling(rows, name, device, "cb2", fast, start[:2], end[:2], area, "pfet")
                    plate_charge, body_charge, _ = fast
                    delivered = -plate_charge - (body_charge if device == "island" else 0.0)
                    couple = split["couple"] * 1e-15 * area
                    plate_load = (delivered - couple * (plate_step - gate_step)) / plate_step
                    large_table.append(dict(corner=corner, vdd=vdd, boost=boost, device=device,
                                            couple=split["couple"], gate_body=split["floating_body"],
                                            plate_load=plate_load * 1e15 / area))
    return {"small_signal": small_table, "large_signal": large_table, "failures": failures}


def worst_eta(records, device):
    """Least coupling over coupling plus VBN-to-body, the bound the capacitor alone puts on eta."""
    chosen = [record for record in records if record["device"] == device]
    if not chosen:
        raise BenchError(f"no large-signal results for {device}")
    return min(chosen, key=lambda record: record["couple"] / (record["couple"] + record["gate_body"]))


# VA ISLAND JUNCTION

def read_sidewall_model(diode_text):
    """Sidewall grading and built-in potential of the n-well diode with their temperature slopes."""
    match = re.search(rf"\.subckt\s+{cap_density.JUNCTION_NAME}\s(.*?)\.ends", diode_text, re.S)
    if not match:
        raise BenchError(f"no {cap_density.JUNCTION_NAME} subcircuit in the diode model file")
    model = {}
    for name in ("mj", "pb", "mjsw", "php", "tpb", "tphp"):
        found = re.search(rf"\+\s*{name}\s*=\s*([0-9.eE+-]+)\s*$", match.group(1), re.M)
        if not found:
            raise BenchError(f"{cap_density.JUNCTION_NAME} carries no {name}")
        model[name] = float(found.group(1))
    return model


def graded_charge(zero_bias, potential, grading, reverse):
    """Charge per unit of a graded junction from zero to a reverse bias, over that bias."""
    if reverse <= 0:
        raise BenchError("the swing of a junction must be a positive reverse bias")
    return zero_bias * potential / (1.0 - grading) * ((1.0 + reverse / potential) ** (1.0 - grading) - 1.0) / reverse


def hand_swing(model, grading, zero, temperature, vdd):
    """Area (fF/um2) and perimeter (fF/um) charge per volt over a reverse swing of vdd, tlevc = 1."""
    shift = temperature - cap_density.NOMINAL_TEMPERATURE
    return {"area": graded_charge(zero["area"], grading["pb"] - grading["tpb"] * shift, grading["mj"], vdd),
            "perimeter": graded_charge(zero["perimeter"], grading["php"] - grading["tphp"] * shift,
                                       grading["mjsw"], vdd)}


def analyse_junction(rows, junction, hand):
    failures = []
    table = []
    for corner in CORNERS:
        for vdd in SUPPLIES:
            name = cap_density.key(corner, vdd, "cb2", BOOSTS[0])
            fast = cap_density.junction_split(lookup(rows, "junction", name, "charge", EDGE, "nw"), junction)
            slow = cap_density.junction_split(lookup(rows, "junction", name, "charge", EDGE * SLOWDOWN, "nw"),
                                              junction)
            # VA falls by vdd, so the substrate side takes charge back and both charges read negative
            record = dict(corner=corner, vdd=vdd, area=-fast["area"] / vdd, perimeter=-fast["perimeter"] / vdd)
            for part in ("area", "perimeter"):
                failures += check_agreement(f"VA junction {part} {name} 10x slower", fast[part], slow[part])
                failures += check_agreement(f"VA junction {part} {corner} {vdd:g} V against the graded formula",
                                            record[part], hand[(corner, vdd)][part])
            table.append(record)
    return {"large_signal": table, "worst": cap_density.largest(table, "perimeter"), "failures": failures}


# LEVER 3: FINGER CAPACITORS
# Each case is drawn at two finger counts and two finger lengths. The mixed difference keeps
# only the part that grows with both, which is the inside of the comb without its spines,
# ends and outer fingers.

FINGER_CASES = {"li1": ("li1",), "met1": ("met1",), "met2": ("met2",), "met1+met2": ("met1", "met2")}
MAGIC_LAYERS = {"li1": "locali", "met1": "metal1", "met2": "metal2"}
PLATES = {"field": "", "poly": "poly"}
PAIRS = (10, 20)
FINGER_LENGTHS = (5.0, 10.0)
SUBSTRATE = "VSUBS"

# The plan's note that li1/met1 fingers give well under 1 fF/um2 rests on the sidewall rules of
# the kit's Magic technology; the extraction is compared with them to 10%.
SIDEWALL_AGREEMENT = 0.10

# A plate's capacitance to what lies below is its area part plus a fringe that the neighbouring
# fingers mostly shield, so it may exceed the area part by up to this share.
FRINGE_AGREEMENT = 0.20


def finger_rules(rules, layers):
    kit = rules["kit"]
    try:
        width = max(kit[f"{layer}_width"] for layer in layers)
        space = max(kit[f"{layer}_space"] for layer in layers)
    except KeyError as error:
        raise BenchError(f"the rule table gives no {error.args[0]}") from None
    return width, space


def structure_name(case, plate, pairs, length):
    return f"{case.replace('+', '_')}_{plate}_{pairs}_{length:g}".replace(".", "p")


def finger_structures(rules):
    structures = []
    for case, layers in FINGER_CASES.items():
        width, space = finger_rules(rules, layers)
        for plate, magic_plate in PLATES.items():
            for pairs in PAIRS:
                for length in FINGER_LENGTHS:
                    structures.append((structure_name(case, plate, pairs, length),
                                       [MAGIC_LAYERS[layer] for layer in layers], width, space, pairs, length,
                                       magic_plate))
    return structures


def tcl_list(structures):
    entries = []
    for name, layers, width, space, pairs, length, plate in structures:
        entries.append(f"{{{name} {{{' '.join(layers)}}} {width:g} {space:g} {pairs} {length:g} {{{plate}}}}}")
    return "set structures {\n" + "\n".join(entries) + "\n}\n"


def run_fingers(folder, rules, pdk_root):
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.spice"):
        old.unlink()
    structures = finger_structures(rules)
    (folder / "run.tcl").write_text(tcl_list(structures) + f"source {FINGERS}\n")
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(Path(pdk_root) / MAGICRC), "run.tcl"]
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except OSError as error:
        raise BenchError(f"cannot run Magic: {error}") from None
    (folder / "magic.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"Magic failed on the finger structures (exit {result.returncode}), "
                         f"see {folder / 'magic.out'}")
    return {name: read_extracted((folder / f"{name}.spice")) for name, *_ in structures}


UNITS = {"a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6}


def net(node):
    """Net of an extracted node: the layer number of A0, A1 is dropped, the substrate kept."""
    if node == SUBSTRATE:
        return "substrate"
    match = re.fullmatch(r"([AB])\d+|(P)", node)
    if not match:
        raise BenchError(f"unexpected node {node!r} in a finger extraction")
    return match.group(1) or match.group(2)


def read_extracted(path):
    """Capacitance in fF between the nets of one extracted structure, same-net parts dropped."""
    if not Path(path).is_file():
        raise BenchError(f"{path} is missing")
    pairs = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields or line.startswith("*"):
            continue
        if fields[0][0] not in "Cc" or len(fields) != 4:
            raise BenchError(f"{path}:{number}: not a two-node capacitor: {line.strip()!r}")
        match = re.fullmatch(r"([0-9.eE+-]+)([afpn]?)", fields[3])
        if not match:
            raise BenchError(f"{path}:{number}: unreadable value {fields[3]!r}")
        value = float(match.group(1)) * (UNITS[match.group(2)] if match.group(2) else 1e15)
        first, second = sorted((net(fields[1]), net(fields[2])))
        if first != second:
            pairs[(first, second)] = pairs.get((first, second), 0.0) + value
    if ("A", "B") not in pairs:
        raise BenchError(f"{path} holds no capacitance between A and B")
    return pairs


def mixed_difference(values, pair):
    """Capacitance of one pair of nets per finger pair and um of finger length."""
    (small, short), (large, long) = (PAIRS[0], FINGER_LENGTHS[0]), (PAIRS[1], FINGER_LENGTHS[1])
    get = lambda pairs, length: values[(pairs, length)].get(pair, 0.0)
    return ((get(large, long) - get(large, short) - get(small, long) + get(small, short))
            / ((large - small) * (long - short)))


def read_sidewall_rules(text):
    """Sidewall coupling (aF/um at 1 um) and distance offset of each layer, nominal style first.

    The tech file gives one rule per extraction variant. The first is that of the nominal style,
    which the extraction here and signoff's own use.
    """
    found = {}
    for layer, magic in MAGIC_LAYERS.items():
        matches = re.findall(rf"^\s*defaultsidewall\s+\S+\s+{magic}\s+([\d.]+)\s+([\d.]+)\s*$", text, re.M)
        if not matches:
            raise BenchError(f"the Magic tech file gives {magic} no sidewall coupling with an offset")
        found[layer] = [(float(capacitance), float(offset)) for capacitance, offset in matches]
    return found


def read_area_rules(text):
    """Nominal area capacitance (aF/um2) of each layer to substrate and to poly below."""
    found = {}
    for layer, magic in MAGIC_LAYERS.items():
        substrate = re.search(rf"^\s*defaultareacap\s+\S+\s+{magic}\s+([\d.]+)\s*$", text, re.M)
        poly = re.search(rf"^\s*defaultoverlap\s+\S+\s+{magic}\s+allpolynonres\s+active\s+([\d.]+)\s*$",
                         text, re.M)
        if not substrate or not poly:
            raise BenchError(f"the Magic tech file gives {magic} no area capacitance to substrate or to poly")
        found[layer] = {"field": float(substrate.group(1)), "poly": float(poly.group(1))}
    return found


def hand_sidewall(rule, width, space):
    """Coupling per um2 of a comb from Magic's sidewall rule, cap / (space + offset) for every gap."""
    capacitance, offset = rule
    return capacitance / (space + offset) / (width + space) * 1e-3


def analyse_fingers(extracted, rules, sidewall, area):
    failures = []
    table = []
    for case, layers in FINGER_CASES.items():
        width, space = finger_rules(rules, layers)
        pitch = width + space
        for plate in PLATES:
            values = {(pairs, length): extracted[structure_name(case, plate, pairs, length)]
                      for pairs in PAIRS for length in FINGER_LENGTHS}
            density = lambda first, second: mixed_difference(values, (first, second)) / (2 * pitch)
            record = dict(case=case, plate=plate, width=width, space=space,
                          couple=density("A", "B"),
                          a_substrate=density("A", "substrate"), b_substrate=density("B", "substrate"),
                          a_plate=density("A", "P") if plate != "field" else 0.0,
                          b_plate=density("B", "P") if plate != "field" else 0.0)
            if len(layers) == 1:
                layer = layers[0]
                record["area_part"] = area[layer][plate] * width / pitch * 1e-3
                below = record["b_substrate"] if plate == "field" else record["b_plate"]
                failures += check_agreement(f"{case} plate to {plate} against its area part", below,
                                            record["area_part"], FRINGE_AGREEMENT)
            if len(layers) == 1 and plate == "field":
                variants = [hand_sidewall(rule, width, space) for rule in sidewall[layers[0]]]
                record["hand"] = variants[0]
                record["variants"] = (min(variants), max(variants))
                failures += check_agreement(f"{case} comb coupling against the sidewall rule",
                                            record["couple"], record["hand"], SIDEWALL_AGREEMENT)
            table.append(record)
    return {"table": table, "failures": failures}


# PER UM OF CELL LENGTH

def per_length(template, devices, well, junction, fingers):
    """Each lever per um of cell length, at the worst corner, supply and boost."""
    width, length = devices["island"]
    group = BSREP_1["group"]
    # one tap, its spaces and the group's end diffusion are shared by a group of fingers
    island_pitch = template.finger_pitch(length) + (template.tap + 2 * template.diff_space
                                                    + 2 * template.end - template.inner) / group
    island_gate = width * length / island_pitch
    islands = [record for record in well["large_signal"] if record["device"] == "island"]
    least = cap_density.worst_case(islands)
    worst = junction["worst"]
    va_junction = 2 * worst["perimeter"] + template.island_height * worst["area"]

    merged = {}
    for label, fingers_each in (("bsrep_1", BSREP_1["fingers"]), ("bsrep_4", BSREP_4_FINGERS)):
        saving = one_island(template, fingers_each, length, group)
        saving["junction_saved"] = saving["perimeter_saved"] * worst["perimeter"] + saving["area_saved"] * worst["area"]
        saving["junction_two"] = saving["two"]["perimeter"] * worst["perimeter"] + saving["two"]["area"] * worst["area"]
        saving["cell_saved"] = saving["width_saved"] + template.space
        merged[label] = saving

    well_width, well_length = devices["well"]
    well_gate = well_width * well_length / template.finger_pitch(well_length)
    bound = worst_eta(well["large_signal"], "well")

    combs = {}
    for record in fingers["table"]:
        if record["plate"] != "field":
            continue
        combs[record["case"]] = {
            "band": record["couple"] * template.island_height,
            "cell": record["couple"] * template.height,
            "substrate_share": record["b_substrate"] / record["couple"]}
    return {
        "island": {"gate_per_um": island_gate, "couple": least["couple"], "corner": least["corner"],
                   "vdd": least["vdd"], "boost": least["boost"], "couple_per_um": least["couple"] * island_gate,
                   "va_junction_per_um": va_junction, "junction_corner": worst["corner"],
                   "junction_vdd": worst["vdd"]},
        "one_island": merged,
        "vpwr_well": {"gate_per_um": well_gate, "couple_per_um": bound["couple"] * well_gate,
                      "vbn_load_per_um": bound["gate_body"] * well_gate,
                      "va_load_per_um": bound["plate_load"] * well_gate,
                      "eta_bound": bound["couple"] / (bound["couple"] + bound["gate_body"]),
                      "corner": bound["corner"], "vdd": bound["vdd"], "boost": bound["boost"]},
        "fingers": combs,
    }


# REPORT

def format_tables(result):
    lines = []
    summary = result["per_length"]
    island = summary["island"]
    lines.append(f"island geometry: {result['template']['island_height']:.3f} um tall, fingers up to "
                 f"{result['template']['finger_width']:.3f} um; drawn bsrep_1 VA islands "
                 f"{result['drawn']['area']:.3f} um2 / {result['drawn']['perimeter']:.3f} um, model "
                 f"{result['model_drawn']['area']:.3f} um2 / {result['model_drawn']['perimeter']:.3f} um")
    lines += ["", "lever 1, one island (width, edge, area saved; VA junction saved of two islands' total, "
              "cell length saved)"]
    for label, saving in summary["one_island"].items():
        lines.append(f"{label} {saving['fingers']} fingers each: {saving['width_saved']:.2f} um, "
                     f"{saving['perimeter_saved']:.2f} um, {saving['area_saved']:.2f} um2; "
                     f"{saving['junction_saved']:.2f} of {saving['junction_two']:.1f} fF; "
                     f"{saving['cell_saved']:.2f} um")
    lines += ["", "VA island junction over the VA swing (area fF/um2, sidewall fF/um; graded formula)"]
    for record in result["junction"]["large_signal"]:
        hand = result["junction_hand"][f"{record['corner']}/{record['vdd']:g}"]
        lines.append(f"{record['corner']} {record['vdd']:g} {record['area']:.4f} {record['perimeter']:.4f}; "
                     f"{hand['area']:.4f} {hand['perimeter']:.4f}")
    lines += ["", "lever 2, small-signal fF/um2 (VA-to-VBN, VBN-to-body, VA-to-body)"]
    for record in result["well"]["small_signal"]:
        boost = "-" if record["boost"] is None else f"{record['boost']:g}"
        lines.append(f"{record['device']:6s} {record['corner']} {record['vdd']:g} s={boost:3s} "
                     f"{record['couple']:.3f} {record['gate_body']:.3f} {record['plate_body']:.3f}")
    lines += ["", "lever 2, large-signal fF/um2 (coupling, VBN-to-body, rest of VA's load)"]
    for record in result["well"]["large_signal"]:
        lines.append(f"{record['device']:6s} {record['corner']} {record['vdd']:g} s={record['boost']:g} "
                     f"{record['couple']:.3f} {record['gate_body']:.3f} {record['plate_load']:.3f}")
    lines += ["", "lever 3, fF/um2 of comb (coupling, A and B to substrate, A and B to plate; area part of a plate "
              "to what lies below; sidewall rule, nominal and range over the tech file's variants)"]
    for record in result["fingers"]["table"]:
        hand = f"; {record['area_part']:.4f}" if "area_part" in record else ""
        if "hand" in record:
            hand += f"; {record['hand']:.4f} ({record['variants'][0]:.4f} to {record['variants'][1]:.4f})"
        lines.append(f"{record['case']:9s} {record['plate']:5s} {record['couple']:.4f} {record['a_substrate']:.4f} "
                     f"{record['b_substrate']:.4f} {record['a_plate']:.4f} {record['b_plate']:.4f}{hand}")
    lines += ["", "per um of cell length, worst case"]
    lines.append(f"gate capacitor: {island['gate_per_um']:.4f} um2 of gate per um of island, coupling "
                 f"{island['couple']:.3f} fF/um2 ({island['corner']}, {island['vdd']:g} V, s={island['boost']:g}) "
                 f"= {island['couple_per_um']:.3f} fF/um; VA junction {island['va_junction_per_um']:.3f} fF/um "
                 f"({island['junction_corner']}, {island['junction_vdd']:g} V)")
    well = summary["vpwr_well"]
    lines.append(f"CB2 in the VPWR well: {well['gate_per_um']:.4f} um2/um, coupling {well['couple_per_um']:.4f} fF/um, "
                 f"VBN to body {well['vbn_load_per_um']:.3f} fF/um, VA {well['va_load_per_um']:.3f} fF/um, "
                 f"eta bound {well['eta_bound']:.3f} ({well['corner']}, {well['vdd']:g} V, s={well['boost']:g})")
    for case, comb in summary["fingers"].items():
        lines.append(f"{case} comb: {comb['band']:.3f} fF/um over the island band, {comb['cell']:.3f} fF/um over "
                     f"the cell height; plate to substrate {100 * comb['substrate_share']:.1f}% of the coupling")
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="levers that shrink the bsrep_4 capacitor islands")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "cap_levers")
    options = parser.parse_args(arguments)

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    pdk = Path(pdk_root)
    rules = read_rules()
    template = Template(rules, read_layout_constants(LAYOUT.read_text()))
    if not WELLS.is_file():
        raise BenchError(f"{WELLS} is missing, run make first")
    drawn = read_drawn_wells(WELLS.read_text())
    model_drawn = one_island(template, BSREP_1["fingers"], BSREP_1["length"], BSREP_1["group"])["two"]
    failures = []
    for part in ("area", "perimeter"):
        failures += check_agreement(f"island model against bsrep_1's drawn VA {part}", model_drawn[part],
                                    drawn[part], 0.001)

    deck_text = DECK.read_text()
    devices = read_devices(deck_text)
    junction = cap_density.read_junction(deck_text)
    diode_text = (pdk / cap_density.MODEL_DIODE).read_text()
    model = cap_density.read_junction_model(diode_text, (pdk / cap_density.MODEL_GLOBAL).read_text())
    grading = read_sidewall_model(diode_text)
    library_text = (pdk / cap_density.MODEL_LIBRARY).read_text()
    hand = {}
    for corner, temperature in CORNERS.items():
        cj = cap_density.read_well_cj((pdk / cap_density.MODEL_CORNER.format(corner=corner)).read_text(),
                                      cap_density.read_corner_factor(library_text, corner))
        zero = cap_density.hand_junction(model, cj, temperature)
        for vdd in SUPPLIES:
            hand[(corner, vdd)] = hand_swing(model, grading, zero, temperature, vdd)

    # one process at a time
    rows = {}
    for corner in CORNERS:
        rows.update(cap_density.parse_rows(run_corner(corner, options.out / corner, deck_text, pdk_root)))
    extracted = run_fingers(options.out / "fingers", rules, pdk_root)

    well = analyse_well(rows, devices)
    va_junction = analyse_junction(rows, junction, hand)
    tech_text = (pdk / cap_density.MAGIC_TECH).read_text()
    fingers = analyse_fingers(extracted, rules, read_sidewall_rules(tech_text), read_area_rules(tech_text))
    failures += well["failures"] + va_junction["failures"] + fingers["failures"]
    result = {
        "template": {"island_height": template.island_height, "finger_width": template.finger_width,
                     "well_band": template.well_top - template.well_bottom},
        "drawn": drawn, "model_drawn": model_drawn,
        "junction": va_junction, "junction_hand": {f"{corner}/{vdd:g}": value for (corner, vdd), value in hand.items()},
        "well": well, "fingers": fingers,
        "per_length": per_length(template, devices, well, va_junction, fingers),
        "failures": failures,
    }
    (options.out / "results.json").write_text(json.dumps(result, indent=1))
    tables = format_tables(result)
    (options.out / "results.txt").write_text(tables + "\n")
    print(tables)
    for failure in failures:
        print(f"FAIL {failure}")
    print("CAP_LEVERS " + ("FAIL" if failures else "PASS"))
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"cap_levers: {error}", file=sys.stderr)
        sys.exit(2)
