#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import syncff_rates
from spice_files import BenchError, read_paired_waves, subcircuit, subcircuit_ports

ROOT = Path(__file__).resolve().parent.parent

# Flops by cell, with the short name that starts their figures and the two nodes of the latch
# that closes at the rising clock edge
SHORT = {
    "syncff_1": "syncff1",
    "sky130_fd_sc_hd__dfxtp_1": "dfxtp1",
}
LATCH = {
    "syncff_1": ("M1", "M2"),
    "sky130_fd_sc_hd__dfxtp_1": ("a_466_413", "a_634_159"),
}
SUBJECT = "syncff_1"
# Stages of the synchronisers whose stated rate (the data rate at which the MTBF formula gives ten
# years) is printed
RATE_STAGES = (2, 3)
REFERENCE = "sky130_fd_sc_hd__dfxtp_1"
DIRECTIONS = {1: "rise", -1: "fall"}
SIMULTANEOUS = 2               # cells simulated at once

# SIMULATOR
# The kit flop runs on femtoamperes at ss, -40 C, where the configuration's gmin of 1e-15 S
# stretched its clock-to-Q fivefold; between 1e-19 and 1e-21 S it moves by 0.2%.
# chgtol is far above every charge here, so the time step stays at LONGEST_STEP throughout.
# Truncation-error control moved the time points with the offset, and capture and miss then
# alternated up to 1e-5 time units from the metastable offset.
OPTIONS = "method=gear reltol=1e-4 gmin=1e-19 abstol=1e-18 chgtol=1e-12"

# CALIBRATION
# The window grows fourfold from 10 ns until a flop captures; its clock-to-Q delay there is the
# time unit of every later run.
FIRST_WINDOW = 1e-8
WIDEN = 4
TRIES = 16

# SCHEDULE, in time units
# A first clock edge loads the old level, so that the slave starts from a known state. Data that
# moves before the clock falls enters the master when it falls.
SLEW = 0.1
LOAD_EDGE = 0.5
CLOCK_FALL = 2.5
MEASURED_EDGE = 6.5
EARLIEST = 4.0                 # most setup of the search, always captured
LATEST = -1.0                  # data after the clock, always missed
STEP = 0.005
# The step is at most 0.1 tau but at tt, 25 C, 0.35 V with D falling, where tau is the smallest
# share of a time unit and the step is 0.103 tau. A step of 0.1 units, 0.5 tau there, gave a tau 7%
# short and Tw up to 4.6 times small; against a run at 0.005 units, 0.02 gave tau within 0.6% and
# the stated rates within 1.2%, while Tw still moved by up to 22%.
LONGEST_STEP = 0.02

# RUN LENGTH
# A run lasts 1.15 times the longest delay of the runs before it that were nearer the metastable
# offset, and four time units more. The stop time leaves the time points before it unchanged.
REACH = 1.15
TAIL = 4.0
RETRIES = 3                    # a run that does not resolve is run again, four times as long
LONGEST_REACH = 150.0          # time units; the kit flop needs 105 at tt, 0.5 V, syncff_1 110 at ss

# A run captures or misses when Q ends within a tenth of the supply from a rail, and its latch
# pair has split by most of the supply two time units before the stop.
SETTLED = 0.1
LATCH_MARGIN = 2.0

# SWEEP
# A search halves the bracket between a miss and a capture, and a ladder then steps away from
# both of its ends by four times as much each rung. The fit takes six rungs, which span 2.7
# decades up to 3e-4 time units, under the knee of every flop and condition measured.
SEARCH_STEPS = 24
RUNGS = 7
RUNG_RATIO = 4
FIT_RUNGS = 6
ORIGIN_GRID = 400
ORIGIN_REFINEMENTS = 60

# BISECTION
# It goes on from the sweep's bracket in the same numerics. The resolution delays are taken
# either side of the metastable offset at 10^-k of the largest offset in the fit.
BISECTION_STEPS = 5
DECADES = (3, 2, 1, 0)
BRACKET_SHARE = 0.1            # final bracket against the nearest offset

# HAND CHECK
# The latch pair's admittance at its trip point is read far below the reciprocal of the time
# unit, where every capacitance on it is quasi-static. The ratio of the fitted tau to it is
# printed and bound by its own row of the configuration, so that a miss there leaves the fit,
# the bisection and the rates in view.
TRIP_POINTS = 201
HAND_FREQUENCY = 0.01          # times 1/(2 pi unit)

# Stages and outcomes of a run as the decks print them
END, HALVING, RUNG, DECADE = 0, 1, 2, 3
CAPTURE, MISS, UNRESOLVED, BAD_START = 1, 0, -1, -2
RECORD = ("stage", "sign", "off", "outcome", "delay")


# NETLISTS

def connection(port):
    nodes = {"CLK": "clk", "D": "d", "Q": "q", "VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
    if port.upper() not in nodes:
        raise BenchError(f"port {port} has no place in the bench")
    return nodes[port.upper()]


class Sources:
    """The bench's cell from signoff's netlist, and the kit flop as signoff extract wrote it."""

    def __init__(self, root, netlist):
        self.root = Path(root)
        self.netlist = Path(netlist)
        if not self.netlist.is_file():
            raise BenchError(f"{self.netlist} is missing")
        self.own = self.netlist.read_text(errors="replace")

    def cell_file(self, cell):
        if subcircuit_ports(self.own, cell):
            return None
        return self.root / "build" / "extracted" / f"{cell}.spice"

    def text(self, cell):
        path = self.cell_file(cell)
        if path is None:
            return self.own
        if not path.is_file():
            raise BenchError(f"{path} is missing")
        return path.read_text(errors="replace")

    def ports(self, cell):
        found = subcircuit_ports(self.text(cell), cell)
        if not found:
            raise BenchError(f"{self.cell_file(cell) or self.netlist} has no subcircuit {cell}")
        return found

    def includes(self, cell):
        path = self.cell_file(cell)
        return [f".include {self.netlist}"] + ([f".include {path}"] if path else [])

    def latch(self, cell):
        """The latch nodes, which must be nets of the cell, since ngspice would make up a missing one."""
        nets = set()
        for line in subcircuit(self.text(cell), cell):
            nets.update(word.lower() for word in line.split()[1:] if "=" not in word)
        missing = [node for node in LATCH[cell] if node.lower() not in nets]
        if missing:
            raise BenchError(f"{cell} has no net {' or '.join(missing)}")
        return tuple(node.lower() for node in LATCH[cell])


# DECKS

def clock_points(unit, vdd):
    slew = SLEW * unit
    return [(0, 0), (LOAD_EDGE * unit, 0), (LOAD_EDGE * unit + slew, vdd), (CLOCK_FALL * unit, vdd),
            (CLOCK_FALL * unit + slew, 0), (MEASURED_EDGE * unit, 0), (MEASURED_EDGE * unit + slew, vdd),
            (1e3, vdd)]


# The data edge is a raised cosine whose start is a source's value, so that moving it adds no
# breakpoint.
DATA_EDGE = ("bd d 0 v = v(dold) + (v(dnew) - v(dold)) * 0.5 * "
             "(1 - cos(3.141592653589793 * min(max((time - v(dstart)) / v(dslew), 0), 1)))")


def circuit(title, cell, header, sources, unit, vdd):
    clock = " ".join(f"{value:.15g}" for point in clock_points(unit, vdd) for value in point)
    return [title, f".include {header}"] + sources.includes(cell) + [
        f".option {OPTIONS}",
        "vpwr vpwr 0 {vdd}",
        f"vclk clk 0 pwl({clock})",
        f"vdstart dstart 0 {MEASURED_EDGE * unit:.15g}",
        f"vdslew dslew 0 {SLEW * unit:.15g}",
        "vdold dold 0 0",
        f"vdnew dnew 0 {vdd:.9g}",
        DATA_EDGE,
        f"xdut {' '.join(connection(port) for port in sources.ports(cell))} {cell}",
    ]


# Vectors made before the first analysis live in the constant plot, so they outlast every run.
CONTROL_START = "\n".join([".control", "set num_threads=1", "set numdgt=15"] + [
    f"let {name} = 0" for name in (
        "supply", "window", "found", "unit", "step", "longest", "stop", "edge", "slew", "start",
        "stage", "sign", "old", "off", "outcome", "delay", "before", "after", "farthest", "low",
        "high", "width", "rung", "middle", "reach", "check", "searching")
] + [f"let cpwl = vector({2 * len(clock_points(1, 1))})"])


def run_block(unit, vdd, record, latch, step):
    """One run at the offset in vector off, ending in a printed record. A run resolves when the
    latch pair has split LATCH_MARGIN before the stop, so that Q has had time to follow. The
    delay is Q's last crossing of mid-supply, on a miss too where a metastable master pulled Q
    across and let it go back."""
    edge = MEASURED_EDGE * unit
    first, second = latch
    once = f"""
let start = {edge:.15g} - off
let reach = min(reach, {LONGEST_REACH * unit:.15g})
let stop = {edge + TAIL * unit:.15g} + {REACH:g} * reach
let check = stop - {LATCH_MARGIN * unit:.15g}
set stop_value = $&stop
set check_value = $&check
alter @vdstart[dc] = start
tran {STEP * unit:.6g} $stop_value 0 {step:.6g}
meas tran qstart find v(q) at={edge:.9g}
meas tran qhigh max v(q) from={edge:.9g}
meas tran qlow min v(q) from={edge:.9g}
meas tran latchfirst find v(xdut.{first}) at=$check_value
meas tran latchsecond find v(xdut.{second}) at=$check_value
let before = (qstart - old) * sign / {vdd:.9g}
let after = (v(q)[length(v(q)) - 1] - old) * sign / {vdd:.9g}
let farthest = ((qhigh - old) * (1 + sign) + (old - qlow) * (1 - sign)) / {2 * vdd:.9g}
let delay = 0
if before < {SETTLED}
  if farthest > 0.5
    meas tran qcross when v(q)={vdd / 2:.9g} cross=last td={edge:.9g}
    let delay = qcross - {edge + SLEW * unit / 2:.15g}
  end
end
let outcome = {UNRESOLVED}
if abs(latchfirst - latchsecond) > {(1 - 2 * SETTLED) * vdd:.9g}
  if after > {1 - SETTLED}
    let outcome = {CAPTURE}
  end
  if after < {SETTLED}
    let outcome = {MISS}
  end
end
if before > {SETTLED}
  let outcome = {BAD_START}
end
destroy all
if outcome = {UNRESOLVED}
  let reach = min(reach * 4 + {TAIL * unit:.15g}, {LONGEST_REACH * unit:.15g})
end""".strip()
    return f"""let outcome = {UNRESOLVED}
repeat {RETRIES}
  if outcome = {UNRESOLVED}
{once}
  end
end
if delay > longest
  let longest = delay
end
print stage sign off outcome delay >> {record}"""


def direction_block(sign, vdd):
    old = 0.0 if sign > 0 else vdd
    return f"""
* {DIRECTIONS[sign].upper()}
let sign = {sign}
let old = {old:.9g}
alter @vdold[dc] = {old:.9g}
alter @vdnew[dc] = {vdd - old:.9g}""".strip()


def halving(steps, run):
    """Bisection steps, which stop at the first run that does not resolve."""
    return f"""let stage = {HALVING}
let searching = 1
repeat {steps}
  if searching = 1
    let reach = longest
    let off = (low + high) / 2
{run}
    if outcome = {CAPTURE}
      let high = off
    end
    if outcome = {MISS}
      let low = off
    end
    if outcome = {UNRESOLVED}
      let searching = 0
    end
  end
end"""


def pairs(stage, count, offsets, ratio, run):
    """Runs either side of the bracket, the nearest pair first, each pair as long as the later
    delay of the pair before allows."""
    return f"""let stage = {stage}
let reach = longest
let rung = 1
repeat {count}
  let longest = 0
  let off = {offsets[0]}
{run}
  let off = {offsets[1]}
{run}
  let reach = longest
  let rung = rung * {ratio:g}
end"""


def calibration_deck(cell, header, sources, vdd):
    lines = circuit(f"syncff_tau {SHORT[cell]} calibration", cell, header, sources, FIRST_WINDOW, vdd)
    points = clock_points(1, vdd)
    clock = "\n".join(f"    let cpwl[{2 * index}] = window * {time:.9g}\n    let cpwl[{2 * index + 1}] = {level:.9g}"
                      for index, (time, level) in enumerate(points[:-1]))
    lines += [CONTROL_START, f"""
* SUPPLY
op
let supply = v(vpwr)

* WIDENING WINDOW
let window = {FIRST_WINDOW:.9g}
let cpwl[{2 * len(points) - 2}] = 1e3
let cpwl[{2 * len(points) - 1}] = {vdd:.9g}
{direction_block(1, vdd)}
repeat {TRIES}
  if found = 0
{clock}
    alter @vclk[pwl] = cpwl
    let start = window * {MEASURED_EDGE - EARLIEST:.9g}
    let slew = window * {SLEW:.9g}
    alter @vdstart[dc] = start
    alter @vdslew[dc] = slew
    let step = window * {STEP:.9g}
    let longest = window * {LONGEST_STEP:.9g}
    let stop = window * {MEASURED_EDGE + 3.0:.9g}
    let edge = window * {MEASURED_EDGE:.9g}
    set step_value = $&step
    set longest_value = $&longest
    set stop_value = $&stop
    set edge_value = $&edge
    tran $step_value $stop_value 0 $longest_value
    meas tran qstart find v(q) at=$edge_value
    if qstart < {SETTLED * vdd:.9g}
      if v(q)[length(v(q)) - 1] > {(1 - SETTLED) * vdd:.9g}
        let found = 1
        meas tran qcross when v(q)={vdd / 2:.9g} cross=last
        let unit = qcross - window * {MEASURED_EDGE + SLEW / 2:.9g}
      end
    end
    if found = 0
      let window = window * {WIDEN}
    end
    destroy all
  end
end
print supply found window unit > calibration.txt
.endc
.end
"""]
    return "\n".join(lines)


def sweep_deck(cell, header, sources, unit, vdd, step):
    lines = circuit(f"syncff_tau {SHORT[cell]} sweep", cell, header, sources, unit, vdd) + [CONTROL_START]
    run = run_block(unit, vdd, "sweep.txt", sources.latch(cell), step)
    ladder = (f"min(high + width * rung, {EARLIEST * unit:.15g})", f"max(low - width * rung, {LATEST * unit:.15g})")
    for sign in DIRECTIONS:
        lines.append(f"""
{direction_block(sign, vdd)}
let stage = {END}
let longest = 0
let reach = 0
let low = {LATEST * unit:.15g}
let high = {EARLIEST * unit:.15g}
let off = high
{run}
let off = low
{run}
{halving(SEARCH_STEPS, run)}
let width = high - low
{pairs(RUNG, RUNGS, ladder, RUNG_RATIO, run)}""")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def bisection_deck(cell, header, sources, unit, vdd, step, fits):
    """Bisection from the sweep's bracket, then offsets a decade apart on either side of the
    metastable offset, the nearest first."""
    lines = circuit(f"syncff_tau {SHORT[cell]} bisection", cell, header, sources, unit, vdd) + [CONTROL_START]
    run = run_block(unit, vdd, "bisection.txt", sources.latch(cell), step)
    ratio = 10.0 ** (DECADES[0] - DECADES[1])
    for sign in DIRECTIONS:
        fit = fits[sign]
        lines.append(f"""
{direction_block(sign, vdd)}
let stage = {END}
let longest = {fit["longest"]:.15g}
let reach = longest
let low = {fit["low"]:.17g}
let high = {fit["high"]:.17g}
let off = low
{run}
let off = high
{run}
{halving(BISECTION_STEPS, run)}
let middle = (low + high) / 2
let width = {fit["region"][1] * 10.0 ** -DECADES[0]:.15g}
{pairs(DECADE, len(DECADES), ("middle + width * rung", "middle - width * rung"), ratio, run)}""")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def held_circuit(title, cell, header, sources):
    """The cell with its clock high, so that the master latch is closed."""
    return [title, f".include {header}"] + sources.includes(cell) + [
        f".option {OPTIONS}",
        "vpwr vpwr 0 {vdd}",
        "vclk clk 0 {vdd}",
        "vd d 0 0",
        f"xdut {' '.join(connection(port) for port in sources.ports(cell))} {cell}",
    ]


def trip_deck(cell, header, sources, vdd, latch):
    """One latch node forced across the supply, the other free."""
    first, second = latch
    lines = held_circuit(f"syncff_tau {SHORT[cell]} trip point", cell, header, sources)
    lines += [
        f"vfirst xdut.{first} 0 0",
        ".control",
        "set num_threads=1",
        f"dc vfirst 0 {vdd:.9g} {vdd / (TRIP_POINTS - 1):.9g}",
        f"wrdata trip.txt v(xdut.{first}) v(xdut.{second}) i(vfirst)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def admittance_deck(cell, header, sources, latch, levels, frequency):
    """Both latch nodes held at the trip point, each carrying the small signal in turn."""
    first, second = latch
    lines = held_circuit(f"syncff_tau {SHORT[cell]} latch admittance", cell, header, sources)
    lines += [
        f"vfirst xdut.{first} 0 dc {levels[0]:.15g} ac 1",
        f"vsecond xdut.{second} 0 dc {levels[1]:.15g} ac 0",
        ".control",
        "set num_threads=1",
        "set numdgt=15",
        f"ac lin 1 {frequency:.9g} {frequency:.9g}",
        "let first_first = i(vfirst)",
        "let second_first = i(vsecond)",
        "print real(first_first) imag(first_first) real(second_first) imag(second_first) > admittance.txt",
        "alter vfirst acmag = 0",
        "alter vsecond acmag = 1",
        f"ac lin 1 {frequency:.9g} {frequency:.9g}",
        "let first_second = i(vfirst)",
        "let second_second = i(vsecond)",
        "print real(first_second) imag(first_second) real(second_second) imag(second_second) >> admittance.txt",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# RESULTS

def read_printed(path, names):
    """Records of values that ngspice printed as 'plot.name = number', in the order of names."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    values = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(?:\w+\.)?([\w()]+)\s*=\s*(\S+)\s*", line)
        expected = names[len(values) % len(names)]
        if not match or match.group(1) != expected:
            raise BenchError(f"{path}:{number}: expected '{expected} = number'")
        try:
            value = float(match.group(2))
        except ValueError:
            raise BenchError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not math.isfinite(value):
            raise BenchError(f"{path}:{number}: {expected} is not finite")
        values.append(value)
    if not values or len(values) % len(names):
        raise BenchError(f"{path} holds {len(values)} values, not whole records of {', '.join(names)}")
    return [tuple(values[index:index + len(names)]) for index in range(0, len(values), len(names))]


def read_calibration(path, vdd):
    """The time unit, once the supply that ngspice saw matches the one signoff states."""
    records = read_printed(path, ("supply", "found", "window", "unit"))
    if len(records) != 1:
        raise BenchError(f"{path} holds {len(records)} calibration records, expected one")
    supply, found, window, unit = records[0]
    if abs(supply - vdd) > 1e-6 * vdd:
        raise BenchError(f"the deck ran at {supply:g} V, SIGNOFF_VDD is {vdd:g} V")
    if found != 1:
        raise BenchError(f"no capture within a window of {window:.3g} s")
    if unit <= 0:
        raise BenchError(f"the calibration delay is {unit:.6g} s, not positive")
    return unit


def read_runs(path):
    """Runs of each direction as (stage, offset, outcome, delay), in the order run."""
    runs = {sign: [] for sign in DIRECTIONS}
    for stage, sign, offset, outcome, delay in read_printed(path, RECORD):
        if sign not in DIRECTIONS or stage not in (END, HALVING, RUNG, DECADE):
            raise BenchError(f"{path}: a run of stage {stage:g} and direction {sign:g}")
        if outcome not in (CAPTURE, MISS, UNRESOLVED, BAD_START):
            raise BenchError(f"{path}: a run ended in outcome {outcome:g}")
        if outcome == BAD_START:
            raise BenchError(f"{path}: Q had left its old level before the edge at offset {offset:.6g}")
        if outcome == CAPTURE and delay <= 0:
            raise BenchError(f"{path}: a capture at offset {offset:.6g} has a delay of {delay:.6g}")
        runs[int(sign)].append((int(stage), offset, int(outcome), delay))
    return runs


def staged(runs, stage):
    return [run for run in runs if run[0] == stage]


def bracket(runs, name):
    """Largest missed and smallest captured offset, with every capture above every miss."""
    captured = [offset for _, offset, outcome, _ in runs if outcome == CAPTURE]
    missed = [offset for _, offset, outcome, _ in runs if outcome == MISS]
    if not captured or not missed:
        raise BenchError(f"{name} never brackets the metastable offset: "
                         f"{len(captured)} captures and {len(missed)} misses")
    low, high = max(missed), min(captured)
    if low >= high:
        raise BenchError(f"{name} captures at {high:.9g} but misses at {low:.9g}, later")
    return low, high


def ends(runs, name):
    """The two first runs, a miss and a capture; the capture's delay is the nominal one."""
    first = staged(runs, END)
    outcomes = sorted(outcome for _, _, outcome, _ in first)
    if outcomes != [MISS, CAPTURE]:
        raise BenchError(f"{name} never brackets: its ends gave outcomes {outcomes}, not a miss and a capture")
    return max(first, key=lambda run: run[2])


def line_fit(xs, ys):
    count = len(xs)
    mean_x, mean_y = sum(xs) / count, sum(ys) / count
    slope = (sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys))
             / sum((x - mean_x) ** 2 for x in xs))
    intercept = mean_y - slope * mean_x
    residual = sum((y - intercept - slope * x) ** 2 for x, y in zip(xs, ys))
    return slope, intercept, residual


def log_fit(points, low, high):
    """tau, the intercept b of delay = b - tau ln|offset - x0|, and x0 between the last miss and
    the first capture where the squared error is least. Each point is (side, offset, delay), with
    side +1 above the capture end and -1 below the miss end."""
    def error(origin):
        logs = [math.log(side * (offset - origin)) for side, offset, _ in points]
        return line_fit(logs, [delay for _, _, delay in points])

    step = (high - low) / ORIGIN_GRID
    best = min((low + step * (index + 0.5) for index in range(ORIGIN_GRID)),
               key=lambda origin: error(origin)[2])
    left, right = best - step / 2, best + step / 2
    for _ in range(ORIGIN_REFINEMENTS):
        first, second = left + (right - left) / 3, right - (right - left) / 3
        if error(first)[2] < error(second)[2]:
            right = second
        else:
            left = first
    origin = (left + right) / 2
    slope, intercept, _ = error(origin)
    return -slope, intercept, origin


def fit_direction(runs, name):
    """The fit of one direction's sweep. Each rung takes the later of its two sides, and the region
    is FIT_RUNGS rungs in a row from the smallest offset that resolves on both sides. The nominal
    delay is the one at the most setup, and Tw is where the fitted line meets it, so that
    delay = nominal + tau ln(Tw / |offset - x0|)."""
    nominal = ends(runs, name)[3]
    low, high = bracket(runs, name)
    ladder = staged(runs, RUNG)
    if len(ladder) != 2 * RUNGS:
        raise BenchError(f"{name} has {len(ladder)} ladder runs, expected {2 * RUNGS}")
    rungs = list(zip(ladder[0::2], ladder[1::2]))
    resolved = [above[2] == CAPTURE and below[2] == MISS for above, below in rungs]
    first = resolved.index(True) if True in resolved else len(rungs)
    if sum(resolved[first:first + FIT_RUNGS]) < FIT_RUNGS:
        raise BenchError(f"{name} resolves {sum(resolved[first:first + FIT_RUNGS])} rungs in a row from "
                         f"its smallest resolving offset, the fit takes {FIT_RUNGS}")
    points = [(-1, below[1], below[3]) if below[3] > above[3] else (1, above[1], above[3])
              for above, below in rungs[first:first + FIT_RUNGS]]
    tau, intercept, origin = log_fit(points, low, high)
    if tau <= 0:
        raise BenchError(f"{name} gives a tau of {tau:.6g}, not positive")
    distances = [side * (offset - origin) for side, offset, _ in points]
    return {"tau": tau, "intercept": intercept, "origin": origin, "nominal": nominal,
            "window": math.exp((intercept - nominal) / tau), "low": low, "high": high,
            "region": (min(distances), max(distances)), "skipped": first,
            "longest": max(delay for _, _, _, delay in runs)}


def predicted(fit, distance):
    return fit["intercept"] - fit["tau"] * math.log(distance)


def resolution(runs, fit, name):
    """Errors of the fit against the bisection's resolution delays, one per decade. Each decade
    takes the later of its two sides: the capture, and the miss whose Q went back."""
    ends(runs, name)
    low, high = bracket(staged(runs, END) + staged(runs, HALVING), name)
    nearest = fit["region"][1] * 10.0 ** -max(DECADES)
    if high - low > BRACKET_SHARE * nearest:
        stuck = [offset for _, offset, outcome, _ in staged(runs, HALVING) if outcome == UNRESOLVED]
        where = f", unresolved at offset {stuck[0]:.15g}" if stuck else ""
        raise BenchError(f"{name} ends {high - low:.3g} s wide, more than {BRACKET_SHARE:g} of its "
                         f"nearest offset {nearest:.3g} s{where}")
    middle = (low + high) / 2
    decades = staged(runs, DECADE)
    if len(decades) != 2 * len(DECADES):
        raise BenchError(f"{name} has {len(decades)} decade runs, expected {2 * len(DECADES)}")
    errors = []
    for power, above, below in zip(DECADES, decades[0::2], decades[1::2]):
        if above[2] != CAPTURE or below[2] != MISS:
            raise BenchError(f"{name} gave outcomes {above[2]} and {below[2]} at 1e-{power} of its fitted "
                             f"region either side of the metastable offset, not a capture and a miss")
        distance = above[1] - middle
        delay = max(above[3], below[3])
        expected = predicted(fit, distance)
        errors.append({"power": power, "distance": distance, "delay": delay, "capture": above[3],
                       "glitch": below[3], "predicted": expected,
                       "error_pct": 100 * abs(expected - delay) / delay})
    return {"low": low, "high": high, "width": high - low, "decades": errors,
            "error_pct": max(error["error_pct"] for error in errors)}


def trip_point(path):
    """Both latch nodes at the unstable zero of the forcing current. ngspice's source current
    flows into the source, so it rises through zero where the latch pushes the node away from the
    forced level."""
    levels, columns = read_paired_waves(path, ("first", "second", "current"))
    current = columns["current"]
    found = []
    for index in range(1, len(levels)):
        if current[index - 1] < 0 <= current[index]:
            fraction = current[index - 1] / (current[index - 1] - current[index])
            found.append(tuple(column[index - 1] + fraction * (column[index] - column[index - 1])
                               for column in (levels, columns["second"])))
    if len(found) != 1:
        raise BenchError(f"{path}: {len(found)} unstable points of the latch, expected one")
    return found[0]


ADMITTANCE = ("real(first_first)", "imag(first_first)", "real(second_first)", "imag(second_first)",
              "real(first_second)", "imag(first_second)", "real(second_second)", "imag(second_second)")


def latch_tau(path, frequency):
    """gm/C of the latch pair from its two-port admittance at the trip point."""
    records = read_printed(path, ADMITTANCE)
    if len(records) != 1:
        raise BenchError(f"{path} holds {len(records)} admittance records, expected one")
    values = records[0]
    omega = 2 * math.pi * frequency
    # current driven into node i per volt on node j, the negative of the source current
    conductance = [[-values[0], -values[4]], [-values[2], -values[6]]]
    capacitance = [[-values[1] / omega, -values[5] / omega], [-values[3] / omega, -values[7] / omega]]
    return growth_tau(conductance, capacitance)


def growth_tau(conductance, capacitance):
    """1/s of the positive root of det(G + s C) = 0, the growth rate of the linearised pair."""
    (c11, c12), (c21, c22) = capacitance
    determinant = c11 * c22 - c12 * c21
    if c11 <= 0 or c22 <= 0 or determinant <= 0:
        raise BenchError(f"the latch capacitance matrix {capacitance} is not positive definite")
    inverse = [[c22 / determinant, -c12 / determinant], [-c21 / determinant, c11 / determinant]]
    matrix = [[-sum(inverse[row][k] * conductance[k][column] for k in range(2)) for column in range(2)]
              for row in range(2)]
    trace = matrix[0][0] + matrix[1][1]
    product = matrix[0][0] * matrix[1][1] - matrix[0][1] * matrix[1][0]
    discriminant = trace * trace - 4 * product
    if discriminant < 0:
        raise BenchError("the linearised latch has no real growth rate")
    rate = (trace + math.sqrt(discriminant)) / 2
    if rate <= 0:
        raise BenchError("the linearised latch does not regenerate at its trip point")
    return 1 / rate


def hand_ratio(tau, hand, cell):
    if not (math.isfinite(tau) and math.isfinite(hand) and tau > 0 and hand > 0):
        raise BenchError(f"{cell}: fitted tau {tau!r} s and C/gm {hand!r} s must both be positive")
    return tau / hand


# RUNS

class SimulationError(BenchError):
    pass


def simulate(folder, name, text):
    """One ngspice process. Its user init folder is the run's own, which holds no .spiceinit, so
    that the decks run the same under signoff, whose init selects HSPICE compatibility."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                              env=environment)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on the path") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines()
              if re.search(r"\berror\b|too small|singular", line, re.IGNORECASE)]
    if done.returncode != 0 or errors:
        first = errors[0] if errors else f"exit status {done.returncode}"
        raise SimulationError(f"ngspice failed in {folder / name}.sp: {first}")


def measure(cell, folder, header, sources, vdd):
    short = SHORT[cell]
    simulate(folder, "calibration", calibration_deck(cell, header, sources, vdd))
    unit = read_calibration(folder / "calibration.txt", vdd)
    step = LONGEST_STEP * unit

    simulate(folder, "sweep", sweep_deck(cell, header, sources, unit, vdd, step))
    sweeps = read_runs(folder / "sweep.txt")
    fits = {sign: fit_direction(runs, f"{short} {DIRECTIONS[sign]} sweep") for sign, runs in sweeps.items()}

    simulate(folder, "bisection", bisection_deck(cell, header, sources, unit, vdd, step, fits))
    bisections = read_runs(folder / "bisection.txt")
    checks = {sign: resolution(runs, fits[sign], f"{short} {DIRECTIONS[sign]} bisection")
              for sign, runs in bisections.items()}

    found = figures(short, fits, checks)
    if cell == SUBJECT:
        hand = hand_check(cell, folder, header, sources, vdd, unit)
        found[f"{short}_tau_gm_ns"] = 1e9 * hand
        found[f"{short}_tau_gm_ratio"] = hand_ratio(max(fit["tau"] for fit in fits.values()), hand, cell)
    return found


def hand_check(cell, folder, header, sources, vdd, unit):
    """gm/C of the latch pair at its trip point."""
    latch = sources.latch(cell)
    simulate(folder, "trip", trip_deck(cell, header, sources, vdd, latch))
    levels = trip_point(folder / "trip.txt")
    frequency = HAND_FREQUENCY / (2 * math.pi * unit)
    simulate(folder, "admittance", admittance_deck(cell, header, sources, latch, levels, frequency))
    return latch_tau(folder / "admittance.txt", frequency)


def figures(short, fits, checks):
    """Each direction's figures, and the worse of the two directions."""
    found = {}
    for sign, fit in fits.items():
        name = f"{short}_{DIRECTIONS[sign]}"
        found[f"{name}_tau_ns"] = 1e9 * fit["tau"]
        found[f"{name}_tw_ns"] = 1e9 * fit["window"]
        found[f"{name}_nominal_ns"] = 1e9 * fit["nominal"]
        found[f"{name}_setup_ns"] = 1e9 * fit["origin"]
        found[f"{name}_fit_error_pct"] = checks[sign]["error_pct"]
        for decade in checks[sign]["decades"]:
            found[f"{name}_decade{decade['power']}_delay_ns"] = 1e9 * decade["delay"]
    found[f"{short}_tau_ns"] = 1e9 * max(fit["tau"] for fit in fits.values())
    found[f"{short}_tw_ns"] = 1e9 * max(fit["window"] for fit in fits.values())
    found[f"{short}_fit_error_pct"] = max(check["error_pct"] for check in checks.values())
    return found


def main(arguments=None):
    parser = argparse.ArgumentParser(description="flop regeneration time constant and setup window")
    parser.add_argument("cells", nargs="+", help="flops to measure")
    options = parser.parse_args(arguments)
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set")
    unknown = [cell for cell in options.cells if cell not in SHORT]
    if unknown:
        raise BenchError(f"no short name for {', '.join(unknown)}")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is {os.environ['SIGNOFF_VDD']!r}, not a number") from None
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    sources = Sources(ROOT, os.environ["SIGNOFF_NETLIST"])

    with ThreadPoolExecutor(max_workers=SIMULTANEOUS) as pool:
        jobs = {cell: pool.submit(measure, cell, folder / SHORT[cell], header, sources, vdd)
                for cell in options.cells}
    found, failed = {}, {}
    for cell, job in jobs.items():
        try:
            found.update(job.result())
        except BenchError as error:
            failed[cell] = error

    # A reference whose runs do not yield its figures leaves them and the ratio out, so that only
    # the rows on them fail. A failed simulation, or any failure of the bench's own cell, fails
    # the bench.
    fatal = [error for cell, error in failed.items() if cell != REFERENCE or isinstance(error, SimulationError)]
    if fatal:
        raise fatal[0]
    for error in failed.values():
        print(f"syncff_tau: {error}", file=sys.stderr)
    subject, reference = SHORT[SUBJECT], SHORT[REFERENCE]
    if f"{subject}_tau_ns" in found and f"{reference}_tau_ns" in found:
        found[f"{subject}_tau_ratio"] = found[f"{subject}_tau_ns"] / found[f"{reference}_tau_ns"]

    # Stated rates pair the larger tau with the larger window of the two data edges.
    if f"{subject}_tau_ns" in found:
        for stages in RATE_STAGES:
            try:
                rate = syncff_rates.highest_rate(1e-9 * found[f"{subject}_tau_ns"],
                                                 1e-9 * found[f"{subject}_tw_ns"], stages)
            except syncff_rates.RateError as error:
                raise BenchError(f"{SUBJECT}: {error}") from None
            found[f"{subject}_rate_{stages}_stages_kbps"] = rate / 1e3
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"syncff_tau: {error}", file=sys.stderr)
        sys.exit(2)
