#!/usr/bin/env python3
import argparse
import concurrent.futures
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "cap_density.sp"
MODEL_LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"
MODEL_FET = "sky130A/libs.tech/combined/continuous/models_fet.spice"
MODEL_NAMES = {"nfet": "nlowvt_model", "pfet": "plowvt_model"}
MODEL_DIODE = "sky130A/libs.tech/combined/continuous/models_diodes.spice"
MODEL_GLOBAL = "sky130A/libs.tech/combined/continuous/models_global.spice"
MODEL_CORNER = "sky130A/libs.tech/combined/continuous/parameters_fet_{corner}.spice"
JUNCTION_NAME = "sky130_fd_pr__model__parasitic__diode_pd2nw"
MAGIC_TECH = "sky130A/libs.tech/magic/sky130A.tech"

# Gate and plate sources of each capacitor kind. The pfet plate source drives
# its source, drain and n-well together.
DRIVES = {"nfet": ("vg", "vsd"), "pfet": ("vgp", "vwp")}

CORNERS = {"tt": 25.0, "ss": -40.0}
SUPPLIES = (0.5, 0.35)
BOOSTS = (0.4, 0.6)
SIZING_LENGTH = 2.0
EDGE = 1e-6
FREQUENCY = 1e3
SLOWDOWN = 10
PATH_POINTS = 41
REFERENCE_GATE = 1.8
AGREEMENT = 0.03
JUNCTION_BIASES = tuple(round(0.1 * step, 1) for step in range(9))

# A pfet island is the 0.85 um finger plus the 0.18 um n-well enclosure of p+
# diffusion on both sides. The well allowance treats the island as a long band
# of this height, so its perimeter per area is 2/height.
ISLAND_HEIGHT = 1.21

# The terminal S/D figure of CB2 at s = 0.6 is a difference of two charges of
# similar size, which magnifies the small mismatch between the AC capacitances
# and the transient charges, so the path-integral comparison is held to 5%.
PATH_AGREEMENT = 0.05
COX_RATIO = (0.7, 1.4)
EPSILON_OXIDE = 3.9 * 8.8541878128e-12

# ngspice scales tlevc = 1 junction capacitance from 27 C and ignores the
# model's tref of 30 C. The hand calculation follows the simulator, which is
# 0.5% apart from the model's reference at -40 C.
NOMINAL_TEMPERATURE = 27.0


class BenchError(Exception):
    pass


def bias(kind, case, vdd, boost):
    """Gate and plate voltages of one capacitor kind in one state."""
    if kind == "nfet":
        states = {
            "precharge": lambda: (vdd, 0.0),
            "cb1": lambda: ((1.0 + boost) * vdd, vdd),
            "cb2": lambda: (0.0, -boost * vdd),
            "reference": lambda: (REFERENCE_GATE, 0.0),
        }
    elif kind == "pfet":
        states = {
            "precharge": lambda: (0.0, vdd),
            "cb1": lambda: (vdd, (1.0 + boost) * vdd),
            "cb2": lambda: (-boost * vdd, 0.0),
            "reference": lambda: (0.0, REFERENCE_GATE),
        }
    else:
        raise BenchError(f"unknown capacitor kind {kind!r}")
    if case not in states:
        raise BenchError(f"unknown bias case {case!r}")
    return states[case]()


def biases(case, vdd, boost):
    return {kind: bias(kind, case, vdd, boost) for kind in DRIVES}


def key(corner, vdd, case, boost):
    return f"{corner}/{vdd:g}/{case}/{'-' if boost is None else f'{boost:g}'}"


# DECK GEOMETRY

def read_geometry(text):
    geometry = {}
    for line in text.splitlines():
        match = re.match(r"\s*xcap_(\w+)\s.*\bsky130_fd_pr__([np]fet)_01v8_lvt\s+w=([\d.]+)\s+l=([\d.]+)",
                         line, re.I)
        if match:
            geometry[match.group(1).lower()] = (match.group(2).lower(), float(match.group(3)),
                                                float(match.group(4)))
    if not geometry:
        raise BenchError("no xcap_* nfet or pfet capacitor with w= and l= found in the deck")
    for kind in sorted({kind for kind, _, _ in geometry.values()}):
        lengths = [length for each, _, length in geometry.values() if each == kind]
        if SIZING_LENGTH not in lengths:
            raise BenchError(f"the deck has no {kind} capacitor with l={SIZING_LENGTH:g}")
    return geometry


def read_junction(text):
    diodes = {}
    for line in text.splitlines():
        match = re.match(r"\s*xnw_(area|edge)\s.*\barea=([\d.]+)\s+perim=([\d.]+)", line, re.I)
        if match:
            diodes[match.group(1).lower()] = (float(match.group(2)), float(match.group(3)))
    for part in ("area", "edge"):
        if part not in diodes:
            raise BenchError(f"no xnw_{part} junction diode with area= and perim= found in the deck")

    # The perimeter part is the difference of the two diodes, so their areas must match.
    area, stray_perimeter = diodes["area"]
    edge_area, perimeter = diodes["edge"]
    if area <= 0 or perimeter <= 0 or stray_perimeter != 0 or edge_area != area:
        raise BenchError("xnw_area needs area > 0 and perim=0, xnw_edge the same area and perim > 0")
    return {"area": area, "perimeter": perimeter}


def read_oxide_thickness(text, model_name=MODEL_NAMES["nfet"]):
    values = set()
    for block in re.split(r"\n\.model\s+", text):
        if block.startswith(model_name + "."):
            match = re.search(r"\btoxe\s*=\s*([0-9.eE+-]+)", block)
            if not match:
                raise BenchError(f"{block.split()[0]} carries no toxe")
            values.add(float(match.group(1)))
    if not values:
        raise BenchError(f"no {model_name} entries in the model file")
    if len(values) > 1:
        raise BenchError(f"{model_name} bins disagree on toxe: {sorted(values)}")
    return values.pop()


def read_junction_model(diode_text, global_text):
    """Junction parameters of the n-well to p-well diode, in SI units, without the corner value of cj."""
    match = re.search(rf"\.subckt\s+{JUNCTION_NAME}\s(.*?)\.ends", diode_text, re.S)
    if not match:
        raise BenchError(f"no {JUNCTION_NAME} subcircuit in the diode model file")
    block = match.group(1)
    if not re.search(r"\+\s*cj\s*=\s*\{sw_nw_pw_cj\*1e-12\}", block):
        raise BenchError(f"{JUNCTION_NAME} does not take cj from sw_nw_pw_cj")
    model = {}
    patterns = {
        "cjsw": r"\+\s*cjsw\s*=\s*\{([0-9.eE+-]+)\*1e-6\*sw_func_nw_pw_cj\}",
        "cta": r"\+\s*cta\s*=\s*([0-9.eE+-]+)",
        "ctp": r"\+\s*ctp\s*=\s*([0-9.eE+-]+)",
    }
    for name, pattern in patterns.items():
        found = re.search(pattern, block)
        if not found:
            raise BenchError(f"{JUNCTION_NAME} carries no {name} in the expected form")
        model[name] = float(found.group(1))
    found = re.search(r"sw_func_nw_pw_cj\s*=\s*\{sw_nw_pw_cj/([0-9.eE+-]+)\}", global_text)
    if not found:
        raise BenchError("the global model file does not define sw_func_nw_pw_cj as sw_nw_pw_cj over a norm")
    model["norm"] = float(found.group(1))
    return model


def read_corner_factor(library_text, corner):
    match = re.search(rf"^\.lib {corner}\s*$(.*?)^\.endl {corner}\s*$", library_text, re.S | re.M)
    if not match:
        raise BenchError(f"no .lib {corner} section in the model library")
    found = re.search(r"corner_factor\s*=\s*([0-9.eE+-]+)", match.group(1))
    if not found:
        raise BenchError(f"the .lib {corner} section sets no corner_factor")
    return float(found.group(1))


def read_well_cj(parameter_text, corner_factor):
    match = re.search(r"sw_nw_pw_cj\s*=\s*\{([0-9.eE+-]+)\+corner_factor\*([0-9.eE+-]+)\}", parameter_text)
    if not match:
        raise BenchError("the corner parameter file sets no sw_nw_pw_cj in the expected form")
    return float(match.group(1)) + corner_factor * float(match.group(2))


def hand_junction(model, cj, temperature):
    """Zero-bias area (fF/um2) and perimeter (fF/um) capacitance after the model's tlevc = 1 scaling."""
    return {
        "area": cj * (1.0 + model["cta"] * (temperature - NOMINAL_TEMPERATURE)) * 1e3,
        "perimeter": model["cjsw"] * cj / model["norm"]
        * (1.0 + model["ctp"] * (temperature - NOMINAL_TEMPERATURE)) * 1e9,
    }


def read_magic_well(text):
    """Area (aF/um2) and perimeter (aF/um) capacitance Magic's extraction gives nwell."""
    areas = set()
    perimeters = set()
    for line in text.splitlines():
        match = re.match(r"\s*(defaultareacap|defaultperimeter)\s+nwell\s.*?([\d.]+)\s*$", line)
        if match:
            (areas if match.group(1) == "defaultareacap" else perimeters).add(float(match.group(2)))
    if not areas:
        raise BenchError("the Magic tech file gives nwell no defaultareacap")
    if len(areas) > 1 or len(perimeters) > 1:
        raise BenchError(f"the Magic extract variants disagree on nwell: area {sorted(areas)}, "
                         f"perimeter {sorted(perimeters)}")
    return {"area": areas.pop(), "perimeter": perimeters.pop() if perimeters else 0.0}


# SWEEP GENERATION

def drive_lines(states):
    lines = []
    for kind, (gate, plates) in states.items():
        gate_source, plate_source = DRIVES[kind]
        lines += [f"alter {gate_source} dc = {gate:.6g}", f"alter {plate_source} dc = {plates:.6g}"]
    return lines


def excitation_lines(excitation):
    lines = []
    for gate_source, plate_source in DRIVES.values():
        lines += [f"alter {gate_source} ac = {1 if excitation == 'gate' else 0}",
                  f"alter {plate_source} ac = {1 if excitation == 'sd' else 0}"]
    return lines


def small_signal_lines(tag, states, frequency, excitations, devices):
    lines = drive_lines(states)
    for excitation in excitations:
        lines += excitation_lines(excitation)
        lines.append(f"ac lin 1 {frequency:g} {frequency:g}")
        for device in devices:
            values = []
            for terminal in ("sd", "b", "g"):
                name = f"c_{terminal}_{device}"
                lines.append(f"let {name} = imag(i(v{terminal}_{device}))/(2*pi*{frequency:g})")
                values.append(f"$&{name}")
            lines.append(f'echo "ROW {tag} {excitation} {frequency:g} {device} {" ".join(values)}"')
    return lines


def junction_lines(tag, well, frequency):
    lines = [f"alter {DRIVES['pfet'][1]} dc = {well:.6g}"] + excitation_lines("sd")
    lines.append(f"ac lin 1 {frequency:g} {frequency:g}")
    for part in ("area", "edge"):
        lines.append(f"let c_nw_{part} = imag(i(vnw_{part}))/(2*pi*{frequency:g})")
    lines.append(f'echo "ROW junction {tag} sd {frequency:g} nw $&c_nw_area $&c_nw_edge"')
    return lines


def transient_lines(tag, starts, ends, edge, devices):
    stop = 3 * edge
    step = edge / 50
    lines = []
    for kind, sources in DRIVES.items():
        for index, source in enumerate(sources):
            lines.append(f"alter @{source}[pulse] = [ {starts[kind][index]:.6g} {ends[kind][index]:.6g} "
                         f"{edge:g} {edge:g} {edge:g} 1 4 ]")
    lines.append(f"tran {step:g} {stop:g} 0 {step:g}")
    for device in devices:
        values = []
        for terminal in ("sd", "b", "g"):
            name = f"q_{terminal}_{device}"
            lines.append(f"meas tran {name} integ i(v{terminal}_{device}) from=0 to={stop:g}")
            values.append(f"$&{name}")
        lines.append(f'echo "ROW {tag} charge {edge:g} {device} {" ".join(values)}"')
    for part in ("area", "edge"):
        lines.append(f"meas tran q_nw_{part} integ i(vnw_{part}) from=0 to={stop:g}")
    lines.append(f'echo "ROW junction {tag.split()[-1]} charge {edge:g} nw $&q_nw_area $&q_nw_edge"')
    return lines


def interpolate(start, end, fraction):
    return {kind: tuple(first + fraction * (last - first) for first, last in zip(start[kind], end[kind]))
            for kind in start}


def sweep(corner, devices):
    lines = [".control", "set num_threads=1"]
    if corner == "tt":
        lines += small_signal_lines(f"small {key(corner, REFERENCE_GATE, 'reference', None)}",
                                    biases("reference", None, None), FREQUENCY, ("gate",), devices)
    for well in JUNCTION_BIASES:
        lines += junction_lines(f"{corner}/{well:g}", well, FREQUENCY)
    for vdd in SUPPLIES:
        states = [("precharge", None)] + [(case, boost) for case in ("cb1", "cb2") for boost in BOOSTS]
        for case, boost in states:
            tag = f"small {key(corner, vdd, case, boost)}"
            lines += small_signal_lines(tag, biases(case, vdd, boost), FREQUENCY, ("gate", "sd"), devices)
            lines += small_signal_lines(tag, biases(case, vdd, boost), FREQUENCY / SLOWDOWN, ("gate",),
                                        devices)
        for case, boost in states[1:]:
            start = biases("precharge", vdd, None)
            end = biases(case, vdd, boost)
            name = key(corner, vdd, case, boost)
            for edge in (EDGE, EDGE * SLOWDOWN):
                lines += transient_lines(f"large {name}", start, end, edge, devices)
            for point in range(PATH_POINTS):
                lines += small_signal_lines(f"path {name}#{point}",
                                            interpolate(start, end, point / (PATH_POINTS - 1)),
                                            FREQUENCY, ("gate", "sd"), devices)
    lines += ["quit", ".endc"]
    return "\n".join(lines) + "\n"


# RUN

def run_corner(corner, folder, deck_text, devices, pdk_root):
    folder.mkdir(parents=True, exist_ok=True)
    library = Path(pdk_root) / MODEL_LIBRARY
    (folder / "corner.spice").write_text(f".lib {library} {corner}\n.temp {CORNERS[corner]:g}\n")
    (folder / "sweep.spice").write_text(sweep(corner, devices))
    (folder / "cap_density.sp").write_text(deck_text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "cap_density.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    (folder / "ngspice.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"ngspice failed at corner {corner} (exit {result.returncode}), "
                         f"see {folder / 'ngspice.out'}")
    return result.stdout


# POST

def parse_rows(text):
    rows = {}
    for line in text.splitlines():
        if not line.startswith("ROW "):
            continue
        fields = line.split()
        count = 2 if len(fields) > 1 and fields[1] == "junction" else 3
        if len(fields) != 6 + count:
            raise BenchError(f"garbled result line: {line!r}")
        _, kind, name, mode, setting, device = fields[:6]
        try:
            values = tuple(float(field) for field in fields[6:])
        except ValueError:
            raise BenchError(f"garbled result line: {line!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"non-finite value in result line: {line!r}")
        rows[(kind, name, mode, float(setting), device)] = values
    return rows


def setting(value):
    return float(f"{value:g}")


def lookup(rows, kind, name, mode, value, device):
    index = (kind, name, mode, setting(value), device)
    if index not in rows:
        raise BenchError(f"missing result {' '.join(str(part) for part in index)}")
    return rows[index]


def small_signal(rows, name, device, area, frequency=FREQUENCY):
    plate, body, _ = lookup(rows, "small", name, "gate", frequency, device)
    result = {"plate": plate * 1e15 / area, "body": body * 1e15 / area}
    result["total"] = result["plate"] + result["body"]
    if ("small", name, "sd", setting(frequency), device) in rows:
        result["channel_body"] = lookup(rows, "small", name, "sd", frequency, device)[1] * 1e15 / area
    return result


def large_signal(charges, start, end, area, kind="nfet"):
    """Terminal charges per swing. The pfet body is on its plate, so both divide by the gate-to-plate swing."""
    plate_charge, body_charge, gate_charge = charges
    gate_swing = end[0] - start[0]
    across_swing = (end[0] - end[1]) - (start[0] - start[1])
    if gate_swing == 0 or across_swing == 0:
        raise BenchError("zero swing between the precharge and boosted states")
    body_swing = across_swing if kind == "pfet" else gate_swing
    return {
        "plate": plate_charge / across_swing * 1e15 / area,
        "body": body_charge / body_swing * 1e15 / area,
        "total": (plate_charge + body_charge) / across_swing * 1e15 / area,
        "closure": abs(plate_charge + body_charge + gate_charge) / max(abs(gate_charge), 1e-30),
    }


def trapezoid(values):
    return (sum(values) - 0.5 * (values[0] + values[-1])) / (len(values) - 1)


def path_charges(rows, name, device, start, end):
    gate_step = end[0] - start[0]
    plate_step = end[1] - start[1]
    plate_rate = []
    body_rate = []
    for point in range(PATH_POINTS):
        by_gate = lookup(rows, "path", f"{name}#{point}", "gate", FREQUENCY, device)
        by_plates = lookup(rows, "path", f"{name}#{point}", "sd", FREQUENCY, device)
        plate_rate.append(by_gate[0] * gate_step + by_plates[0] * plate_step)
        body_rate.append(by_gate[1] * gate_step + by_plates[1] * plate_step)
    plate_charge = trapezoid(plate_rate)
    body_charge = trapezoid(body_rate)
    return plate_charge, body_charge, -(plate_charge + body_charge)


def coupling(rows, name, device, case, charges, start, end, area, kind="nfet"):
    """Split the floating plate's charge into coupling from the driven plate and a part to body.

    The nfet CB1 and the pfet CB2 float on the gate, the nfet CB2 on its S/D and
    the pfet CB1 on its S/D and well. The coupling is the transcapacitance from
    the driven plate averaged along the path, so charge that the driven plate
    sends to the substrate is not counted as CB.
    """
    if case not in ("cb1", "cb2") or kind not in DRIVES:
        raise BenchError(f"no floating plate defined for {kind} {case}")
    plate_charge, body_charge, gate_charge = charges
    gate_step = end[0] - start[0]
    plate_step = end[1] - start[1]
    floating_gate = (kind, case) in (("nfet", "cb1"), ("pfet", "cb2"))
    rates = []
    for point in range(PATH_POINTS):
        if floating_gate:
            rates.append(lookup(rows, "path", f"{name}#{point}", "sd", FREQUENCY, device)[2])
        else:
            by_gate = lookup(rows, "path", f"{name}#{point}", "gate", FREQUENCY, device)
            rates.append(by_gate[0] + (by_gate[1] if kind == "pfet" else 0.0))
    couple = trapezoid(rates)
    if floating_gate:
        floating_charge, floating_step, driven_step = -gate_charge, gate_step, plate_step
    else:
        floating_charge = -plate_charge - (body_charge if kind == "pfet" else 0.0)
        floating_step, driven_step = plate_step, gate_step
    floating_body = (floating_charge - couple * (floating_step - driven_step)) / floating_step
    return {"couple": couple * 1e15 / area, "floating_body": floating_body * 1e15 / area}


def relative_difference(first, second):
    scale = max(abs(first), abs(second))
    if scale == 0:
        raise BenchError("both values are zero, so their agreement cannot be judged")
    return abs(first - second) / scale


def check_agreement(label, first, second, limit=AGREEMENT):
    difference = relative_difference(first, second)
    if difference > limit:
        return [f"{label}: {first:.4g} against {second:.4g} differ by {100 * difference:.1f}% "
                f"(limit {100 * limit:g}%)"]
    return []


def check_oxide(reference_density, cox_density, bounds=COX_RATIO, label="strong-inversion plate density"):
    ratio = reference_density / cox_density
    if not bounds[0] <= ratio <= bounds[1]:
        return [f"{label} {reference_density:.3g} fF/um2 is {ratio:.2f} x Cox "
                f"({cox_density:.3g} fF/um2), outside {bounds[0]:g} to {bounds[1]:g}"]
    return []


def worst_case(records):
    if not records:
        raise BenchError("no large-signal results to choose a worst case from")
    return min(records, key=lambda record: record["couple"])


def largest(records, field):
    if not records:
        raise BenchError(f"no results to choose the largest {field} from")
    return max(records, key=lambda record: record[field])


def sizing_device(geometry, kind):
    for device, (each, _, length) in sorted(geometry.items()):
        if each == kind and length == SIZING_LENGTH:
            return device
    raise BenchError(f"no {kind} capacitor with l={SIZING_LENGTH:g}")


def junction_split(values, junction):
    """Area (per um2) and perimeter (per um) parts from the area-only and the area-plus-edge diodes, in fF."""
    area_only, with_edge = values
    return {"area": area_only * 1e15 / junction["area"],
            "perimeter": (with_edge - area_only) * 1e15 / junction["perimeter"]}


def analyse_junction(rows, junction, model, well_cj):
    failures = []
    small_table = []
    large_table = []
    hand = {}
    for corner, temperature in CORNERS.items():
        for well in JUNCTION_BIASES:
            split = junction_split(lookup(rows, "junction", f"{corner}/{well:g}", "sd", FREQUENCY, "nw"), junction)
            small_table.append(dict(corner=corner, reverse=well, **split))
        zero = junction_split(lookup(rows, "junction", f"{corner}/0", "sd", FREQUENCY, "nw"), junction)
        hand[corner] = hand_junction(model, well_cj[corner], temperature)
        for part in ("area", "perimeter"):
            failures += check_agreement(f"n-well junction {part} at zero bias, {corner}, against cj/cjsw",
                                        zero[part], hand[corner][part])
        for vdd in SUPPLIES:
            for boost in BOOSTS:
                name = key(corner, vdd, "cb1", boost)
                swing = boost * vdd
                fast = junction_split(lookup(rows, "junction", name, "charge", EDGE, "nw"), junction)
                slow = junction_split(lookup(rows, "junction", name, "charge", EDGE * SLOWDOWN, "nw"), junction)
                record = dict(corner=corner, vdd=vdd, boost=boost, area=fast["area"] / swing,
                              perimeter=fast["perimeter"] / swing)
                record["island"] = record["area"] + 2.0 * record["perimeter"] / ISLAND_HEIGHT
                for part in ("area", "perimeter"):
                    failures += check_agreement(f"n-well junction {part} charge {name} 10x slower",
                                                fast[part], slow[part])
                large_table.append(record)
    return {"small_signal": small_table, "large_signal": large_table, "hand": hand,
            "allowance": largest(large_table, "island"), "failures": failures}


def analyse(rows, geometry, toxes, junction=None, junction_model=None, well_cj=None):
    cox = {kind: EPSILON_OXIDE / toxe * 1e3 for kind, toxe in toxes.items()}
    failures = []
    small_table = []
    large_table = []

    for device, (kind, width, length) in sorted(geometry.items(), key=lambda item: (item[1][0], item[1][2])):
        area = width * length
        for corner in CORNERS:
            names = [(key(corner, vdd, case, boost), vdd, case, boost)
                     for vdd in SUPPLIES
                     for case, boost in [("precharge", None)]
                     + [(case, boost) for case in ("cb1", "cb2") for boost in BOOSTS]]
            for name, vdd, case, boost in names:
                fast = small_signal(rows, name, device, area)
                slow = small_signal(rows, name, device, area, FREQUENCY / SLOWDOWN)
                failures += check_agreement(f"small-signal plate {name} {device} 10x slower",
                                            fast["plate"], slow["plate"])
                small_table.append(dict(kind=kind, corner=corner, vdd=vdd, case=case, boost=boost,
                                        length=length, slow_plate=slow["plate"], **fast))
                if case == "precharge":
                    continue
                start = bias(kind, "precharge", vdd, None)
                end = bias(kind, case, vdd, boost)
                charges = lookup(rows, "large", name, "charge", EDGE, device)
                fast = large_signal(charges, start, end, area, kind)
                slow = large_signal(lookup(rows, "large", name, "charge", EDGE * SLOWDOWN, device),
                                    start, end, area, kind)
                path = large_signal(path_charges(rows, name, device, start, end), start, end, area, kind)
                for part in ("plate", "body"):
                    failures += check_agreement(f"large-signal {part} {name} {device} 10x slower",
                                                fast[part], slow[part])
                    failures += check_agreement(f"large-signal {part} {name} {device} path integral",
                                                fast[part], path[part], PATH_AGREEMENT)
                if fast["closure"] > AGREEMENT:
                    failures.append(f"terminal charges of {name} {device} do not sum to zero "
                                    f"({100 * fast['closure']:.1f}% of the gate charge)")
                split = coupling(rows, name, device, case, charges, start, end, area, kind)
                large_table.append(dict(kind=kind, corner=corner, vdd=vdd, case=case, boost=boost,
                                        length=length, plate=fast["plate"], body=fast["body"],
                                        total=fast["total"], **split,
                                        slow_plate=slow["plate"], slow_body=slow["body"],
                                        path_plate=path["plate"], path_body=path["body"]))

    kinds = sorted({kind for kind, _, _ in geometry.values()})
    worst = {kind: worst_case([record for record in large_table
                               if record["kind"] == kind and record["length"] == SIZING_LENGTH])
             for kind in kinds}

    # Cox cross-checks
    # The pfet is checked at the same strong-inversion gate swing as the nfet.
    # Its precharge states are only 0.25 to 0.47 Cox and are kept for the table.
    references = {}
    for kind in kinds:
        device = sizing_device(geometry, kind)
        _, width, length = geometry[device]
        reference = small_signal(rows, key("tt", REFERENCE_GATE, "reference", None), device, width * length)
        density = reference["plate"] if kind == "nfet" else reference["total"]
        references[f"{kind} at {REFERENCE_GATE:g} V, tt 25 C"] = density
        failures += check_oxide(density, cox[kind], label=f"{kind} strong-inversion plate density")
        if kind == "pfet":
            for corner in CORNERS:
                for vdd in SUPPLIES:
                    name = key(corner, vdd, "precharge", None)
                    references[f"pfet {name}"] = small_signal(rows, name, device, width * length)["total"]

    result = {
        "toxe": toxes,
        "cox_density": cox,
        "references": references,
        "small_signal": small_table,
        "large_signal": large_table,
        "worst": worst,
        "failures": failures,
    }
    if junction is not None:
        well = analyse_junction(rows, junction, junction_model, well_cj)
        result["junction"] = well
        result["failures"] = failures + well["failures"]
    return result


def format_tables(result):
    lines = []
    for kind, toxe in result["toxe"].items():
        lines.append(f"{kind} Cox from toxe {toxe * 1e9:.3f} nm: {result['cox_density'][kind]:.2f} fF/um2")
    for label, value in result["references"].items():
        lines.append(f"plate density {label}: {value:.3f} fF/um2")
    lines += ["", "small-signal, fF/um2 (S/D, body, channel-body, S/D at f/10, S/D plus body)"]
    for record in result["small_signal"]:
        boost = "-" if record["boost"] is None else f"{record['boost']:g}"
        lines.append(f"{record['kind']} L={record['length']:g} {record['corner']} {record['vdd']:g} "
                     f"{record['case']:9s} s={boost:3s} {record['plate']:6.3f} {record['body']:6.3f} "
                     f"{record['channel_body']:6.3f} {record['slow_plate']:6.3f} {record['total']:6.3f}")
    lines += ["", "large-signal, fF/um2 (coupling, floating plate to body; terminal S/D, body, "
              "S/D plus body; at 10x edge; from path integral)"]
    for record in result["large_signal"]:
        lines.append(f"{record['kind']} L={record['length']:g} {record['corner']} {record['vdd']:g} "
                     f"{record['case']:9s} s={record['boost']:g} {record['couple']:6.3f} "
                     f"{record['floating_body']:6.3f}; {record['plate']:6.3f} {record['body']:6.3f} "
                     f"{record['total']:6.3f}; {record['slow_plate']:6.3f} {record['slow_body']:6.3f}; "
                     f"{record['path_plate']:6.3f} {record['path_body']:6.3f}")
    lines.append("")
    for kind, worst in result["worst"].items():
        lines.append(f"{kind} worst large-signal coupling at L={SIZING_LENGTH:g}: {worst['couple']:.3f} fF/um2 "
                     f"({worst['corner']}, {worst['vdd']:g} V, {worst['case']}, s={worst['boost']:g}), "
                     f"floating plate to body {worst['floating_body']:.3f} fF/um2, "
                     f"terminal body {worst['body']:.3f} fF/um2")
    if "junction" in result:
        well = result["junction"]
        magic = result.get("magic")
        lines += ["", "n-well junction small-signal (reverse bias V, area fF/um2, perimeter fF/um)"]
        for record in well["small_signal"]:
            lines.append(f"{record['corner']} {record['reverse']:.1f} {record['area']:.4f} {record['perimeter']:.4f}")
        for corner, hand in well["hand"].items():
            lines.append(f"{corner} zero-bias hand calculation from cj and cjsw: {hand['area']:.4f} fF/um2, "
                         f"{hand['perimeter']:.4f} fF/um")
        lines += ["", f"n-well junction large-signal over VBP = VDD to (1 + s) VDD (area fF/um2, "
                  f"perimeter fF/um, island {ISLAND_HEIGHT:g} um tall fF/um2)"]
        for record in well["large_signal"]:
            lines.append(f"{record['corner']} {record['vdd']:g} s={record['boost']:g} {record['area']:.4f} "
                         f"{record['perimeter']:.4f} {record['island']:.4f}")
        allowance = well["allowance"]
        lines.append(f"well allowance: {allowance['island']:.4f} fF per um2 of island ({allowance['corner']}, "
                     f"{allowance['vdd']:g} V, s={allowance['boost']:g}; area part {allowance['area']:.4f})")
        if magic:
            lines.append(f"Magic extraction of nwell: {magic['area']:g} aF/um2 area, "
                         f"{magic['perimeter']:g} aF/um perimeter")
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="gate-capacitor density of the bsrep bootstrap capacitors")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "cap_density")
    parser.add_argument("--jobs", type=int, default=2)
    options = parser.parse_args(arguments)

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    pdk = Path(pdk_root)
    deck_text = DECK.read_text()
    geometry = read_geometry(deck_text)
    junction = read_junction(deck_text)
    model_text = (pdk / MODEL_FET).read_text()
    toxes = {kind: read_oxide_thickness(model_text, MODEL_NAMES[kind])
             for kind in sorted({kind for kind, _, _ in geometry.values()})}
    junction_model = read_junction_model((pdk / MODEL_DIODE).read_text(), (pdk / MODEL_GLOBAL).read_text())
    library_text = (pdk / MODEL_LIBRARY).read_text()
    well_cj = {corner: read_well_cj((pdk / MODEL_CORNER.format(corner=corner)).read_text(),
                                    read_corner_factor(library_text, corner))
               for corner in CORNERS}
    magic = read_magic_well((pdk / MAGIC_TECH).read_text())

    devices = sorted(geometry)
    with concurrent.futures.ThreadPoolExecutor(max_workers=min(options.jobs, 3)) as pool:
        outputs = pool.map(lambda corner: run_corner(corner, options.out / corner, deck_text, devices,
                                                     pdk_root), CORNERS)
        rows = {}
        for output in outputs:
            rows.update(parse_rows(output))

    result = analyse(rows, geometry, toxes, junction, junction_model, well_cj)
    result["magic"] = magic
    (options.out / "results.json").write_text(json.dumps(result, indent=1))
    tables = format_tables(result)
    (options.out / "results.txt").write_text(tables + "\n")
    print(tables)
    for failure in result["failures"]:
        print(f"FAIL {failure}")
    print("CAP_DENSITY " + ("FAIL" if result["failures"] else "PASS"))
    return 1 if result["failures"] else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"cap_density: {error}", file=sys.stderr)
        sys.exit(2)
