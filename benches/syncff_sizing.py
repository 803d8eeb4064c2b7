#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from char import spice  # noqa: E402
from char.config import Corner  # noqa: E402
from spice_files import BenchError, crossings, read_paired_waves, subcircuit  # noqa: E402

CELL = "syncff_1"
SCHEMATIC = Path("cells/syncff_1/syncff_1.spice")
PORTS = ("CLK", "D", "VGND", "VPWR", "Q")
CONDITIONS = (Corner("ss_n40C_0v50", "ss", 0.5, -40), Corner("ss_n40C_0v35", "ss", 0.35, -40),
              Corner("tt_025C_0v50", "tt", 0.5, 25), Corner("tt_025C_0v35", "tt", 0.35, 25),
              Corner("ff_025C_0v50", "ff", 0.5, 25), Corner("ff_025C_0v35", "ff", 0.35, 25))
# The currents at the trip point fall to picoamperes at ss, -40 C, 0.35 V, and the start offset is
# a fraction of a millivolt, so abstol and chgtol sit far below both. A tighter reltol keeps the
# held state of a few cells at ss, -40 C, 0.35 V from converging at all.
OPTIONS = "gmin=1e-15 abstol=1e-17 chgtol=1e-20 vntol=1e-10 reltol=1e-4 method=gear itl1=500 itl2=200"
# At ff, 25 C, 0.5 V the first time step fails at a nearly floating node inside a held latch with
# abstol at 1e-17 A. The currents at ff are a thousand times those at ss, so its runs take 1e-16 A.
FAST_OPTIONS = OPTIONS.replace("abstol=1e-17", "abstol=1e-16")
PARALLEL = 2
CHUNK = 4                      # sizings a run

# LATCHES
# Each latch is its forward inverter and its clocked feedback inverter, and a sizing goes into both
LATCHES = {
    "slave": {"nodes": ("S1", "S2"), "clock": 0, "forward": ("XMPS1", "XMNS1"),
              "feedback": ("XMPS2", "XMNS2"), "clocks": ("XMPS3", "XMNS3")},
    "master": {"nodes": ("M1", "M2"), "clock": 1, "forward": ("XMPM1", "XMNM1"),
               "feedback": ("XMPM2", "XMNM2"), "clocks": ("XMPM3", "XMNM3")},
}

# Contacted diffusion strip beside a gate, as the kit's schematic symbols assume
STRIP_UM = 0.29

# REGENERATION
OFFSET = 2e-4                  # start offset of the differential from the trip point's, V
SPLIT_SPAN = 0.05              # differential forced across each latch, either way, V
SPLIT_STEP = 2e-4
FIT_LOW = 5 * OFFSET           # exponential region, |deviation| from here
FIT_HIGH = 0.01                # to here, V, below the weak-inversion pair's nonlinearity
FIT_POINTS = 12                # samples the region must hold at least
FIT_RESIDUAL = 0.02            # largest misfit of ln|deviation| over the region
MIRROR_AGREEMENT = 0.05        # tau of the two start directions, against their mean
START_AGREEMENT = 0.1          # first sample's deviation against the offset
SAMPLES = 4000                 # transient output points across the run
HOLD = 1e-3                    # conductance that holds each latch before the start, S
RELEASE = 1e-3                 # its ramp to zero, as a fraction of the run
# A first run lasts forty of the plan's probe tau at each condition and lengthens fourfold until
# every latch resolves
PROBE_TAU = {"ss_n40C_0v50": 1.6e-6, "ss_n40C_0v35": 25e-6, "tt_025C_0v50": 11e-9, "tt_025C_0v35": 80e-9,
             "ff_025C_0v50": 3e-9, "ff_025C_0v35": 20e-9}
FIRST_SPAN = 40
LENGTHEN = 4
TRIES = 4

# WHOLE FLOP
FLOP_BITS = (0, 1, 1, 0, 1, 0, 0, 1)
FLOP_HALF_PERIOD = {"tt": 250e-9, "ss": 5e-6, "ff": 10e-6}
FLOP_CONDITIONS = ("tt_025C_0v50", "ss_n40C_0v50", "ff_025C_0v35")

# SELECTION
# The least geometric mean tau at the slow conditions, among sizings whose slave trip point lies
# within a band around VDD/2 at both library corners. The lvt p device is 10 to 50 times stronger
# per um than the n device, so no sizing in the grid holds 0.2 VDD at tt, 25 C.
SELECT_CONDITIONS = ("ss_n40C_0v50", "ss_n40C_0v35")
TRIP_CONDITIONS = ("ss_n40C_0v50", "tt_025C_0v50")
TRIP_BAND = 0.25                # either side of VDD/2, as a fraction of VDD
# Least differential that a resolved latch holds at any condition, as a fraction of VDD. Narrow n
# devices against leaky lvt p devices hold a low level well above ground at tt, 25 C, 0.35 V.
SWING_LEAST = 0.8
# At ff, 25 C the lvt p devices at L 0.35 leak about as much as the n devices conduct, so these
# conditions judge a latch by its levels alone. A latch there must still split both ways and hold
# SWING_LEAST, but a tau that does not fit does not exclude it.
LEVEL_CONDITIONS = ("ff_025C_0v50", "ff_025C_0v35")


@dataclass(frozen=True)
class Sizing:
    n_width: float
    n_fingers: int
    p_width: float
    p_fingers: int
    n_length: float = 0.35
    p_length: float = 0.35
    feedback: str = "clocked"

    @property
    def label(self):
        text = f"n{self.n_fingers}x{self.n_width:g}_p{self.p_fingers}x{self.p_width:g}"
        if self.n_length != 0.35:
            text += f"_nl{self.n_length:g}"
        if self.p_length != 0.35:
            text += f"_pl{self.p_length:g}"
        if self.feedback != "clocked":
            text += "_gate"
        return text.replace(".", "p")


# NETLIST

def parse_device(line):
    words = line.split()
    if len(words) < 6 or not words[0].upper().startswith("X"):
        raise BenchError(f"not a device line: {line!r}")
    parameters = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if not equals:
            raise BenchError(f"not a parameter: {word!r} in {line!r}")
        parameters[key.lower()] = value
    return words[0], words[1:5], words[5], parameters


def device_line(name, nodes, model, parameters):
    return " ".join([name, *nodes, model] + [f"{key}={value}" for key, value in parameters.items()])


def junctions(width, fingers):
    """Per-finger drain and source area and perimeter of a device of several fingers with shared
    strips, the drain taking the inner strips, for instances that ngspice multiplies by m."""
    drain_strips = (fingers + 1) // 2
    source_strips = (fingers + 2) // 2
    return {"ad": f"{drain_strips * width * STRIP_UM / fingers:.5g}",
            "as": f"{source_strips * width * STRIP_UM / fingers:.5g}",
            "pd": f"{2 * drain_strips * (width + STRIP_UM) / fingers:.5g}",
            "ps": f"{2 * source_strips * (width + STRIP_UM) / fingers:.5g}"}


def sized(parameters, kind, sizing):
    width, fingers, length = ((sizing.n_width, sizing.n_fingers, sizing.n_length) if kind == "n"
                              else (sizing.p_width, sizing.p_fingers, sizing.p_length))
    return {**parameters, "w": f"{width:g}", "l": f"{length:g}", "m": str(fingers)}


def bare(devices):
    """The devices with no junctions, as the schematic simulates."""
    return [(name, nodes, model, {**parameters, "ad": "0", "as": "0", "pd": "0", "ps": "0"})
            for name, nodes, model, parameters in devices]


def cell_devices(text):
    body = subcircuit(text, CELL)
    devices = [parse_device(line) for line in body]
    names = {name.upper() for name, _, _, _ in devices}
    for latch in LATCHES.values():
        for name in latch["forward"] + latch["feedback"] + latch["clocks"]:
            if name not in names:
                raise BenchError(f"{CELL} has no device {name}")
    return devices


def variant(devices, sizing, name, split=None):
    """The cell with the pair sizing in both latches, or as drawn for no sizing, as subcircuit name.
    Devices without junctions get those of their fingers. The two nodes of a split latch become
    ports."""
    sized_names = {}
    feedback = sizing.feedback if sizing else "clocked"
    for latch in LATCHES.values():
        for device in latch["forward"] + latch["feedback"] + latch["clocks"]:
            sized_names[device] = "p" if device.startswith("XMP") else "n"
    lines = []
    for device, nodes, model, parameters in devices:
        nodes = list(nodes)
        if device in sized_names and sizing:
            parameters = sized(parameters, sized_names[device], sizing)
        for latch_name, latch in LATCHES.items():
            if feedback == "gate" and device in latch["clocks"]:
                # Transmission gate form: the feedback inverter drives a new node F, which a gate
                # of the same devices joins to the latch node while the latch holds
                nodes = [nodes[0], nodes[1], f"F{latch_name}", nodes[3]]
            if feedback == "gate" and device in latch["feedback"]:
                nodes = [f"F{latch_name}", nodes[1], nodes[2], nodes[3]]
        if "ad" not in parameters:
            parameters = {**parameters, **junctions(float(parameters["w"]), int(parameters.get("m", "1")))}
        lines.append(device_line(device, nodes, model, parameters))
    ports = list(PORTS) + (list(LATCHES[split]["nodes"]) if split else [])
    return "\n".join([f".subckt {name} {' '.join(ports)}", *lines, ".ends"])


# RUNS

def run_deck(text, folder, what):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                              env={**os.environ, "OMP_NUM_THREADS": "1"})
    except FileNotFoundError:
        raise BenchError("ngspice is not on the path") from None
    log = done.stdout + done.stderr
    (folder / "deck.log").write_text(log)
    errors = [line for line in log.splitlines()
              if re.search(r"\berror\b|singular|timestep too small", line, re.IGNORECASE)]
    if done.returncode != 0 or errors:
        raise BenchError(f"ngspice failed on {what}: {errors[0] if errors else done.returncode}")
    return log


def header(condition, title):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set")
    return spice.header(title, condition, FAST_OPTIONS if condition.process == "ff" else OPTIONS, root)


def instances(sizings):
    return [(index, sizing, latch) for index, sizing in enumerate(sizings) for latch in LATCHES]


def supplies(condition):
    return ["vvgnd vgnd 0 0", f"vvpwr vpwr 0 {condition.vdd:g}", "vclk0 clk0 0 0",
            f"vclk1 clk1 0 {condition.vdd:g}", "vd d 0 0"]


def split_lines(devices, sizings):
    """Every sizing's cell twice, each with the nodes of one latch as ports."""
    return [variant(devices, sizing, f"sz{index}_{latch}", split=latch) for index, sizing, latch in instances(sizings)]


def split_deck(condition, devices, sizings):
    """DC sweep of the voltage forced between the two nodes of every latch, with the current it
    takes. The trip point is where that current is zero. Forcing the difference leaves the loop
    well conditioned, where a DC solution of the closed loop at its unstable point, through a loop
    gain of thousands, keeps failing to converge."""
    lines = header(condition, "syncff_sizing split latches") + supplies(condition) + ["vsplit split 0 0"]
    lines += split_lines(devices, sizings)
    vectors = []
    for index, sizing, latch in instances(sizings):
        key = f"{index}{latch}"
        lines += [f"x{key} clk{LATCHES[latch]['clock']} d vgnd vpwr q{key} a{key} b{key} sz{index}_{latch}",
                  f"e{key} a{key} m{key} split 0 1", f"vm{key} m{key} b{key} 0"]
        vectors += [f"v(a{key})", f"v(b{key})", f"i(vm{key})"]
    lines += [".control", "set num_threads=1", f"dc vsplit {-SPLIT_SPAN:g} {SPLIT_SPAN:g} {SPLIT_STEP:g}",
              f"wrdata split.txt {' '.join(vectors)}", "quit", ".endc", ".end", ""]
    return "\n".join(lines), vectors


def trip_point(first, second, current, neighbours=3):
    """Both nodes where the current that holds them apart crosses zero. The current must rise
    through a few points either side, which passes over a lone DC point that failed to converge
    elsewhere in the sweep, and exactly one such crossing must remain."""
    found = []
    for index in range(1, len(current)):
        before, after = current[index - 1], current[index]
        if (before < 0) == (after < 0):
            continue
        around = current[max(index - 1 - neighbours, 0):index + 1 + neighbours]
        if len(around) < 2 * neighbours + 2 or any(b <= a for a, b in zip(around, around[1:])):
            continue
        fraction = -before / (after - before)
        found.append(tuple(values[index - 1] + fraction * (values[index] - values[index - 1])
                           for values in (first, second)))
    if len(found) != 1:
        raise BenchError(f"the current that splits the latch rises through zero {len(found)} times, expected once")
    return found[0]


def regeneration_deck(condition, devices, sizings, trips, stop):
    """Every latch held the offset either side of its trip point's differential and let go at the
    start. The held state is a DC solution of the whole cell, which an .ic on the closed latch
    cannot give: its operating point fails to converge and ngspice then drops the .ic. A
    conductance far above the pair's holds the difference and is ramped to exactly zero, because
    a switch that opens stops the first time step."""
    lines = header(condition, "syncff_sizing regeneration") + supplies(condition)
    lines += split_lines(devices, sizings)
    lines.append(f"vhold hold 0 pwl(0 1 {stop * RELEASE:g} 0)")
    names, vectors = [], []
    for index, sizing, latch in instances(sizings):
        if (index, latch) not in trips:
            continue
        one, two = trips[(index, latch)]
        for suffix, sign in (("", 1), ("m", -1)):
            key = f"{index}{latch}{suffix}"
            target = one - two + sign * OFFSET
            lines += [f"x{key} clk{LATCHES[latch]['clock']} d vgnd vpwr q{key} a{key} b{key} sz{index}_{latch}",
                      f"b{key} a{key} b{key} i={HOLD:g}*v(hold)*(v(a{key})-v(b{key})-({target:.9g}))"]
            names.append((index, latch, f"x{key}"))
            vectors += [f"v(a{key})", f"v(b{key})"]
    lines += [".control", "set num_threads=1", f"tran {stop / SAMPLES:g} {stop:g} 0 {stop / SAMPLES:g}",
              f"wrdata regen.txt {' '.join(vectors)}", "quit", ".endc", ".end", ""]
    return "\n".join(lines), names, vectors


# FIT

def fit_tau(time, deviation, low=FIT_LOW, high=FIT_HIGH, least_points=FIT_POINTS, residual=FIT_RESIDUAL):
    """tau of the growth of |deviation| between low and high, by least squares on its logarithm.
    Returns tau and the first and last time fitted."""
    if len(time) != len(deviation) or len(time) < 2:
        raise BenchError("the waveform holds fewer than two points")
    start = next((index for index, value in enumerate(deviation) if abs(value) >= low), None)
    if start is None:
        raise BenchError(f"the deviation never grows to {1e3 * low:g} mV")
    end = next((index for index in range(start, len(deviation)) if abs(deviation[index]) > high), None)
    if end is None:
        raise BenchError(f"the deviation grows to {1e3 * max(abs(value) for value in deviation):.3g} mV, "
                         f"short of {1e3 * high:g} mV, within the run")
    points = list(range(start, end))
    if len(points) < least_points:
        raise BenchError(f"{len(points)} samples between {1e3 * low:g} and {1e3 * high:g} mV, "
                         f"at least {least_points} are needed")
    sign = math.copysign(1, deviation[start])
    if any(deviation[index] * sign <= 0 for index in points):
        raise BenchError("the deviation changes sign inside the exponential region")
    xs = [time[index] for index in points]
    ys = [math.log(abs(deviation[index])) for index in points]
    mean_x, mean_y = sum(xs) / len(xs), sum(ys) / len(ys)
    spread = sum((x - mean_x) ** 2 for x in xs)
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    if slope <= 0:
        raise BenchError("the deviation does not grow")
    misfit = max(abs(y - mean_y - slope * (x - mean_x)) for x, y in zip(xs, ys))
    if misfit > residual:
        raise BenchError(f"ln|deviation| departs {misfit:.4f} from a straight line, "
                         f"more than {residual:g}: the growth is not exponential")
    return 1 / slope, xs[0], xs[-1]


def resolved(deviation, vdd):
    """Past the exponential region with margin and settled over the last tenth of the run."""
    return abs(deviation[-1]) >= 3 * FIT_HIGH and abs(deviation[-1] - deviation[len(deviation) * 9 // 10]) < 0.01 * vdd


# STUDY

def mirrored_tau(time, plus, minus, agreement=MIRROR_AGREEMENT):
    """tau from the starts either side of the trip point, which must resolve to opposite sides and
    agree."""
    for values, sign in ((plus, 1), (minus, -1)):
        if abs(values[0] - sign * OFFSET) > START_AGREEMENT * OFFSET:
            raise BenchError(f"the run starts {1e3 * values[0]:.4g} mV from the trip point, "
                             f"not {1e3 * sign * OFFSET:g} mV")
    first = fit_tau(time, plus)[0]
    second = fit_tau(time, minus)[0]
    if plus[-1] * minus[-1] >= 0:
        raise BenchError("both starts resolve to the same side, so the start is not at the trip point")
    mean = (first + second) / 2
    if abs(first - second) / 2 > agreement * mean:
        raise BenchError(f"tau is {first:.4g} s from one side and {second:.4g} s from the other")
    return mean


def read_deviations(path, names, vectors, trips):
    """Time and, for every instance, its differential voltage less the trip point's."""
    time, columns = read_paired_waves(path, vectors)
    deviations = {}
    for position, (index, latch, instance) in enumerate(names):
        one, two = trips[(index, latch)]
        first, second = vectors[2 * position:2 * position + 2]
        deviations[instance] = [a - b - (one - two) for a, b in zip(columns[first], columns[second])]
    return time, deviations


def latch_taus(time, deviations, keys):
    """tau of every latch from its two mirrored instances x{index}{latch} and x{index}{latch}m, or
    the reason it has none."""
    found = {}
    for index, latch in keys:
        instance = f"x{index}{latch}"
        try:
            found[(index, latch)] = mirrored_tau(time, deviations[instance], deviations[instance + "m"])
        except BenchError as error:
            found[(index, latch)] = str(error)
    return found


def study(condition, devices, sizings, work):
    """tau and trip point of both latches of every sizing, a few sizings a run, because ngspice
    slows far more than in proportion as one deck grows."""
    found = {}
    for start in range(0, len(sizings), CHUNK):
        chunk = sizings[start:start + CHUNK]
        folder = work / condition.name / f"part{start // CHUNK}"
        try:
            part = study_part(condition, devices, chunk, folder)
        except BenchError as error:
            # A held state that does not converge fails the whole run, so each of its sizings runs
            # again alone; one that fails then loses its own latches only
            part = {(index, latch): str(error) for index, _, latch in instances(chunk)}
            if len(chunk) > 1:
                for index, sizing in enumerate(chunk):
                    try:
                        alone = study_part(condition, devices, [sizing], folder / f"alone{index}")
                    except BenchError as single:
                        alone = {(0, latch): str(single) for latch in LATCHES}
                    part.update({(index, latch): value for (_, latch), value in alone.items()})
        found.update({(start + index, latch): value for (index, latch), value in part.items()})
    return found


def study_part(condition, devices, sizings, folder):
    text, vectors = split_deck(condition, devices, sizings)
    run_deck(text, folder / "split", f"split latches at {condition.name}")
    _, columns = read_paired_waves(folder / "split" / "split.txt", vectors)
    trips, found = {}, {}
    for position, (index, sizing, latch) in enumerate(instances(sizings)):
        first, second, current = (columns[vector] for vector in vectors[3 * position:3 * position + 3])
        try:
            trips[(index, latch)] = trip_point(first, second, current)
        except BenchError as error:
            # A latch without a trip point does not split, and it alone goes without a result
            found[(index, latch)] = f"no trip point: {error}"
    if not trips:
        return found

    # Each latch is measured in the first run it resolves in, and only the others run again longer
    pending = dict(trips)
    stop = FIRST_SPAN * PROBE_TAU[condition.name]
    for _ in range(TRIES):
        text, names, vectors = regeneration_deck(condition, devices, sizings, pending, stop)
        log = run_deck(text, folder / "regen", f"regeneration at {condition.name}")
        if "Transient op started" in log:
            # ngspice falls back to a pseudo-transient whose end is not the held state
            raise BenchError(f"the held state at {condition.name} does not converge")
        time, deviations = read_deviations(folder / "regen" / "regen.txt", names, vectors, pending)
        settled = [key for key in pending if all(resolved(deviations[f"x{key[0]}{key[1]}{suffix}"], condition.vdd)
                                                 for suffix in ("", "m"))]
        for key, tau in latch_taus(time, deviations, settled).items():
            instance = f"x{key[0]}{key[1]}"
            found[key] = latch_result(condition, tau, deviations[instance], deviations[instance + "m"], trips[key])
            del pending[key]
        if not pending:
            break
        stop *= LENGTHEN
    found.update({key: f"does not resolve within {stop / LENGTHEN:g} s" for key in pending})
    return found


def latch_result(condition, tau, plus, minus, trip):
    """tau, both trip point nodes and the least swing of one latch, or the reason it has none. At a
    level condition a latch that splits is measured even where its tau does not fit, and the fit's
    failure then stands in place of tau."""
    if isinstance(tau, str):
        if condition.name not in LEVEL_CONDITIONS:
            return tau
        if plus[-1] * minus[-1] >= 0:
            return "both starts resolve to the same side, so the latch does not split"
    one, two = trip
    swing = min(abs(values[-1] + one - two) for values in (plus, minus)) / condition.vdd
    return (tau, one, two, swing)


def choose(rows):
    """Name of the least geometric mean tau over the selection conditions among the sizings whose
    slave trip point stays within the band at the trip conditions and whose latches hold their
    levels everywhere. rows maps a sizing's name to {condition: (tau, trip, vdd, swing)}."""
    fitting = {}
    for name, conditions in rows.items():
        missing = [condition for condition in SELECT_CONDITIONS + TRIP_CONDITIONS + LEVEL_CONDITIONS
                   if condition not in conditions]
        if missing:
            raise BenchError(f"{name} has no figure at {', '.join(missing)}")
        if all(abs(conditions[condition][1] / conditions[condition][2] - 0.5) <= TRIP_BAND
               for condition in TRIP_CONDITIONS) and all(swing >= SWING_LEAST for *_, swing in conditions.values()):
            fitting[name] = math.exp(sum(math.log(conditions[condition][0]) for condition in SELECT_CONDITIONS)
                                     / len(SELECT_CONDITIONS))
    if not fitting:
        raise BenchError(f"no sizing keeps its trip point within {TRIP_BAND:g} VDD of VDD/2 "
                         f"and a swing of {SWING_LEAST:g} VDD")
    return min(fitting, key=fitting.get)


# SWEEP

def grid():
    # Finger widths stop at 1.3 um for n and 0.64 um for p, the tallest that fit their halves of the
    # 3.33 um row
    sizings = []
    for p_fingers, p_width in ((1, 0.42), (1, 0.64), (2, 0.42), (3, 0.42), (4, 0.42)):
        for n_fingers, n_width in ((1, 0.42), (1, 0.65), (1, 1.3), (2, 0.65), (2, 1.3), (3, 1.3), (4, 1.3), (6, 1.3)):
            sizings.append(Sizing(n_width, n_fingers, p_width, p_fingers))
    for length in (0.15, 0.25, 0.5):
        sizings.append(Sizing(1.3, 2, 0.42, 1, n_length=length))
        sizings.append(Sizing(1.3, 1, 0.42, 2, n_length=length))
    sizings.append(Sizing(1.3, 2, 0.42, 1, feedback="gate"))
    sizings.append(Sizing(1.3, 1, 0.42, 2, feedback="gate"))
    return sizings


def length_grid():
    # The lvt n device gains threshold as its channel shortens, so longer channels are tried where
    # the first grid found the least tau
    sizings = []
    for n_length in (0.5, 0.75, 1.0):
        for p_fingers in (2, 3, 4):
            for n_fingers, n_width in ((1, 1.3), (2, 0.65), (2, 1.3)):
                sizings.append(Sizing(n_width, n_fingers, 0.42, p_fingers, n_length=n_length))
    sizings.append(Sizing(1.3, 1, 0.42, 2, n_length=0.5, p_length=0.5))
    sizings.append(Sizing(1.3, 1, 0.42, 3, n_length=0.75, p_length=0.5))

    # The drawn pair and its neighbours, whose lvt p devices leak less at ff
    for p_length in (0.35, 0.4):
        for n_width in (1.0, 1.3):
            sizings.append(Sizing(n_width, 2, 0.42, 1, n_length=0.55, p_length=p_length))
    sizings.append(Sizing(1.3, 2, 0.42, 4, n_length=0.5, p_length=0.4))
    return sizings


def table(names, results):
    heads = [f"{latch} tau {condition.name}" for latch in ("slave", "master") for condition in CONDITIONS]
    heads += [f"slave trip {condition.name}" for condition in CONDITIONS]
    heads += [f"least swing {condition.name}" for condition in CONDITIONS]
    lines = ["| sizing | " + " | ".join(heads) + " |", "|---" * (1 + len(heads)) + "|"]
    for index, name in enumerate(names):
        cells = [name]
        for latch in ("slave", "master"):
            for condition in CONDITIONS:
                value = results[condition.name][(index, latch)]
                cells.append("fails" if isinstance(value, str) else
                             "no fit" if isinstance(value[0], str) else f"{1e9 * value[0]:.4g} ns")
        for condition in CONDITIONS:
            value = results[condition.name][(index, "slave")]
            cells.append("fails" if isinstance(value, str) else
                         f"{value[1] / condition.vdd:.3f}/{value[2] / condition.vdd:.3f} VDD")
        for condition in CONDITIONS:
            values = [results[condition.name][(index, latch)] for latch in ("slave", "master")]
            cells.append("fails" if any(isinstance(value, str) for value in values) else
                         f"{min(value[3] for value in values):.3f} VDD")
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def failures(names, results):
    found = []
    for condition in CONDITIONS:
        for (index, latch), value in sorted(results[condition.name].items()):
            if isinstance(value, str):
                found.append(f"{names[index]} {latch} at {condition.name}: {value}")
    return found


def unfitted(names, results):
    """Latches that split and were measured at a level condition but whose tau did not fit."""
    found = []
    for condition in CONDITIONS:
        for (index, latch), value in sorted(results[condition.name].items()):
            if not isinstance(value, str) and isinstance(value[0], str):
                found.append(f"{names[index]} {latch} at {condition.name}, levels only: {value[0]}")
    return found


# WHOLE FLOP

def flop_deck(condition, schematic, half_period):
    period = 2 * half_period
    edge = period / 100
    level = FLOP_BITS[0]
    points = [f"0 {level * condition.vdd:g}"]
    for position, bit in enumerate(FLOP_BITS[1:], 1):
        start = position * period
        points += [f"{start:.6g} {level * condition.vdd:g}", f"{start + edge:.6g} {bit * condition.vdd:g}"]
        level = bit
    stop = (len(FLOP_BITS) + 1) * period
    lines = header(condition, "syncff_sizing whole flop")
    lines += [f".include {schematic}", "vvgnd vgnd 0 0", f"vvpwr vpwr 0 {condition.vdd:g}",
              f"vclk clk 0 pulse(0 {condition.vdd:g} {half_period:g} {edge:g} {edge:g} {half_period - edge:g} {period:g})",
              f"vd d 0 pwl({' '.join(points)})", "xdut clk d vgnd vpwr q syncff_1", "cq q 0 2f",
              ".control", "set num_threads=1", f"tran {edge / 10:g} {stop:g} 0 {edge / 10:g}",
              "wrdata flop.txt v(clk) v(d) v(q)", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def flop_check(time, clock, data, output, vdd):
    """Q must take D's value at every rising clock edge and change only in the half period after
    one. Returns the number of edges and the longest clock-to-Q delay."""
    rising = [moment for moment, direction in crossings(time, clock, vdd / 2) if direction > 0]
    if len(rising) < 2:
        raise BenchError(f"{len(rising)} rising clock edges in the run")
    half = (rising[1] - rising[0]) / 2
    changes = crossings(time, output, vdd / 2)
    longest = 0.0
    for number, edge in enumerate(rising):
        wanted = value_at(time, data, edge) > vdd / 2
        settle = value_at(time, output, edge + 0.95 * half)
        if (settle > vdd / 2) != wanted or min(settle, vdd - settle) > 0.1 * vdd:
            raise BenchError(f"Q is {settle:.3f} V half a period after rising edge {number + 1}, "
                             f"D was {int(wanted)}")
        moved = [moment for moment, _ in changes if edge < moment < edge + half]
        if moved:
            longest = max(longest, moved[0] - edge)
    stray = [moment for moment, _ in changes
             if not any(edge < moment < edge + half for edge in rising) and moment > rising[0]]
    if stray:
        raise BenchError(f"Q changes at {stray[0]:.4g} s, away from a rising clock edge")
    return len(rising), longest


def value_at(time, values, moment):
    for index in range(1, len(time)):
        if time[index] >= moment:
            fraction = (moment - time[index - 1]) / (time[index] - time[index - 1])
            return values[index - 1] + fraction * (values[index] - values[index - 1])
    raise BenchError(f"the run ends before {moment:.4g} s")


def flop_run(condition, schematic, work):
    half_period = FLOP_HALF_PERIOD[condition.process]
    folder = work / condition.name
    run_deck(flop_deck(condition, schematic, half_period), folder, f"whole flop at {condition.name}")
    time, columns = read_paired_waves(folder / "flop.txt", ["clk", "d", "q"])
    try:
        return flop_check(time, columns["clk"], columns["d"], columns["q"], condition.vdd)
    except BenchError as error:
        raise BenchError(f"whole flop at {condition.name}: {error}") from None


def main(arguments=None):
    parser = argparse.ArgumentParser(description="regeneration tau of the syncff_1 latch pair")
    parser.add_argument("mode", choices=("sweep", "cell", "flop"),
                        help="the sizing grid, the schematic as drawn, or a clocked run of the whole flop")
    parser.add_argument("--grid", choices=("widths", "lengths"), default="widths",
                        help="sizings of the sweep: widths and fingers with a few n lengths and the gate "
                             "feedback form, or longer n channels")
    parser.add_argument("--work", default=str(ROOT / "build" / "syncff_sizing"))
    parser.add_argument("--schematic", default=str(ROOT / SCHEMATIC))
    options = parser.parse_args(arguments)
    schematic = Path(options.schematic)
    if not schematic.is_file():
        raise BenchError(f"{schematic} is missing")
    devices = cell_devices(schematic.read_text())
    work = Path(options.work) / (f"{options.mode}_{options.grid}" if options.mode == "sweep" else options.mode)

    if options.mode == "flop":
        conditions = [condition for condition in CONDITIONS if condition.name in FLOP_CONDITIONS]
        with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
            delays = list(pool.map(lambda condition: flop_run(condition, schematic.resolve(), work), conditions))
        for condition, (edges, delay) in zip(conditions, delays):
            print(f"{condition.name}: Q follows D at {edges} rising edges, clock to Q up to {1e9 * delay:.4g} ns")
        return 0

    if options.mode == "cell":
        # The cell as drawn, with the junctions of its fingers and bare as the schematic simulates
        variants = {"as drawn, with junctions": devices, "as drawn, bare": bare(devices)}
        names = list(variants)

        def one(condition):
            found = {}
            for position, variant_devices in enumerate(variants.values()):
                result = study(condition, variant_devices, [None], work / f"variant{position}")
                found.update({(position, latch): value for (_, latch), value in result.items()})
            return found
    else:
        sizings = grid() if options.grid == "widths" else length_grid()
        names = [sizing.label for sizing in sizings]

        def one(condition):
            return study(condition, devices, sizings, work)

    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        found = list(pool.map(one, CONDITIONS))
    results = {condition.name: result for condition, result in zip(CONDITIONS, found)}
    print(table(names, results))
    missed = failures(names, results)
    for line in missed:
        print(f"syncff_sizing: {line}", file=sys.stderr)
    for line in unfitted(names, results):
        print(f"syncff_sizing: {line}", file=sys.stderr)
    if options.mode == "sweep":
        failed = {index for condition in CONDITIONS
                  for (index, _), value in results[condition.name].items() if isinstance(value, str)}
        rows = {sizing.label: {condition.name: (results[condition.name][(index, "slave")][0],
                                                results[condition.name][(index, "slave")][1], condition.vdd,
                                                min(results[condition.name][(index, latch)][3] for latch in LATCHES))
                               for condition in CONDITIONS}
                for index, sizing in enumerate(sizings) if sizing.feedback == "clocked" and index not in failed}
        print(f"chosen = {choose(rows)}")
    return 1 if missed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"syncff_sizing: {error}", file=sys.stderr)
        sys.exit(2)
