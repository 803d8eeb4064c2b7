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
MODEL_NAME = "nlowvt_model"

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

# The terminal S/D figure of CB2 at s = 0.6 is a difference of two charges of
# similar size, which magnifies the small mismatch between the AC capacitances
# and the transient charges, so the path-integral comparison is held to 5%.
PATH_AGREEMENT = 0.05
COX_RATIO = (0.7, 1.4)
EPSILON_OXIDE = 3.9 * 8.8541878128e-12


class BenchError(Exception):
    pass


def bias(case, vdd, boost):
    if case == "precharge":
        return vdd, 0.0
    if case == "cb1":
        return (1.0 + boost) * vdd, vdd
    if case == "cb2":
        return 0.0, -boost * vdd
    if case == "reference":
        return REFERENCE_GATE, 0.0
    raise BenchError(f"unknown bias case {case!r}")


def key(corner, vdd, case, boost):
    return f"{corner}/{vdd:g}/{case}/{'-' if boost is None else f'{boost:g}'}"


# DECK GEOMETRY

def read_geometry(text):
    geometry = {}
    for line in text.splitlines():
        match = re.match(r"\s*xcap_(l\w+)\s.*\bw=([\d.]+)\s+l=([\d.]+)", line, re.I)
        if match:
            geometry[match.group(1).lower()] = (float(match.group(2)), float(match.group(3)))
    if not geometry:
        raise BenchError("no xcap_l* capacitor with w= and l= found in the deck")
    lengths = [length for _, length in geometry.values()]
    if SIZING_LENGTH not in lengths:
        raise BenchError(f"the deck has no capacitor with l={SIZING_LENGTH:g}")
    return geometry


def read_oxide_thickness(text):
    values = set()
    for block in re.split(r"\n\.model\s+", text):
        if block.startswith(MODEL_NAME + "."):
            match = re.search(r"\btoxe\s*=\s*([0-9.eE+-]+)", block)
            if not match:
                raise BenchError(f"{block.split()[0]} carries no toxe")
            values.add(float(match.group(1)))
    if not values:
        raise BenchError(f"no {MODEL_NAME} entries in the model file")
    if len(values) > 1:
        raise BenchError(f"{MODEL_NAME} bins disagree on toxe: {sorted(values)}")
    return values.pop()


# SWEEP GENERATION

def small_signal_lines(tag, gate, plates, frequency, excitations, devices):
    lines = [f"alter vg dc = {gate:.6g}", f"alter vsd dc = {plates:.6g}"]
    for excitation in excitations:
        lines += [
            f"alter vg ac = {1 if excitation == 'gate' else 0}",
            f"alter vsd ac = {1 if excitation == 'sd' else 0}",
            f"ac lin 1 {frequency:g} {frequency:g}",
        ]
        for device in devices:
            values = []
            for terminal in ("sd", "b", "g"):
                name = f"c_{terminal}_{device}"
                lines.append(f"let {name} = imag(i(v{terminal}_{device}))/(2*pi*{frequency:g})")
                values.append(f"$&{name}")
            lines.append(f'echo "ROW {tag} {excitation} {frequency:g} {device} {" ".join(values)}"')
    return lines


def transient_lines(tag, start, end, edge, devices):
    stop = 3 * edge
    step = edge / 50
    lines = [
        f"alter @vg[pulse] = [ {start[0]:.6g} {end[0]:.6g} {edge:g} {edge:g} {edge:g} 1 4 ]",
        f"alter @vsd[pulse] = [ {start[1]:.6g} {end[1]:.6g} {edge:g} {edge:g} {edge:g} 1 4 ]",
        f"tran {step:g} {stop:g} 0 {step:g}",
    ]
    for device in devices:
        values = []
        for terminal in ("sd", "b", "g"):
            name = f"q_{terminal}_{device}"
            lines.append(f"meas tran {name} integ i(v{terminal}_{device}) from=0 to={stop:g}")
            values.append(f"$&{name}")
        lines.append(f'echo "ROW {tag} charge {edge:g} {device} {" ".join(values)}"')
    return lines


def sweep(corner, devices):
    lines = [".control", "set num_threads=1"]
    if corner == "tt":
        gate, plates = bias("reference", None, None)
        lines += small_signal_lines(f"small {key(corner, REFERENCE_GATE, 'reference', None)}",
                                    gate, plates, FREQUENCY, ("gate",), devices)
    for vdd in SUPPLIES:
        states = [("precharge", None)] + [(case, boost) for case in ("cb1", "cb2") for boost in BOOSTS]
        for case, boost in states:
            gate, plates = bias(case, vdd, boost)
            tag = f"small {key(corner, vdd, case, boost)}"
            lines += small_signal_lines(tag, gate, plates, FREQUENCY, ("gate", "sd"), devices)
            lines += small_signal_lines(tag, gate, plates, FREQUENCY / SLOWDOWN, ("gate",), devices)
        for case, boost in states[1:]:
            start = bias("precharge", vdd, None)
            end = bias(case, vdd, boost)
            name = key(corner, vdd, case, boost)
            for edge in (EDGE, EDGE * SLOWDOWN):
                lines += transient_lines(f"large {name}", start, end, edge, devices)
            for point in range(PATH_POINTS):
                fraction = point / (PATH_POINTS - 1)
                gate = start[0] + fraction * (end[0] - start[0])
                plates = start[1] + fraction * (end[1] - start[1])
                lines += small_signal_lines(f"path {name}#{point}", gate, plates, FREQUENCY,
                                            ("gate", "sd"), devices)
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
        if len(fields) != 9:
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
    if ("small", name, "sd", setting(frequency), device) in rows:
        result["channel_body"] = lookup(rows, "small", name, "sd", frequency, device)[1] * 1e15 / area
    return result


def large_signal(charges, start, end, area):
    plate_charge, body_charge, gate_charge = charges
    gate_swing = end[0] - start[0]
    across_swing = (end[0] - end[1]) - (start[0] - start[1])
    if gate_swing == 0 or across_swing == 0:
        raise BenchError("zero swing between the precharge and boosted states")
    return {
        "plate": plate_charge / across_swing * 1e15 / area,
        "body": body_charge / gate_swing * 1e15 / area,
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


def coupling(rows, name, device, case, charges, start, end, area):
    """Split the floating plate's charge into coupling from the driven plate and a part to body.

    CB1 floats on its gate (VBP) and CB2 on its S/D (VBN). The coupling is the
    transcapacitance from the driven plate averaged along the path, so the
    channel-to-body charge that the driven plate supplies is not counted as CB.
    """
    plate_charge, _, gate_charge = charges
    gate_step = end[0] - start[0]
    plate_step = end[1] - start[1]
    rates = []
    for point in range(PATH_POINTS):
        if case == "cb1":
            rates.append(lookup(rows, "path", f"{name}#{point}", "sd", FREQUENCY, device)[2])
        else:
            rates.append(lookup(rows, "path", f"{name}#{point}", "gate", FREQUENCY, device)[0])
    couple = trapezoid(rates)
    if case == "cb1":
        floating_charge, floating_step, driven_step = -gate_charge, gate_step, plate_step
    else:
        floating_charge, floating_step, driven_step = -plate_charge, plate_step, gate_step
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


def check_oxide(reference_density, cox_density, bounds=COX_RATIO):
    ratio = reference_density / cox_density
    if not bounds[0] <= ratio <= bounds[1]:
        return [f"strong-inversion plate density {reference_density:.3g} fF/um2 is {ratio:.2f} x Cox "
                f"({cox_density:.3g} fF/um2), outside {bounds[0]:g} to {bounds[1]:g}"]
    return []


def worst_case(records):
    if not records:
        raise BenchError("no large-signal results to choose a worst case from")
    return min(records, key=lambda record: record["couple"])


def analyse(rows, geometry, toxe):
    cox_density = EPSILON_OXIDE / toxe * 1e3
    failures = []
    small_table = []
    large_table = []

    for device, (width, length) in sorted(geometry.items(), key=lambda item: item[1][1]):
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
                small_table.append(dict(corner=corner, vdd=vdd, case=case, boost=boost,
                                        length=length, slow_plate=slow["plate"], **fast))
                if case == "precharge":
                    continue
                start = bias("precharge", vdd, None)
                end = bias(case, vdd, boost)
                fast = large_signal(lookup(rows, "large", name, "charge", EDGE, device), start, end, area)
                slow = large_signal(lookup(rows, "large", name, "charge", EDGE * SLOWDOWN, device),
                                    start, end, area)
                path = large_signal(path_charges(rows, name, device, start, end), start, end, area)
                for part in ("plate", "body"):
                    failures += check_agreement(f"large-signal {part} {name} {device} 10x slower",
                                                fast[part], slow[part])
                    failures += check_agreement(f"large-signal {part} {name} {device} path integral",
                                                fast[part], path[part], PATH_AGREEMENT)
                if fast["closure"] > AGREEMENT:
                    failures.append(f"terminal charges of {name} {device} do not sum to zero "
                                    f"({100 * fast['closure']:.1f}% of the gate charge)")
                charges = lookup(rows, "large", name, "charge", EDGE, device)
                split = coupling(rows, name, device, case, charges, start, end, area)
                large_table.append(dict(corner=corner, vdd=vdd, case=case, boost=boost, length=length,
                                        plate=fast["plate"], body=fast["body"], **split,
                                        slow_plate=slow["plate"], slow_body=slow["body"],
                                        path_plate=path["plate"], path_body=path["body"]))

    sizing = [record for record in large_table if record["length"] == SIZING_LENGTH]
    worst = worst_case(sizing)
    reference_device = next(device for device, (_, length) in geometry.items() if length == SIZING_LENGTH)
    width, length = geometry[reference_device]
    reference = small_signal(rows, key("tt", REFERENCE_GATE, "reference", None), reference_device,
                             width * length)
    failures += check_oxide(reference["plate"], cox_density)
    return {
        "toxe": toxe,
        "cox_density": cox_density,
        "reference_plate": reference["plate"],
        "reference_body": reference["body"],
        "small_signal": small_table,
        "large_signal": large_table,
        "worst": worst,
        "failures": failures,
    }


def format_tables(result):
    lines = [f"Cox from toxe {result['toxe'] * 1e9:.3f} nm: {result['cox_density']:.2f} fF/um2; "
             f"plate density at Vg = {REFERENCE_GATE:g} V, tt 25 C: {result['reference_plate']:.2f} fF/um2",
             "",
             "small-signal, fF/um2 (plate, body, channel-body, plate at f/10)"]
    for record in result["small_signal"]:
        boost = "-" if record["boost"] is None else f"{record['boost']:g}"
        lines.append(f"L={record['length']:g} {record['corner']} {record['vdd']:g} {record['case']:9s} "
                     f"s={boost:3s} {record['plate']:6.3f} {record['body']:6.3f} "
                     f"{record['channel_body']:6.3f} {record['slow_plate']:6.3f}")
    lines += ["", "large-signal, fF/um2 (coupling, floating plate to body; terminal plate, body; "
              "at 10x edge; from path integral)"]
    for record in result["large_signal"]:
        lines.append(f"L={record['length']:g} {record['corner']} {record['vdd']:g} {record['case']:9s} "
                     f"s={record['boost']:g} {record['couple']:6.3f} {record['floating_body']:6.3f}; "
                     f"{record['plate']:6.3f} {record['body']:6.3f}; "
                     f"{record['slow_plate']:6.3f} {record['slow_body']:6.3f}; "
                     f"{record['path_plate']:6.3f} {record['path_body']:6.3f}")
    worst = result["worst"]
    lines += ["", f"worst large-signal coupling at L={SIZING_LENGTH:g}: {worst['couple']:.3f} fF/um2 "
              f"({worst['corner']}, {worst['vdd']:g} V, {worst['case']}, s={worst['boost']:g}), "
              f"floating plate to body {worst['floating_body']:.3f} fF/um2, "
              f"terminal gate-to-body {worst['body']:.3f} fF/um2"]
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="gate-capacitor density of the bsrep bootstrap capacitors")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "cap_density")
    parser.add_argument("--jobs", type=int, default=2)
    options = parser.parse_args(arguments)

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    deck_text = DECK.read_text()
    geometry = read_geometry(deck_text)
    toxe = read_oxide_thickness((Path(pdk_root) / MODEL_FET).read_text())

    devices = sorted(geometry)
    with concurrent.futures.ThreadPoolExecutor(max_workers=min(options.jobs, 3)) as pool:
        outputs = pool.map(lambda corner: run_corner(corner, options.out / corner, deck_text, devices,
                                                     pdk_root), CORNERS)
        rows = {}
        for output in outputs:
            rows.update(parse_rows(output))

    result = analyse(rows, geometry, toxe)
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
