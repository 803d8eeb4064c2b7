#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spice_files import BenchError  # noqa: E402

SECTIONS = 10
SIGNAL = "A"
FAR_END = "B"
SHIELDS = ("SN", "SS")

MAGIC_TECH = "libs.tech/magic/sky130A.tech"
RESISTOR_PARAMETERS = "libs.tech/combined/continuous/parameters_res_nom.spice"
SHEET_PARAMETER = "sw_sky130_fd_pr__res_generic_m3_rs"
DEFAULT_VARIANT = "()"

# Magic's sheet resistance for met3 is 47 mohm/sq against the models' 46, and it writes
# the lumped resistance in whole ohms, so R is held to 5%.
TOLERANCES = {"resistance": 0.05, "shield": 0.02, "substrate": 0.05}

# Magic's fringe-halo model lets the fraction FRINGE_SCALE * atan(FRINGE_MULT * Ca * d)
# of an edge's fringe reach the substrate within a distance d of the edge, with Ca the
# area capacitance in aF/um^2 and d in um.
FRINGE_SCALE = 0.6366
FRINGE_MULT = 0.02

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# KIT VALUES

def read_sheet_resistance(text):
    """Nominal met3 sheet resistance in ohm/sq from the kit's resistor parameters."""
    match = re.search(rf"\.param\s+{SHEET_PARAMETER}\s*=\s*\{{\s*({NUMBER})\s*\+", text)
    if not match:
        raise BenchError(f"no {SHEET_PARAMETER} in the resistor parameters")
    value = float(match.group(1))
    if not 0 < value < 1:
        raise BenchError(f"{SHEET_PARAMETER} = {value:g} ohm/sq is not a metal sheet resistance")
    return value


def in_default_variant(variants):
    return variants == "*" or DEFAULT_VARIANT in variants.split(",")


def read_tech(text):
    """met3 rules (um) and nominal capacitance values (aF/um^2, aF/um, aF, um) from Magic's tech file."""
    figures = {}

    def keep(key, value):
        if key in figures:
            raise BenchError(f"the tech file gives {key} twice")
        figures[key] = value

    section = None
    variants = "*"
    for line in text.splitlines():
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if section is None:
            if len(words) == 1:
                section = words[0]
            continue
        if words == ["end"]:
            section = None
            continue

        if section == "drc":
            match = re.match(r'\s*(width|spacing)\s.*?\s(\d+)\s+(?:touching_ok\s+)?"[^"]*\((met3\.[12])\)"', line)
            if match and words[1].startswith("allm3"):
                rule = {"met3.1": "width", "met3.2": "space"}[match.group(3)]
                if (match.group(1) == "width") != (rule == "width"):
                    raise BenchError(f"rule {match.group(3)} is not a {rule} rule: {line.strip()}")
                keep(rule, int(match.group(2)) / 1000.0)

        elif section == "extract":
            if words[0] == "variants":
                variants = words[1] if len(words) > 1 else ""
                continue
            if words[0] == "style" and "variants" in words:
                variants = "*"
                continue
            if (words[0] not in ("defaultsidewall", "defaultareacap", "defaultperimeter")
                    or words[1:3] != ["allm3", "metal3"] or not in_default_variant(variants)):
                continue
            try:
                values = [float(word) for word in words[3:]]
            except ValueError:
                raise BenchError(f"not a number in tech line {line.strip()!r}") from None
            if words[0] == "defaultsidewall" and len(values) == 2:
                keep("sidewall", values[0])
                keep("sidewall_offset", values[1])
            elif words[0] == "defaultareacap" and len(values) == 1:
                keep("area", values[0])
            elif words[0] == "defaultperimeter" and len(values) == 1:
                keep("perimeter", values[0])
            else:
                raise BenchError(f"unexpected tech line {line.strip()!r}")

    missing = [key for key in ("width", "space", "sidewall", "sidewall_offset", "area", "perimeter")
               if key not in figures]
    if missing:
        raise BenchError(f"the tech file lacks met3 {', '.join(missing)}")
    return figures


def read_kit(root):
    root = Path(root)
    paths = {"tech": root / MAGIC_TECH, "resistors": root / RESISTOR_PARAMETERS}
    for path in paths.values():
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    kit = read_tech(paths["tech"].read_text(errors="replace"))
    kit["sheet"] = read_sheet_resistance(paths["resistors"].read_text(errors="replace"))
    return kit


def kit_root():
    if "PDK_ROOT" not in os.environ:
        raise BenchError("PDK_ROOT is not set")
    return Path(os.environ["PDK_ROOT"]) / os.environ.get("PDK", "sky130A")


# EXTRACTION

def segment_length(name):
    match = re.fullmatch(r"segment_(\d+)um", name)
    if not match or int(match.group(1)) <= 0:
        raise BenchError(f"{name!r} is not a segment name of the form segment_<length>um")
    return float(match.group(1))


def read_extraction(path):
    """Line resistance (ohm) and its capacitance (F) to each shield and to substrate, from a Magic .ext file."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    scale = None
    nodes = {}
    equivalent = {}
    substrate = None
    couplings = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        where = f"{path}:{number}"
        words = re.findall(r'"[^"]*"|\S+', line)
        if not words:
            continue
        keyword = words[0]
        names = [word.strip('"') for word in words]
        try:
            if keyword in ("timestamp", "version", "tech", "style", "resistclasses"):
                continue
            elif keyword == "scale":
                scale = (float(words[1]), float(words[2]))
            elif keyword == "node":
                if names[1] in nodes:
                    raise BenchError(f"{where}: node {names[1]} given twice")
                nodes[names[1]] = (float(words[2]), float(words[3]))
            elif keyword == "equiv":
                equivalent[names[2]] = names[1]
            elif keyword == "substrate":
                if substrate is not None:
                    raise BenchError(f"{where}: a second substrate")
                substrate = names[1]
            elif keyword == "cap":
                couplings.append((names[1], names[2], float(words[3]), where))
            else:
                raise BenchError(f"{where}: unexpected record {keyword!r}")
        except (IndexError, ValueError):
            raise BenchError(f"{where}: unreadable {keyword} record {line.strip()!r}") from None

    if scale is None:
        raise BenchError(f"{path} has no scale line")
    if substrate is None:
        raise BenchError(f"{path} names no substrate")
    for name in (SIGNAL, *SHIELDS):
        if name not in nodes:
            raise BenchError(f"{path} has no node {name}")
    if equivalent.get(FAR_END) != SIGNAL:
        raise BenchError(f"{path} does not join {FAR_END} to {SIGNAL} on one net")
    extra = sorted(set(nodes) - {SIGNAL, *SHIELDS})
    if extra:
        raise BenchError(f"{path} has nodes other than the line and its shields: {', '.join(extra)}")

    # The node record carries the capacitance to substrate, Magic's lumped resistance in whole
    # ohms after scaling, and coupling capacitors come as separate cap records.
    milliohms, attofarads = scale
    resistance, to_substrate = nodes[SIGNAL]
    figures = {"resistance": resistance * milliohms * 1e-3,
               "substrate": to_substrate * attofarads * 1e-18,
               "shields": {name: 0.0 for name in SHIELDS}}
    for first, second, value, where in couplings:
        if SIGNAL not in (first, second):
            continue
        other = second if first == SIGNAL else first
        if other in SHIELDS:
            figures["shields"][other] += value * attofarads * 1e-18
        elif other == substrate:
            figures["substrate"] += value * attofarads * 1e-18
        else:
            raise BenchError(f"{where}: the line couples to {other}, which is neither shield nor substrate")
    for name, value in figures["shields"].items():
        if value <= 0:
            raise BenchError(f"{path} has no capacitance from the line to shield {name}")
    if figures["resistance"] <= 0 or figures["substrate"] <= 0:
        raise BenchError(f"{path} gives the line no resistance or no capacitance to substrate")
    figures["shield"] = sum(figures["shields"].values())
    return figures


# HAND CALCULATION

def hand_figures(length, kit):
    """R from the sheet resistance and L/W, C from the tech file's area, fringe and sidewall values."""
    width, space = kit["width"], kit["space"]
    resistance = kit["sheet"] * length / width

    # Both long edges face a shield, so only the fringe that reaches the substrate inside
    # the gap counts. The two end edges see no neighbour.
    reach = FRINGE_SCALE * math.atan(FRINGE_MULT * kit["area"] * space)
    substrate = (kit["area"] * width * length
                 + kit["perimeter"] * 2 * length * reach
                 + kit["perimeter"] * 2 * width)
    shield = 2 * kit["sidewall"] * length / (space + kit["sidewall_offset"])
    return {"resistance": resistance, "substrate": substrate * 1e-18, "shield": shield * 1e-18}


def compare(extracted, hand, tolerances=TOLERANCES):
    """Ratio of each extracted figure to the hand figure. Fails when any is out of tolerance."""
    ratios = {}
    misses = []
    for name, tolerance in tolerances.items():
        if hand[name] <= 0:
            raise BenchError(f"hand figure {name} is not positive")
        ratios[name] = extracted[name] / hand[name]
        if abs(ratios[name] - 1) > tolerance:
            misses.append(f"{name} {extracted[name]:.4g} against {hand[name]:.4g} "
                          f"({100 * (ratios[name] - 1):+.1f}%, limit {100 * tolerance:g}%)")
    if misses:
        raise BenchError("extraction and hand calculation disagree: " + "; ".join(misses))
    return ratios


# MODEL

def model_text(name, figures, source, sections=SECTIONS):
    if sections < 1:
        raise BenchError("a model needs at least one section")
    resistance = figures["resistance"]
    capacitance = figures["shield"] + figures["substrate"]
    nodes = [SIGNAL] + [f"n{index}" for index in range(1, sections)] + [FAR_END]
    lines = [
        f"* {name}: shielded met3 segment, {sections}-section RC line",
        f"* Generated by benches/segment_model.py from the Magic extraction {source}. Do not edit.",
        f"* R = {resistance:.6g} ohm, C to shields = {figures['shield'] * 1e15:.6g} fF, "
        f"C to substrate = {figures['substrate'] * 1e15:.6g} fF, C total = {capacitance * 1e15:.6g} fF",
        "* Shields and substrate both tie to VGND.",
        f".subckt {name} {SIGNAL} {FAR_END} VGND",
    ]

    # Pi sections: half a section's capacitance at each end node
    for index in range(sections):
        lines.append(f"R{index + 1} {nodes[index]} {nodes[index + 1]} {resistance / sections:.9g}")
    for index, node in enumerate(nodes):
        share = 0.5 if index in (0, sections) else 1.0
        lines.append(f"C{index} {node} VGND {share * capacitance / sections:.9g}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def build(extraction, kit):
    extraction = Path(extraction)
    name = extraction.stem
    length = segment_length(name)
    figures = read_extraction(extraction)
    hand = hand_figures(length, kit)
    ratios = compare(figures, hand)
    output = extraction.with_suffix(".spice")
    output.write_text(model_text(name, figures, extraction.name))
    return name, figures, hand, ratios


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Distributed RC models of the shielded met3 segments.")
    parser.add_argument("extractions", nargs="+", help="Magic .ext files named segment_<length>um.ext")
    options = parser.parse_args(arguments)
    try:
        kit = read_kit(kit_root())
        for extraction in options.extractions:
            name, figures, hand, ratios = build(extraction, kit)
            print(f"{name}_resistance = {figures['resistance']:.6g}")
            print(f"{name}_shield_capacitance = {figures['shield']:.6g}")
            print(f"{name}_substrate_capacitance = {figures['substrate']:.6g}")
            print(f"{name}_total_capacitance = {figures['shield'] + figures['substrate']:.6g}")
            for key in TOLERANCES:
                print(f"{name}_{key}_hand = {hand[key]:.6g}")
                print(f"{name}_{key}_ratio = {ratios[key]:.5f}")
    except BenchError as error:
        print(f"segment_model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
