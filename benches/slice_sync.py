#!/usr/bin/env python3
"""Bit slice: four bsrep_4, each into a 1 mm shielded segment, ending in sync2_1.

Every cell is its extraction. The data come from an ideal source at the stated rates, CLK from an
ideal source at twice the data rate through a bsrep_1, and two sync2_1 share the end of the line,
each clocked at its own phase. A first run of the line alone finds where its high sags lowest and
its low rises highest after a source edge; a second run lands the CLK rises of one flop on the
first moment after every source edge and those of the other on the second. Each sync2_1 output is
read two CLK rises after its sample and set against the bit that was sent.
"""
import argparse
import bisect
import os
import re
import sys
from pathlib import Path

from spice_files import BenchError, crossings, read_paired_waves, run_deck, subcircuit_ports, supply, value_at

ROOT = Path(__file__).resolve().parent.parent
SEGMENT_FILE = "build/segment/segment_1000um.spice"
MERGED = {"bsrep_1": "build/extracted/bsrep_1_merged.spice", "bsrep_4": "build/extracted/bsrep_4_merged.spice"}
WELLS = "build/gds/{cell}_wells.spice"
STAGES = 4
CELL = "sync2_1"

# STATED RATES
# The datasheet's stated rates of sync2_1 (section "syncff_1 and sync2_1", "Stated rates"), by
# process and supply, for ss at -40 C and tt at 25 C. Every corner runs the ss rate; tt and ff at
# 25 C also run the tt rate. At -40 C tt and ff devices are slower than tt at 25 C, so the tt
# rate is not theirs.
STATED = {("ss", 0.5): 6.32e3, ("ss", 0.35): 415.0, ("tt", 0.5): 606e3, ("tt", 0.35): 84.9e3}
PROCESSES = ("ss", "tt", "ff")
TT_RATE_AT = {("tt", 25.0), ("ff", 25.0)}

# PATTERN
# A long low, eight ones after it and eight zeros after those, then single and double bits. Two
# last low bits let sync2_1 show the last one. Reads are judged after the lead low.
LEAD = 8
PATTERN = [0] * LEAD + [1] * 8 + [0] * 8 + [1, 0, 1, 1, 0, 0, 1, 0] + [0, 0]

# Source edges take a thousandth of a bit. Gear integration with a charge tolerance far below the
# nodes' charge sets the step; trapezoidal steps of a 2000th of a bit rang at ff, 25 C, 0.35 V, and
# the step's limit of a 200th of a bit found the lowest high within 0.01 VDD of a run at a 4000th.
EDGE = 1e-3
STEPS_PER_BIT = 200
OPTIONS = "method=gear chgtol=1e-18"

# A read whose sample lies within this many clock-to-Q delays of the first flop of the line's
# crossing of VDD/2 is not judged, since the flop may take either bit there; the worst moments are
# sought past the same guard after each crossing.
GUARD_CLOCK_TO_Q = 3

# The pattern gives each flop about 50 reads past the lead low.
MIN_JUDGED = 30

# The D threshold of the first flop: D swept at DC with CLK low, so that the master is open, and read
# where the master's input node crosses VDD/2.
THRESHOLD_STEPS = 200
MASTER_NODE = "xfirst_m1"
FIRST_Q = "mid"

# The CLK path runs this many clock periods with D held high. The bsrep_1's delay is read on the
# last rise, and the first flop's clock-to-Q on the first. The first flop's slave holds either bit
# at the operating point, so the run sets its input node low there.
CLOCK_PERIODS = 6
SLAVE_NODE = "xfirst_s1"

COLUMNS = ("vpwr", "a", "x4", "clka", "clkb", "qa", "qb")
LINE_COLUMNS = ("vpwr", "a", "x4")


def source_edges(bits, bit_time):
    """Times and directions of the source's edges, which start at the bit boundaries."""
    edges = []
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            edges.append((index * bit_time, 1 if bits[index] else -1))
    return edges


# NETLISTS

class Sources:
    """sync2_1 from signoff's netlist; bsrep_1 and bsrep_4 merged, as the configuration signs them off."""

    def __init__(self, root, netlist):
        self.root = Path(root)
        self.netlist = Path(netlist)
        if not self.netlist.is_file():
            raise BenchError(f"{self.netlist} is missing")
        self.ports = {CELL: self.find(self.netlist, CELL)}
        self.files = [self.netlist]
        for cell, relative in MERGED.items():
            path = self.root / relative
            self.ports[cell] = self.find(path, cell)
            self.files.append(path)
            wells = self.root / WELLS.format(cell=cell)
            self.find(wells, f"{cell}_wells")
            self.files.append(wells)
        self.segment = self.root / SEGMENT_FILE
        self.find(self.segment, "segment_1000um")
        self.files.append(self.segment)

    @staticmethod
    def find(path, cell):
        if not path.is_file():
            raise BenchError(f"{path} is missing")
        ports = subcircuit_ports(path.read_text(errors="replace"), cell)
        if not ports:
            raise BenchError(f"{path} has no subcircuit {cell}")
        return ports

    def instance(self, name, cell, nodes):
        """An instance line, with the ports named A, X, D, CLK, Q and the supplies mapped by name."""
        words = []
        for port in self.ports[cell]:
            key = port.upper()
            if key in ("VPWR", "VPB"):
                words.append("vpwr")
            elif key in ("VGND", "VNB"):
                words.append("0")
            elif key in nodes:
                words.append(nodes[key])
            else:
                raise BenchError(f"port {port} of {cell} has no place in the slice")
        return f"{name} {' '.join(words)} {cell}"


def pwl(points):
    return " ".join(f"{time:.12g} {value:.9g}" for time, value in points)


def data_points(bits, bit_time, vdd):
    points = [(0.0, vdd if bits[0] else 0.0)]
    for moment, direction in source_edges(bits, bit_time):
        old, new = (0.0, vdd) if direction > 0 else (vdd, 0.0)
        points += [(moment, old), (moment + EDGE * bit_time, new)]
    return points


def clock_points(phase, bit_time, stop, vdd):
    """CLK rises at phase bits after each half-bit boundary and falls a quarter bit later."""
    period = bit_time / 2
    first = (phase % 0.5) * bit_time
    edge = EDGE * bit_time
    points = [(0.0, 0.0)]
    start = first
    while start + period / 2 + edge < stop:
        points += [(start, 0.0), (start + edge, vdd), (start + period / 2, vdd),
                   (start + period / 2 + edge, 0.0)]
        start += period
    return points


def slice_deck(header, sources, bits, bit_time, phases, vdd):
    """The line, and a bsrep_1 and a sync2_1 for each phase; without phases both flops hold CLK low."""
    stop = len(bits) * bit_time
    lines = [f"slice_sync, four bsrep_4 on 1 mm into sync2_1, {1 / bit_time:.6g} b/s",
             f".include {header}"] + [f".include {path}" for path in sources.files]
    lines += [f".option {OPTIONS}", "vpwr vpwr 0 {vdd}", f"va a 0 pwl({pwl(data_points(bits, bit_time, vdd))})"]
    for stage in range(1, STAGES + 1):
        given = "a" if stage == 1 else f"a{stage}"
        taken = "x4" if stage == STAGES else f"a{stage + 1}"
        lines.append(sources.instance(f"xrep{stage}", "bsrep_4", {"A": given, "X": f"y{stage}"}))
        lines.append(f"xrep{stage}_wells 0 xrep{stage}.va xrep{stage}.vbp bsrep_4_wells")
        lines.append(f"xwire{stage} y{stage} {taken} 0 segment_1000um")
    for name, phase in zip("ab", phases or (None, None)):
        if phase is None:
            lines.append(f"vclk{name} clk{name} 0 0")
        else:
            lines.append(f"vclk{name} clk{name}0 0 pwl({pwl(clock_points(phase, bit_time, stop, vdd))})")
            lines.append(sources.instance(f"xclk{name}", "bsrep_1", {"A": f"clk{name}0", "X": f"clk{name}"}))
            lines.append(f"xclk{name}_wells 0 xclk{name}.va xclk{name}.vbp bsrep_1_wells")
        lines.append(sources.instance(f"xsync{name}", CELL, {"CLK": f"clk{name}", "D": "x4", "Q": f"q{name}"}))
        lines.append(f"cq{name} q{name} 0 5f")
    step = bit_time / STEPS_PER_BIT
    columns = COLUMNS if phases else LINE_COLUMNS
    lines += [".save " + " ".join(f"v({name})" for name in columns),
              f".tran {step:.6g} {stop:.12g} 0 {step:.6g}", ".control", "set num_threads=1", "run",
              "wrdata slice.txt " + " ".join(f"v({name})" for name in columns), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def clock_deck(header, sources, bit_time, vdd):
    """The CLK path alone for a few periods: the ideal source, a bsrep_1 and a sync2_1 with D high."""
    stop = CLOCK_PERIODS * bit_time / 2
    return "\n".join([
        "slice_sync, CLK through a bsrep_1 into sync2_1",
        f".include {header}"] + [f".include {path}" for path in sources.files] + [
        f".option {OPTIONS}", "vpwr vpwr 0 {vdd}", "vd d 0 {vdd}",
        f"vclk clka0 0 pwl({pwl(clock_points(0.0, bit_time, stop, vdd))})",
        sources.instance("xclk", "bsrep_1", {"A": "clka0", "X": "clka"}),
        "xclk_wells 0 xclk.va xclk.vbp bsrep_1_wells",
        sources.instance("xsync", CELL, {"CLK": "clka", "D": "d", "Q": "q"}),
        f".ic v(xsync.{SLAVE_NODE})=0",
        f".tran {bit_time / STEPS_PER_BIT:.6g} {stop:.12g} 0 {bit_time / STEPS_PER_BIT:.6g}",
        ".control", "set num_threads=1", "run", f"wrdata clock.txt v(vpwr) v(clka) v(xsync.{FIRST_Q})", ".endc", ".end"]) + "\n"


def check_clock_log(log):
    """ngspice only warns where an initial condition names no node."""
    if re.search(r"IC on non-existent node", log, re.IGNORECASE):
        raise BenchError(f"the clock run found no node {SLAVE_NODE} to start low")


def threshold_deck(header, sources, vdd):
    step = vdd / THRESHOLD_STEPS
    return "\n".join([
        "slice_sync, D threshold of sync2_1's first flop with its master open",
        f".include {header}", f".include {sources.netlist}",
        "vpwr vpwr 0 {vdd}", "vclk clk 0 0", "vd d 0 0",
        sources.instance("xsync", CELL, {"CLK": "clk", "D": "d", "Q": "q"}),
        ".control", "set num_threads=1", f"dc vd 0 {vdd:.9g} {step:.6g}",
        f"meas dc threshold when v(xsync.{MASTER_NODE})={vdd / 2:.9g}",
        "echo threshold_v = $&threshold", ".endc", ".end"]) + "\n"


def read_threshold(log, vdd):
    values = [line.split("=", 1)[1].strip() for line in log.splitlines() if line.startswith("threshold_v =")]
    if len(values) != 1:
        raise BenchError("the threshold run printed no threshold")
    try:
        value = float(values[0])
    except ValueError:
        raise BenchError(f"the threshold run printed {values[0]!r}") from None
    if not 0 < value < vdd:
        raise BenchError(f"the threshold {value:g} V lies outside the supply")
    return value / vdd


# ANALYSIS

def arrivals(time, line, edges, vdd):
    """For each source edge, the line's first crossing of VDD/2 in its direction before the next edge."""
    found = crossings(time, line, vdd / 2)
    result = []
    for index, (moment, direction) in enumerate(edges):
        stop = edges[index + 1][0] if index + 1 < len(edges) else time[-1]
        hits = [at for at, sense in found if moment <= at < stop and sense == direction]
        result.append(hits[0] if hits else None)
    return result


def levels(time, line, bits, bit_time, vdd, guard):
    """The lowest level of the line inside runs of ones and the highest inside runs of zeros, past
    each edge's arrival, its peak and the guard (in bits) after the arrival, with the time of each
    after its source edge, in bits.

    A run ends where the next source edge starts, since the line cannot move before it."""
    edges = source_edges(bits, bit_time)
    arrived = arrivals(time, line, edges, vdd)
    if any(moment is None for moment in arrived):
        lost = sum(moment is None for moment in arrived)
        raise BenchError(f"{lost} source edges never reach the end of the line")
    worst = {1: (float("inf"), None), -1: (float("-inf"), None)}
    for index, ((start, direction), moment) in enumerate(zip(edges, arrived)):
        stop = edges[index + 1][0] if index + 1 < len(edges) else time[-1]
        position = bisect.bisect_left(time, moment)
        # The peak: the line goes on moving in the edge's direction until it turns.
        while position + 1 < len(time) and time[position + 1] < stop and \
                (line[position + 1] - line[position]) * direction >= 0:
            position += 1
        position = max(position, bisect.bisect_left(time, moment + guard * bit_time))
        for i in range(position, len(time)):
            if time[i] >= stop:
                break
            value = line[i]
            if direction > 0 and value < worst[1][0]:
                worst[1] = (value, (time[i] - start) / bit_time)
            if direction < 0 and value > worst[-1][0]:
                worst[-1] = (value, (time[i] - start) / bit_time)
    if worst[1][1] is None or worst[-1][1] is None:
        raise BenchError("the pattern left no run of ones or of zeros to read")
    return worst[1][0] / vdd, worst[1][1], worst[-1][0] / vdd, worst[-1][1]


def judge(time, columns, bits, bit_time, vdd, clock, output, guard):
    """Wrong reads of one sync2_1 and the number of reads judged.

    D is sampled at each rise of the flop's CLK pin and shows at Q two rises later; Q is read where
    the next rise after that starts, before it can move Q."""
    line = columns["x4"]
    edges = source_edges(bits, bit_time)
    arrived = arrivals(time, line, edges, vdd)
    rises = [moment for moment, sense in crossings(time, columns[clock], vdd / 2) if sense > 0]
    starts = [moment for moment, sense in crossings(time, columns[clock], 0.1 * vdd) if sense > 0]
    if len(rises) < 4 or len(starts) < len(rises):
        raise BenchError(f"{clock} rises {len(rises)} times")
    wrong = 0
    judged = 0
    settled = LEAD * bit_time
    for index in range(len(rises) - 2):
        sample = rises[index]
        if sample < settled:
            continue
        if any(moment is not None and abs(sample - moment) < guard * bit_time for moment in arrived):
            continue
        last = [moment for moment in arrived if moment is not None and moment <= sample]
        # The bit on the line: that of the last edge that arrived, or the lead low.
        if last:
            edge = arrived.index(last[-1])
            expected = edges[edge][1] > 0
        else:
            expected = bool(bits[0])
        read_at = starts[index + 2] if index + 2 < len(starts) else None
        if read_at is None:
            break
        got = value_at(time, columns[output], read_at) > vdd / 2
        judged += 1
        wrong += got != expected
    return wrong, judged


def phases_for(high_at, low_at, clock_delay):
    """Source phases, in bits, that land the flops' CLK rises at the two worst moments."""
    return tuple((moment - clock_delay) % 0.5 for moment in (high_at, low_at))


def clock_path(time, columns, bit_time, vdd):
    """Delay of the bsrep_1 from the ideal CLK source's last rise to the flop's CLK pin, and the
    first flop's clock-to-Q from the first rise at that pin, both in bits."""
    rises = [moment for moment, sense in crossings(time, columns["clka"], vdd / 2) if sense > 0]
    if len(rises) < CLOCK_PERIODS - 1:
        raise BenchError(f"the CLK pin rises {len(rises)} times in {CLOCK_PERIODS} periods")
    period = bit_time / 2
    source = round((rises[-1] - EDGE * bit_time / 2) / period) * period + EDGE * bit_time / 2
    outputs = [moment for moment, sense in crossings(time, columns["mid"], vdd / 2) if sense > 0]
    if not outputs or not rises[0] < outputs[0] < rises[1]:
        raise BenchError("the first flop did not take D high at the first CLK rise")
    return (rises[-1] - source) / bit_time, (outputs[0] - rises[0]) / bit_time


def run_rate(folder, header, sources, vdd, rate):
    bit_time = 1 / rate
    bits = PATTERN
    tag = f"{rate:.6g}"
    check_clock_log(run_deck(folder / f"clock_{tag}", "clock", clock_deck(header, sources, bit_time, vdd)))
    time, columns = read_paired_waves(folder / f"clock_{tag}" / "clock.txt", ("vpwr", "clka", "mid"))
    delay, clock_to_q = clock_path(time, columns, bit_time, vdd)
    guard = GUARD_CLOCK_TO_Q * clock_to_q

    run_deck(folder / f"line_{tag}", "slice", slice_deck(header, sources, bits, bit_time, (), vdd))
    time, columns = read_paired_waves(folder / f"line_{tag}" / "slice.txt", LINE_COLUMNS)
    if abs(supply(columns) - vdd) > 1e-3 * vdd:
        raise BenchError(f"the supply is {supply(columns):g} V, not {vdd:g} V")
    high, high_at, low, low_at = levels(time, columns["x4"], bits, bit_time, vdd, guard)

    phases = phases_for(high_at, low_at, delay)
    run_deck(folder / f"worst_{tag}", "slice", slice_deck(header, sources, bits, bit_time, phases, vdd))
    time, columns = read_paired_waves(folder / f"worst_{tag}" / "slice.txt", COLUMNS)
    wrong = 0
    judged = []
    for clock, output in (("clka", "qa"), ("clkb", "qb")):
        count, seen = judge(time, columns, bits, bit_time, vdd, clock, output, guard)
        wrong += count
        judged.append(seen)
    if min(judged) < MIN_JUDGED:
        raise BenchError(f"at {tag} b/s a flop had {min(judged)} judged reads, at least {MIN_JUDGED} needed")
    print(f"* {tag} b/s: {wrong} wrong reads of {sum(judged)}; lowest high {high:.4f} VDD at "
          f"{high_at:.5f} bit, highest low {low:.4f} VDD at {low_at:.5f} bit, past {guard:.5f} bit "
          f"after each crossing; CLK through bsrep_1 {delay:.5f} bit", file=sys.stderr)
    return wrong, high, low


def rates_for(process, temp, vdd):
    if process not in PROCESSES:
        raise BenchError(f"no stated rate applies to process {process}")
    rates = []
    for slower in ("ss", "tt") if (process, float(temp)) in TT_RATE_AT else ("ss",):
        key = (slower, round(vdd, 3))
        if key not in STATED:
            raise BenchError(f"no stated rate at {slower}, {vdd:g} V")
        rates.append(STATED[key])
    return rates


def main(arguments=None):
    argparse.ArgumentParser(description=__doc__.splitlines()[0]).parse_args(arguments)
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_PROCESS",
                 "SIGNOFF_TEMP"):
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    sources = Sources(ROOT, os.environ["SIGNOFF_NETLIST"])
    try:
        temp = float(os.environ["SIGNOFF_TEMP"])
    except ValueError:
        raise BenchError(f"SIGNOFF_TEMP is {os.environ['SIGNOFF_TEMP']!r}") from None
    rates = rates_for(os.environ["SIGNOFF_PROCESS"], temp, vdd)

    threshold = read_threshold(run_deck(folder / "threshold", "threshold", threshold_deck(header, sources, vdd)), vdd)
    wrong = 0
    highs = []
    lows = []
    for rate in rates:
        count, high, low = run_rate(folder, header, sources, vdd, rate)
        wrong += count
        highs.append(high)
        lows.append(low)
    print(f"wrong_reads = {wrong}")
    print(f"lowest_high_vdd = {min(highs):.6g}")
    print(f"highest_low_vdd = {max(lows):.6g}")
    print(f"d_threshold_vdd = {threshold:.6g}")
    print(f"high_margin_vdd = {min(highs) - threshold:.6g}")
    print(f"low_margin_vdd = {threshold - max(lows):.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"slice_sync: {error}", file=sys.stderr)
        sys.exit(1)
