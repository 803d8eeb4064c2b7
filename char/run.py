import argparse
import statistics
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import cells, compare, config, indices, liberty, measure, sequential, spice, verilog
from .errors import CharError
from .measure import ENERGY_SETTLED, LEAST_ENERGY, RAMP_SHARE
from .spice import FAILURES, KNOWN_WARNINGS, run_ngspice  # noqa: F401

# Least simulated steps over a point's run
STEPS_PER_RUN = 400


@dataclass
class Table:
    cell: cells.Cell
    corner: config.Corner
    slews_ns: tuple
    loads_pf: tuple
    # by output edge ("rise", "fall"): rows by slew, columns by load
    delay: dict = field(default_factory=dict)
    transition: dict = field(default_factory=dict)
    energy: dict = field(default_factory=dict)
    capacitance: dict = field(default_factory=dict)     # pF, by input edge
    leakage: dict = field(default_factory=dict)         # W, by input level (1 or 0)
    seconds: float = 0.0
    runs: int = 0


def points(cell, corner, settle, slews_ns, loads_pf):
    """(file, pwl, load, stop, max_step, input_rising, slew index, load index) for every point."""
    floor_ns, per_pf_ns = settle
    found = []
    for input_rising in (True, False):
        edge = "r" if input_rising else "f"
        for row, slew in enumerate(slews_ns):
            duration = slew * 1e-9 / RAMP_SHARE
            for column, load in enumerate(loads_pf):
                after = (floor_ns + per_pf_ns * load) * 1e-9
                stop = 2 * duration + after
                max_step = stop / STEPS_PER_RUN
                levels = (0.0, corner.vdd) if input_rising else (corner.vdd, 0.0)
                pwl = spice.ramp(*levels, duration, duration)
                found.append((f"{edge}_{row}_{column}.txt", pwl, load * 1e-12, stop, max_step,
                              input_rising, row, column))
    return found


def characterise(setup, corner, cell, work, pdk_root, slews_ns=None, loads_pf=None):
    slews_ns = slews_ns or indices.SLEWS_NS[corner.name]
    loads_pf = loads_pf or indices.LOADS_PF
    settle = indices.SETTLE_NS[(cell.name, corner.name)]
    netlist = config.netlist(setup, cell.name)
    fixture = setup.fixtures.get(cell.name, "")
    folder = Path(work) / corner.name / cell.name
    folder.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()

    for attempt in range(indices.RETRIES + 1):
        found = points(cell, corner, settle, slews_ns, loads_pf)
        deck = folder / "table.sp"
        for old in folder.glob("*.txt"):
            old.unlink()
        deck.write_text(spice.table_deck(
            f"{cell.name} tables at {corner.name}", corner, setup.options, pdk_root, netlist,
            cell.name, cell, fixture, [entry[:5] for entry in found]))
        run_ngspice(deck, folder)
        try:
            table = collect(cell, corner, slews_ns, loads_pf, found, folder)
            table.seconds = time.monotonic() - started
            table.runs = attempt + 1
            return table
        except Unsettled as error:
            if attempt == indices.RETRIES:
                raise CharError(f"{cell.name} at {corner.name}: {error} after {attempt + 1} runs") from None
            settle = (settle[0] * indices.LONGER, settle[1] * indices.LONGER)


class Unsettled(CharError):
    pass


def collect(cell, corner, slews_ns, loads_pf, found, folder):
    table = Table(cell, corner, tuple(slews_ns), tuple(loads_pf))
    positive = cells.positive_unate(cell)
    names = spice.columns(cell)
    shape = lambda: [[None] * len(loads_pf) for _ in slews_ns]
    for edge in ("rise", "fall"):
        table.delay[edge], table.transition[edge], table.energy[edge] = shape(), shape(), shape()
    charges = {True: [], False: []}
    statics = {1: [], 0: []}
    tails = []
    for file, _pwl, load, _stop, _step, input_rising, row, column in found:
        output_rising = input_rising == positive
        where = f"{cell.name} {corner.name} {file}"
        time_values, columns = measure.read_waves(folder / file, names)
        try:
            point = measure.measure(time_values, columns, corner.vdd, input_rising, output_rising, where)
        except CharError as error:
            if "too short" in str(error):
                raise Unsettled(str(error)) from None
            raise
        edge = "rise" if output_rising else "fall"
        table.delay[edge][row][column] = point.delay
        table.transition[edge][row][column] = point.transition
        energy = point.energy - (load * corner.vdd ** 2 if output_rising else 0.0)
        table.energy[edge][row][column] = energy
        charges[input_rising].append(abs(point.charge))
        statics[0 if input_rising else 1].append(point.static_start)
        tails.append((where, point.tail, point.energy))

    for level, values in statics.items():
        spread = max(values) - min(values)
        middle = statistics.median(values)
        if spread > 0.01 * abs(middle) + 1e-18:
            raise CharError(f"{cell.name} at {corner.name}: the held state with A={level} starts from "
                            f"{min(values):.4g} to {max(values):.4g} W, not one operating point")
        table.leakage[level] = middle
    # A bootstrapped cell goes on drawing charge for microseconds after its output has settled,
    # so a run must also be long enough for its supply power to have levelled out.
    for where, tail, energy in tails:
        if abs(tail) > ENERGY_SETTLED * max(abs(energy), LEAST_ENERGY):
            raise Unsettled(f"{where}: the supply still draws {tail:.3g} J over the last quarter "
                            f"of the run beyond its final level; the run is too short")
    for input_rising, values in charges.items():
        table.capacitance["rise" if input_rising else "fall"] = statistics.mean(values) / corner.vdd
    return table


def flop_job(kind):
    if kind == "delay":
        return (sequential.characterise_delays,)
    return (sequential.characterise_constraint, kind)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m char")
    sub = parser.add_subparsers(dest="command", required=True)
    lib = sub.add_parser("liberty", help="characterise the library and write one Liberty file a corner")
    lib.add_argument("--config", default="signoff/ursa_sc.toml")
    lib.add_argument("--corner", nargs="+", required=True)
    lib.add_argument("--out", default="build/lib", help="folder of the Liberty files")
    lib.add_argument("--work", default="build/char", help="run folders, one a table")
    lib.add_argument("--jobs", type=int, default=2, help="tables simulated at once")
    lib.add_argument("--lef", help="folder of the LEF files that give the areas (default build/lef)")
    verilog.arguments(sub.add_parser("verilog", help="write the Verilog models with delays from a Liberty"))
    sub.add_parser("compare", help="largest difference of each table between two Liberty files",
                   add_help=False)
    args, rest = parser.parse_known_args(argv)
    if args.command == "compare":
        return compare.main(rest)
    if rest:
        parser.error(f"unrecognised arguments: {' '.join(rest)}")
    if args.command == "verilog":
        return verilog.run(args)

    try:
        setup, pdk_root = config.for_corners(args.config, args.corner)
        corners = [setup.corners[name] for name in args.corner]
        flops = [flop for flop in cells.SEQUENTIAL if flop.name in setup.cells]
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            # The longest runs go first, so that the workers finish together.
            flop_jobs = {(corner.name, flop.name, kind): pool.submit(*flop_job(kind), setup, corner, flop, args.work, pdk_root)
                         for flop in reversed(flops) for kind in ("setup", "hold", "delay", "pulse") for corner in corners}
            jobs = {(corner.name, cell.name): pool.submit(characterise, setup, corner, cell, args.work, pdk_root)
                    for corner in corners for cell in cells.COMBINATIONAL}
            tables = {key: job.result() for key, job in jobs.items()}
            parts = {key: job.result() for key, job in flop_jobs.items()}
        for table in tables.values():
            print(f"{table.cell.name} at {table.corner.name}: {table.seconds:.1f} s, {table.runs} run(s) "
                  f"of {2 * len(table.slews_ns) * len(table.loads_pf)} points")
        for corner in corners:
            for flop in flops:
                table = sequential.merge([part for key, part in parts.items() if key[:2] == (corner.name, flop.name)])
                tables[(corner.name, flop.name)] = table
                times = ", ".join(f"{kind} {seconds:.1f} s ({table.runs[kind]} run(s))" for kind, seconds in table.seconds.items())
                print(f"{flop.name} at {corner.name}: {times}")
        folder = Path(args.out)
        folder.mkdir(parents=True, exist_ok=True)
        for corner in corners:
            chosen = [tables[(corner.name, cell.name)] for cell in cells.COMBINATIONAL + tuple(flops)]
            path = folder / liberty.file_name(corner)
            path.write_text(liberty.library(corner, chosen, setup, cells.PHYSICAL, args.lef))
            print(f"wrote {path}")
    except CharError as error:
        print(f"char: {error}", file=sys.stderr)
        return 1
    return 0
