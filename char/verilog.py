import argparse
import re
import sys
from bisect import bisect_right
from dataclasses import dataclass
from pathlib import Path

from . import cells, config, liberty_read
from .errors import CharError

ITERATIONS = 50
SETTLED = 1e-3      # relative change of both transitions between iterations
DECIMALS = 3        # ns, the 1 ps precision of the models


@dataclass
class Delays:
    rise: float             # ns
    fall: float
    input_rise: float       # transitions of the equal stage in front, ns
    input_fall: float
    iterations: int


# LOOKUP

def bracket(points, value, name, unit, where):
    if not points[0] <= value <= points[-1]:
        raise CharError(f"{where}: {name} {value:.6g} {unit} lies outside the table, "
                        f"{points[0]:g} to {points[-1]:g} {unit}, and is not extrapolated")
    upper = min(bisect_right(points, value), len(points) - 1)
    lower = upper - 1
    return lower, (value - points[lower]) / (points[upper] - points[lower])


def interpolate(table, slew, load, where, names=("input transition", "load", "pF")):
    where = f"{where} {table.kind}"
    if table.index_2 is None:
        column, down = bracket(table.index_1, slew, names[0], "ns", where)
        values = table.values[0]
        return values[column] * (1 - down) + values[column + 1] * down
    row, across = bracket(table.index_1, slew, names[0], "ns", where)
    column, down = bracket(table.index_2, load, names[1], names[2], where)
    values = table.values
    near = values[row][column] * (1 - down) + values[row][column + 1] * down
    far = values[row + 1][column] * (1 - down) + values[row + 1][column + 1] * down
    return near * (1 - across) + far * across


def positive(arc, where):
    if arc.timing_type != "combinational":
        raise CharError(f"{where}: timing_type {arc.timing_type} has no specify path here")
    if arc.sense not in ("positive_unate", "negative_unate"):
        raise CharError(f"{where}: timing_sense {arc.sense or '(none)'} is neither positive_unate "
                        "nor negative_unate")
    return arc.sense == "positive_unate"


# EQUAL STAGES

def delays(arc, load, where):
    """Delays at a load, driven by a stage of the same cell at the same load."""
    unate = positive(arc, where)
    for table in arc.tables.values():
        bracket(table.index_2, load, "reference load", "pF", f"{where} {table.kind}")
    rise_table = arc.tables["rise_transition"]
    fall_table = arc.tables["fall_transition"]

    # A negative-unate stage rises on a falling input, so the two transitions feed each other
    rise = fall = rise_table.index_1[0]
    for iteration in range(1, ITERATIONS + 1):
        rise_slew, fall_slew = (rise, fall) if unate else (fall, rise)
        next_rise = interpolate(rise_table, rise_slew, load, f"{where} iteration {iteration}")
        next_fall = interpolate(fall_table, fall_slew, load, f"{where} iteration {iteration}")
        settled = (abs(next_rise - rise) <= SETTLED * abs(next_rise)
                   and abs(next_fall - fall) <= SETTLED * abs(next_fall))
        rise, fall = next_rise, next_fall
        if settled:
            break
    else:
        raise CharError(f"{where}: the stage transitions did not settle to {SETTLED:.1%} in "
                        f"{ITERATIONS} iterations at {load:g} pF (last {rise:.6g} ns rise, "
                        f"{fall:.6g} ns fall)")

    rise_slew, fall_slew = (rise, fall) if unate else (fall, rise)
    return Delays(interpolate(arc.tables["cell_rise"], rise_slew, load, where),
                  interpolate(arc.tables["cell_fall"], fall_slew, load, where),
                  rise, fall, iteration)


def figure(value, table, where, others=()):
    """Three decimals, or more where rounding would leave the range of the table's values (and of
    the others', for a figure that stands for several tables)."""
    if value < 0 and table.kind.startswith("cell_"):
        raise CharError(f"{where}: {table.kind} is negative ({value:.6g} ns), which a specify path "
                        "cannot carry")
    flat = [number for found in (table, *others) for row in found.values for number in row]
    for decimals in range(DECIMALS, 10):
        text = f"{value:.{decimals}f}"
        if min(flat) <= float(text) <= max(flat):
            return text
    return repr(value)


# MODELS

def declares(model, pin):
    return re.search(rf"\b(input|output|inout)\b[^;()]*?\b{re.escape(pin)}\b", model) is not None


def specify(library, name, model, load):
    lines = ["    specify"]
    found = []
    for arc in library.arcs(name):
        where = f"{library.path}: {name} {arc.related_pin} to {arc.output}"
        for pin in (arc.related_pin, arc.output):
            if not declares(model, pin):
                raise CharError(f"{where}: the model of {name} has no port {pin}")
        result = delays(arc, load, where)
        rise = figure(result.rise, arc.tables["cell_rise"], where)
        fall = figure(result.fall, arc.tables["cell_fall"], where)
        lines.append(f"        // at {load:g} pF, input transitions {result.input_rise:.3f} ns rise, "
                     f"{result.input_fall:.3f} ns fall")
        lines.append(f"        ({arc.related_pin} => {arc.output}) = ({rise}, {fall});")
        found.append((arc, result))
    lines.append("    endspecify")
    return lines, found


def with_specify(model, block, where):
    lines = model.splitlines()
    ends = [number for number, line in enumerate(lines) if re.match(r"\s*endmodule\b", line)]
    if len(ends) != 1:
        raise CharError(f"{where}: {len(ends)} endmodule lines, expected one")
    return "\n".join(lines[:ends[0]] + block + [""] + lines[ends[0]:]) + "\n"


# FLOPS

@dataclass
class FlopFigures:
    rise: float             # ns, clock to Q
    fall: float
    setup: float
    hold: float
    high: float             # least CLK pulse widths
    low: float
    clock_rise: float       # transitions that the clock driver gives into CLK and D, ns
    clock_fall: float
    data_rise: float
    data_fall: float
    text: list              # the figures as written


def driven(library, flop, pin, where):
    """Rise and fall transitions that the clock driver, in front of its own equal stage at its
    reference load, gives into a pin of the flop."""
    driver = cells.find(cells.CLOCK_DRIVER)
    arcs = [arc for arc in library.arcs(driver.name) if (arc.related_pin, arc.output) == (driver.input, driver.output)]
    if len(arcs) != 1:
        raise CharError(f"{where}: the library needs one arc of {driver.name}, which drives the flop's "
                        f"{pin} for its specify figures")
    arc = arcs[0]
    where = f"{where} {driver.name} into {pin}"
    own = delays(arc, driver.reference_load_pf, where)
    load = library.capacitance(flop.name, pin)
    rise_slew, fall_slew = (own.input_rise, own.input_fall) if positive(arc, where) else (own.input_fall, own.input_rise)
    return (interpolate(arc.tables["rise_transition"], rise_slew, load, where),
            interpolate(arc.tables["fall_transition"], fall_slew, load, where))


def one_check(library, flop, timing_type, where):
    found = [check for check in library.constraints(flop.name) if check.timing_type == timing_type]
    pins = (flop.clock, flop.clock) if timing_type == "min_pulse_width" else (flop.data, flop.clock)
    if len(found) != 1 or (found[0].pin, found[0].related_pin) != pins:
        raise CharError(f"{where}: expected one {timing_type} of {pins[0]} to {pins[1]}, found "
                        f"{[(check.pin, check.related_pin) for check in found]}")
    return found[0].tables


def flop_figures(library, flop, where):
    arcs = library.arcs(flop.name)
    if [(arc.related_pin, arc.output, arc.timing_type) for arc in arcs] != [(flop.clock, flop.output, "rising_edge")]:
        raise CharError(f"{where}: expected one rising_edge arc from {flop.clock} to {flop.output}, found "
                        f"{[(arc.related_pin, arc.output, arc.timing_type) for arc in arcs]}")
    arc = arcs[0]
    clock_rise, clock_fall = driven(library, flop, flop.clock, where)
    data_rise, data_fall = driven(library, flop, flop.data, where)
    load = flop.reference_load_pf
    rise = interpolate(arc.tables["cell_rise"], clock_rise, load, where)
    fall = interpolate(arc.tables["cell_fall"], clock_rise, load, where)
    names = ("D transition", "CLK transition", "ns")
    limits = {}
    for timing_type in ("setup_rising", "hold_rising"):
        tables = one_check(library, flop, timing_type, where)
        values = [interpolate(tables["rise_constraint"], data_rise, clock_rise, where, names),
                  interpolate(tables["fall_constraint"], data_fall, clock_rise, where, names)]
        # The larger of the two D edges, within the range of both tables
        limits[timing_type] = (max(values), tables["rise_constraint"], [tables["fall_constraint"]])
    pulse = one_check(library, flop, "min_pulse_width", where)
    high = interpolate(pulse["rise_constraint"], clock_rise, None, where, ("CLK transition",))
    low = interpolate(pulse["fall_constraint"], clock_fall, None, where, ("CLK transition",))
    text = [figure(rise, arc.tables["cell_rise"], where), figure(fall, arc.tables["cell_fall"], where),
            *(figure(value, table, where, others) for value, table, others in limits.values()),
            figure(high, pulse["rise_constraint"], where), figure(low, pulse["fall_constraint"], where)]
    return FlopFigures(rise, fall, limits["setup_rising"][0], limits["hold_rising"][0], high, low,
                       clock_rise, clock_fall, data_rise, data_fall, text)


def flop_specify(library, flop, model):
    where = f"{library.path}: {flop.name}"
    for pin in (flop.clock, flop.data, flop.output):
        if not declares(model, pin):
            raise CharError(f"{where}: the model of {flop.name} has no port {pin}")
    found = flop_figures(library, flop, where)
    rise, fall, setup, hold, high, low = found.text
    clock, data, output = flop.clock, flop.data, flop.output
    lines = [
        "    specify",
        f"        // at {flop.reference_load_pf:g} pF; {cells.CLOCK_DRIVER} gives {clock} {found.clock_rise:.3f} ns rise, "
        f"{found.clock_fall:.3f} ns fall and {data} {found.data_rise:.3f} ns rise, {found.data_fall:.3f} ns fall",
        f"        (posedge {clock} => ({output} +: {data})) = ({rise}, {fall});",
        f"        $setuphold(posedge {clock}, {data}, {setup}, {hold});",
        f"        $width(posedge {clock}, {high});",
        f"        $width(negedge {clock}, {low});",
        "    endspecify",
    ]
    return lines, found


def generate(library, name, model, model_name):
    """The model text and the arcs with their delays."""
    title = (f"// Generated by char/verilog.py from {model_name} and the Liberty library "
             f"{library.name}. Do not edit.")
    arcs = library.arcs(name)
    try:
        cell = cells.find(name)
    except KeyError:
        cell = None
    if cell is not None and cells.is_flop(cell):
        block, found = flop_specify(library, cell, model)
        return f"{title}\n{with_specify(model, block, model_name)}", found
    if not arcs:
        if cell is not None:
            raise CharError(f"{library.path}: {name} has no timing arcs in library {library.name}")
        return f"{title}\n{model.rstrip()}\n", []
    if cell is None:
        raise CharError(f"{library.path}: {name} has timing arcs but no reference load in char/cells.py")
    expected = {(cell.input, cell.output)}
    given = {(arc.related_pin, arc.output) for arc in arcs}
    if given != expected:
        raise CharError(f"{library.path}: {name} has arcs {sorted(given)}, char/cells.py gives "
                        f"{sorted(expected)}")
    block, found = specify(library, name, model, cell.reference_load_pf)
    return f"{title}\n{with_specify(model, block, model_name)}", found


# The functional models written for each cell, which the generated ones extend
FUNCTIONAL = "cells/{cell}/{cell}.v"


def library_cells(path, pattern=FUNCTIONAL):
    path = Path(path)
    document = config.read_toml(path)
    section = document.get("library", {})
    if "cells" not in section:
        raise CharError(f"{path}: [library] has no cells")
    return path.resolve().parent.parent, list(section["cells"]), pattern


# COMMAND

def arguments(parser):
    parser.add_argument("--lib", required=True, help="Liberty file to read the delays from")
    parser.add_argument("--out", required=True, help="folder for the models")
    parser.add_argument("--config", default="signoff/ursa_sc.toml")
    parser.add_argument("--models", default=FUNCTIONAL, help="functional models, {cell} standing for the cell")
    return parser


def run(args):
    try:
        library = liberty_read.read(args.lib)
        root, names, pattern = library_cells(args.config, args.models)
        written = {}
        for name in names:
            model_name = pattern.format(cell=name)
            model_path = root / model_name
            if not model_path.is_file():
                raise CharError(f"{model_name} is missing")
            text, found = generate(library, name, model_path.read_text(), model_name)
            written[name] = text
            if isinstance(found, FlopFigures):
                print(f"{name}: CLK to Q ({found.text[0]}, {found.text[1]}) ns, setup {found.text[2]} ns, "
                      f"hold {found.text[3]} ns, width {found.text[4]} ns high, {found.text[5]} ns low")
                continue
            for arc, result in found:
                print(f"{name}: ({arc.related_pin} => {arc.output}) = ({result.rise:.3f}, "
                      f"{result.fall:.3f}) ns, input transitions {result.input_rise:.3f} ns rise, "
                      f"{result.input_fall:.3f} ns fall, {result.iterations} iterations")

        # Nothing is written unless every cell succeeded
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        for name, text in written.items():
            (out / f"{name}.v").write_text(text)
        print(f"wrote {len(written)} models to {out}")
    except CharError as error:
        print(f"char: {error}", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    parser = arguments(argparse.ArgumentParser(prog="python3 -m char verilog"))
    return run(parser.parse_args(argv))
