import os
import re
import statistics
import subprocess
import time
from bisect import bisect_left
from dataclasses import dataclass, field
from pathlib import Path

from . import config, indices, measure, spice
from .errors import CharError

# CONSTRAINT DEFINITION
# Setup, hold and minimum pulse width are each the least at which the clock-to-Q delay of the edge
# that shows the stored bit grows by no more than PUSH_OUT over its delay with D long settled.
# 10% lies well past the noise of the delay and well short of the loss of the bit.
PUSH_OUT = 0.10
BISECTIONS = 9

# Q must lie this close to its old rail just before the measured clock edge, as a share of VDD
STARTED = 0.1

# Least simulated steps over the settling time after each edge
STEPS_PER_SETTLE = 10

# Transient accuracy. ngspice's own truncation tolerance already holds the delay tables within 2%
# of the runs at trtol 0.15 that the combinational tables take, at a third of the steps. The
# bisection only compares runs of one point with each other. At reltol 3e-3 its runs take half the
# time of runs at 1e-3, and the 10% point moves by about 2% of the clock-to-Q delay.
DELAY_TRANSIENT = "method=gear reltol=1e-4 chgtol=1e-16"
CONSTRAINT_TRANSIENT = "method=gear reltol=3e-3 chgtol=1e-16"

READY = "session ready"

# A held state's operating point starts from the node voltages that its run ended with, for the
# nodes within this share of VDD of a rail
NODESET_RAIL = 0.05

# Held states by (CLK, D, Q)
STATES = tuple((clock, data, out) for clock in (0, 1) for data in (0, 1) for out in (0, 1))


# STIMULUS

@dataclass(frozen=True)
class Edge:
    pin: str            # "clock" or "data"
    at: float           # s, where it crosses 50%
    slew: float         # s, 20% to 80%
    rising: bool

    @property
    def duration(self):
        return self.slew / measure.RAMP_SHARE

    @property
    def begin(self):
        return self.at - self.duration / 2

    @property
    def end(self):
        return self.at + self.duration / 2


def pwl(start, edges, vdd):
    """Corners of a waveform from a level (0 or 1) through straight ramps, clipped at the rails, so
    that a pulse shorter than its ramps stays short of the far rail."""
    edges = sorted(edges, key=lambda edge: edge.at)
    level = start
    for edge in edges:
        if edge.rising == bool(level):
            raise CharError(f"a {'rising' if edge.rising else 'falling'} edge at {edge.at:.4g} s "
                            f"follows level {level}")
        if edge.begin < 0:
            raise CharError(f"an edge at {edge.at:.4g} s begins before the run")
        level = 1 - level

    def share(moment):
        total = start
        for edge in edges:
            progress = min(max((moment - edge.begin) / edge.duration, 0.0), 1.0)
            total += progress if edge.rising else -progress
        return round(min(max(total, 0.0), 1.0), 12)

    moments = sorted({0.0, *(edge.begin for edge in edges), *(edge.end for edge in edges)})
    points = [(moment, share(moment) * vdd) for moment in moments]
    points.append((1e3, points[-1][1]))
    return points


@dataclass
class Trial:
    file: str
    levels: dict            # "clock" and "data" at the operating point
    edges: tuple
    load: float             # F on Q
    stop: float
    settle: float
    marks: dict             # edges to measure, by name
    shows: dict             # Q after each measured clock edge, by its mark
    save_from: float = 0.0

    def following(self, edge):
        """Where the window of an edge ends: shortly before the next edge's ramp, whose first step
        the sampling would smear back, or at the end of the run."""
        later = [other.begin - self.settle / 50 for other in self.edges if other.begin > edge.begin]
        return min(later, default=self.stop)


class Timeline:
    """Edges one after another, each ramp followed by the settling time."""

    def __init__(self, settle, quick, clock, data):
        self.settle, self.quick = settle, quick
        self.levels = {"clock": clock, "data": data}
        self.start = dict(self.levels)
        self.edges = []
        self.marks, self.shows = {}, {}
        self.now = settle / 4

    def place(self, edge):
        self.edges.append(edge)
        self.levels[edge.pin] = int(edge.rising)
        self.now = max(self.now, edge.end + self.settle)
        return edge

    def add(self, *pins, slew=None, mark=None, shows=None):
        """Edges of the pins, together, the first of which is returned and may be marked."""
        slew = slew or self.quick
        at = self.now + slew / measure.RAMP_SHARE / 2
        edges = [self.place(Edge(pin, at, slew, not self.levels[pin])) for pin in pins]
        if mark:
            self.marks[mark] = edges[0]
        if shows is not None:
            self.shows[mark] = shows
        return edges[0]

    def store(self, stages):
        """From the operating point with CLK low, rising edges enough for every stage to hold D.
        CLK ends high."""
        self.add("clock")
        for _ in range(stages - 1):
            self.add("clock")
            self.add("clock")

    def advance(self, stages):
        """Pulses that carry D through every stage but the last. CLK ends low."""
        for _ in range(stages - 1):
            self.add("clock")
            self.add("clock")

    def trial(self, file, load, save_from=0.0):
        return Trial(file, dict(self.start), tuple(self.edges), load, self.now, self.settle,
                     dict(self.marks), dict(self.shows), max(save_from, 0.0))


def delay_trial(flop, settle, quick, slew, load, file, idle=False):
    """Q rises and then falls, each at a measured clock edge. With idle, each is followed by the
    clock's fall and rise at the same transition, which leave Q, and by D moving while CLK is high."""
    line = Timeline(settle, quick, clock=0, data=0)
    line.store(flop.stages)
    for bit, name in ((1, "rise"), (0, "fall")):
        if idle and bit == 0:
            line.add("clock")
        else:
            line.add("clock", "data", mark=f"data_{name}" if bit == 1 else None)
        line.advance(flop.stages)
        line.add("clock", slew=slew, mark=name, shows=bit)
        if idle:
            line.add("clock", slew=slew, mark=f"idle_fall_{name}")
            line.add("clock", slew=slew, mark=f"idle_rise_{name}")
            line.add("data", mark=f"late_{name}")
    return line.trial(file, load)


def state_trial(flop, settle, quick, state, file):
    """A run that ends in a held state (CLK, D, Q), for its leakage."""
    clock, data, out = state
    line = Timeline(settle, quick, clock=0, data=out)
    line.store(flop.stages)
    if not clock:
        line.add("clock")
    if data != out:
        line.add("data")
    return line.trial(file, indices.LOADS_PF[0] * 1e-12)


def reach(settle, data_slew, clock_slew):
    """How far D may move either side of the capturing clock edge in a setup or hold trial."""
    return settle / 2 + (data_slew + clock_slew) / measure.RAMP_SHARE / 2


def width_reach(settle, clock_slew):
    return settle / 2 + clock_slew / measure.RAMP_SHARE


def observe(line, flop, capture, clock_slew, expected):
    """Marks the clock edge at which Q shows the bit that capture stored."""
    observed = capture
    for _ in range(flop.stages - 1):
        line.add("clock")
        observed = line.add("clock", slew=clock_slew)
    line.marks["observed"], line.shows["observed"] = observed, expected
    return observed


def capture_trial(flop, settle, quick, data_slew, clock_slew, load, rising, gap, file, setup):
    """D moves gap before the capturing clock edge (setup), to the level that Q must then show, or
    gap after it (hold), away from the level that Q must then show."""
    expected = int(rising) if setup else 1 - int(rising)
    line = Timeline(settle, quick, clock=0, data=1 - int(rising) if setup else int(rising))
    line.store(flop.stages)
    if setup:
        line.add("clock")
    else:
        line.add("clock", "data")
    span = reach(settle, data_slew, clock_slew)
    data_duration = data_slew / measure.RAMP_SHARE
    capture_at = line.now + span + data_duration / 2
    capture = Edge("clock", capture_at, clock_slew, True)
    line.place(capture)
    line.place(Edge("data", capture_at - gap if setup else capture_at + gap, data_slew, rising))
    line.now = max(line.now, capture_at + span + data_duration / 2 + settle)
    observed = observe(line, flop, capture, clock_slew, expected)
    return line.trial(file, load, observed.begin - settle / 4)


def pulse_trial(flop, settle, quick, clock_slew, load, high, rising, width, file):
    """A high pulse whose rising edge moves Q, or a low pulse whose closing rising edge does."""
    expected = int(rising)
    line = Timeline(settle, quick, clock=0, data=1 - expected)
    duration = clock_slew / measure.RAMP_SHARE
    span = width_reach(settle, clock_slew)
    line.store(flop.stages)
    if high:
        line.add("clock", "data")
        line.advance(flop.stages)
        rise_at = line.now + duration / 2
        observed = line.place(Edge("clock", rise_at, clock_slew, True))
        line.place(Edge("clock", rise_at + width, clock_slew, False))
    else:
        line.add("data")
        for _ in range(flop.stages - 1):
            line.add("clock")
            line.add("clock")
        rise_at = line.now + span + duration / 2
        line.place(Edge("clock", rise_at - width, clock_slew, False))
        observed = line.place(Edge("clock", rise_at, clock_slew, True))
    line.now = max(line.now, rise_at + span + duration / 2 + settle)
    line.marks["observed"], line.shows["observed"] = observed, expected
    return line.trial(file, load, observed.begin - settle / 4 - width)


# NGSPICE IN PIPE MODE

def columns(flop):
    clock, data, output = (pin.lower() for pin in (flop.clock, flop.data, flop.output))
    return (f"v({clock})", f"v({data})", f"v({output})", f"i(v{clock})", f"i(v{data})", "i(vvpwr)", "i(vvgnd)")


def commands(flop, trial, vdd, nodes=None):
    clock, data = flop.clock.lower(), flop.data.lower()
    step = trial.settle / STEPS_PER_SETTLE
    lines = []
    for pin, node in (("clock", clock), ("data", data)):
        edges = [edge for edge in trial.edges if edge.pin == pin]
        corners = " ".join(f"{value:.12g}" for point in pwl(trial.levels[pin], edges, vdd) for value in point)
        lines.append(f"alter @v{node}[pwl] = [ {corners} ]")
    lines += [
        f"alter cload = {trial.load:.6g}",
        f"tran {step / 10:.6g} {trial.stop:.12g} {trial.save_from:.12g} {step:.6g}",
        f"wrdata {trial.file} {' '.join(columns(flop))}",
    ]
    if nodes:
        lines.append(f"wrnodev {nodes}")
    return lines + ["destroy all"]


class Session:
    """One ngspice process for a whole table, fed trial by trial, so that a bisection can choose
    each trial from the last ones."""

    def __init__(self, folder, deck):
        self.folder = Path(folder)
        self.log_path = self.folder / "table.log"
        self.log = open(self.log_path, "w")
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        self.process = subprocess.Popen(["ngspice", "-p", Path(deck).name], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, env=environment)
        self.count = 0
        self.wait_for(READY)

    def __enter__(self):
        return self

    def __exit__(self, kind, error, trace):
        if error is None:
            self.close()
        else:
            self.process.kill()
            self.process.wait()
            self.log.close()

    def wait_for(self, marker):
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                spice.check_log(lines, self.log_path)
                return
            lines.append(line)
        self.log.flush()
        code = self.process.wait()
        spice.check_log(lines, self.log_path)
        raise CharError(f"ngspice stopped with exit code {code} before it finished; see {self.log_path}")

    def run(self, flop, trials, vdd, nodes=()):
        for trial, written in zip(trials, list(nodes) + [None] * (len(trials) - len(nodes))):
            (self.folder / trial.file).unlink(missing_ok=True)
            self.count += 1
            marker = f"trial {self.count} done"
            self.process.stdin.write("\n".join(commands(flop, trial, vdd, written) + [f"echo {marker}", ""]))
            self.process.stdin.flush()
            self.wait_for(marker)

    def close(self):
        self.process.stdin.write("quit\n")
        self.process.stdin.close()
        for line in self.process.stdout:
            self.log.write(line)
        code = self.process.wait()
        self.log.close()
        if code != 0:
            raise CharError(f"ngspice exited with {code}; see {self.log_path}")


def fresh_folder(folder):
    folder.mkdir(parents=True, exist_ok=True)
    for old in (*folder.glob("*.txt"), *folder.glob("*.nodes")):
        old.unlink()
    spice.startup(folder)
    return folder


def open_session(setup, corner, flop, folder, pdk_root, title, transient):
    deck = fresh_folder(folder) / "table.sp"
    deck.write_text(spice.session_deck(title, corner, setup.options, pdk_root, config.netlist(setup, flop.name),
                                       flop, setup.fixtures.get(flop.name, ""), columns(flop), READY, transient))
    return Session(folder, deck)


# MEASUREMENT

class Unsettled(CharError):
    pass


def value_at(time, values, moment):
    index = bisect_left(time, moment)
    if index <= 0:
        return values[0]
    if index >= len(time):
        return values[-1]
    left, right = time[index - 1], time[index]
    share = (moment - left) / (right - left) if right > left else 1.0
    return values[index - 1] + (values[index] - values[index - 1]) * share


def shown_delay(time, found, flop, vdd, edge, expected, where, end=None):
    """The clock edge's 50% point to Q's last 50% crossing towards the bit before end, or None
    where Q does not end within 2% of that rail there."""
    out = found[columns(flop)[2]]
    if edge.begin < time[0]:
        raise CharError(f"{where}: the waveform starts after the measured edge")
    before = value_at(time, out, edge.begin)
    old_rail = vdd * (1 - expected)
    if abs(before - old_rail) > STARTED * vdd:
        raise CharError(f"{where}: Q is at {before:.4g} V before the measured clock edge, not within "
                        f"{STARTED:.0%} of {old_rail:g} V, so the trial did not store the bit it expects")
    end = time[-1] if end is None else end
    if abs(value_at(time, out, end) - vdd * expected) > measure.SETTLED * vdd:
        return None
    inside = [index for index, moment in enumerate(time) if edge.begin <= moment <= end]
    crossed = measure.crossing([time[index] for index in inside], [out[index] for index in inside],
                               vdd / 2, bool(expected), last=True)
    return None if crossed is None else crossed - edge.at


def passes(delay, reference):
    return delay is not None and delay <= (1 + PUSH_OUT) * reference


@dataclass
class Window:
    energy: float           # J from VPWR beyond its static power before and after the edge's 50% point
    tail: float             # J from VPWR over the window's last quarter beyond its final power
    charges: dict           # C into the clock and data pins
    out_end: float          # V of Q at the window's end


def window(time, found, flop, vdd, edge, end):
    _, _, out, clock_i, data_i, supply_i, _ = (found[name] for name in columns(flop))
    start = edge.begin
    supply = [-vdd * value for value in supply_i]
    before, after = value_at(time, supply, start), value_at(time, supply, end)
    energy = measure.integral(time, supply, start, end) - before * (edge.at - start) - after * (end - edge.at)
    quarter = end - (end - start) / 4
    tail = measure.integral(time, supply, quarter, end) - after * (end - quarter)
    charges = {"clock": -measure.integral(time, clock_i, start, end),
               "data": -measure.integral(time, data_i, start, end)}
    return Window(energy, tail, charges, value_at(time, out, end))


@dataclass
class Point:
    delay: float
    transition: float
    energy: float           # J of the measured edge, the load's CV2 not taken off


def edge_point(time, found, flop, vdd, trial, name, where):
    """Delay, transition and energy of a measured clock edge of a delay trial."""
    edge, expected = trial.marks[name], trial.shows[name]
    rising = bool(expected)
    end = trial.following(edge)
    out = found[columns(flop)[2]]
    if abs(value_at(time, out, end) - vdd * expected) > measure.SETTLED * vdd:
        raise Unsettled(f"{where}: Q is at {value_at(time, out, end):.4g} V before the next edge, not within "
                        f"{measure.SETTLED:.0%} of its rail; the run is too short")
    clock_mid = measure.crossing(time, found[columns(flop)[0]], vdd / 2, True, after=edge.begin)
    if clock_mid is None or clock_mid > end:
        raise CharError(f"{where}: the clock never crosses 50% of VDD at the measured edge")
    shown = shown_delay(time, found, flop, vdd, edge, expected, where, end)
    if shown is None:
        raise CharError(f"{where}: Q never reaches its rail after the measured edge")
    inside = [index for index, moment in enumerate(time) if edge.begin <= moment <= end]
    window_time = [time[index] for index in inside]
    window_out = [out[index] for index in inside]
    if measure.crossing(window_time, window_out, vdd / 2, not rising, after=clock_mid) is not None:
        raise CharError(f"{where}: Q crosses 50% of VDD both ways after the measured edge")
    first, second = (measure.SLEW_LOWER, measure.SLEW_UPPER) if rising else (measure.SLEW_UPPER, measure.SLEW_LOWER)
    lower = measure.crossing(window_time, window_out, first * vdd, rising, last=True)
    upper = measure.crossing(window_time, window_out, second * vdd, rising, last=True)
    if lower is None or upper is None or upper <= lower:
        raise CharError(f"{where}: no {measure.SLEW_LOWER:.0%} to {measure.SLEW_UPPER:.0%} transition of Q")
    energy = window(time, found, flop, vdd, edge, end).energy
    return Point(shown + edge.at - clock_mid, upper - lower, energy)


def windows(time, found, flop, vdd, trial, where):
    """Every marked edge's window, each settled: Q at its rail and the supply's power levelled."""
    result = {}
    level = 0
    for name, edge in sorted(trial.marks.items(), key=lambda item: item[1].at):
        level = trial.shows.get(name, level)
        item = window(time, found, flop, vdd, edge, trial.following(edge))
        if abs(item.tail) > measure.ENERGY_SETTLED * max(abs(item.energy), measure.LEAST_ENERGY):
            raise Unsettled(f"{where} {name}: the supply still draws {item.tail:.3g} J over the last quarter of "
                            "its window beyond its final level; the run is too short")
        if abs(item.out_end - vdd * level) > measure.SETTLED * vdd:
            raise Unsettled(f"{where} {name}: Q is at {item.out_end:.4g} V at the end of its window; "
                            "the run is too short")
        result[name] = item
    return result


# LEAKAGE

def leakage_deck(title, corner, options, pdk_root, netlist, flop, fixture, held):
    """Every held state as its own copy of the cell, from the node voltages that its run ended with,
    at one operating point. held gives (state, the run's node file text)."""
    clock, data, output = (pin.lower() for pin in (flop.clock, flop.data, flop.output))
    lines = spice.header(title, corner, options, pdk_root)
    lines.append(f".include {netlist}")
    text = netlist.read_text()
    prints = []
    for index, (state, nodes) in enumerate(held):
        lines += [f".subckt state{index}", spice.instance(flop.name, spice.subcircuit_ports(text, flop.name), flop),
                  *spice.fixture_lines(fixture), "vvgnd vgnd 0 0", f"vvpwr vpwr 0 {corner.vdd:g}",
                  f"v{clock} {clock} 0 {state[0] * corner.vdd:g}", f"v{data} {data} 0 {state[1] * corner.vdd:g}",
                  ".ends", f"x{index} state{index}"]
        # Only nodes at a rail are set: a stack's inner node, set at its level between the rails, can
        # tip a held latch over when ngspice lets it go.
        for node, volts in re.findall(r"^\.ic\s+v\((\S+)\)\s*=\s*(\S+)", nodes, re.MULTILINE):
            near = min(abs(float(volts)), abs(float(volts) - corner.vdd)) <= NODESET_RAIL * corner.vdd
            if (node.startswith("xdut.") or node == output) and near:
                lines.append(f".nodeset v(x{index}.{node})={volts}")
        sources = ((f"vvpwr", corner.vdd), (f"v{clock}", state[0] * corner.vdd), (f"v{data}", state[1] * corner.vdd))
        power = " ".join(f"- ({volts:g}) * i(v.x{index}.{name})" for name, volts in sources)
        prints += [f"let power{index} = {power}", f"print power{index}", f"let out{index} = v(x{index}.{output})",
                   f"print out{index}"]
    lines += [".option klu", ".control", "op", *prints, "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def leakage(setup, corner, flop, folder, pdk_root, held):
    """W from every source in each held state, by state."""
    deck = folder / "leakage.sp"
    deck.write_text(leakage_deck(f"{flop.name} leakage at {corner.name}", corner, setup.options, pdk_root,
                                 config.netlist(setup, flop.name), flop, setup.fixtures.get(flop.name, ""), held))
    text = spice.run_ngspice(deck, folder, "leakage.log")
    figures = dict(re.findall(r"^(power\d+|out\d+) = (\S+)", text, re.MULTILINE))
    found = {}
    for index, (state, _) in enumerate(held):
        try:
            watts, volts = float(figures[f"power{index}"]), float(figures[f"out{index}"])
        except (KeyError, ValueError):
            raise CharError(f"{flop.name} at {corner.name}: no power for state {index}; see {folder / 'leakage.log'}") from None
        if abs(volts - state[2] * corner.vdd) > STARTED * corner.vdd:
            raise CharError(f"{flop.name} at {corner.name}: the operating point of CLK={state[0]} D={state[1]} "
                            f"Q={state[2]} leaves Q at {volts:.4g} V, so it lost the stored bit")
        found[state] = watts
    return found


# BISECTION

def bisect(verdicts, failing, passing, steps, names=None):
    """The least passing value of each point, after a fixed number of halvings of the interval
    between its failing and its passing end. verdicts takes one value a point and gives one verdict
    each, so that every step of every point can share one batch of runs."""
    failing, passing = list(failing), list(passing)
    names = names or [f"point {index}" for index in range(len(failing))]
    if not len(failing) == len(passing) == len(names):
        raise CharError("bisection: the failing ends, passing ends and names differ in number")
    for name, verdict, value in zip(names, verdicts(list(passing)), passing):
        if not verdict:
            raise CharError(f"{name}: fails at its passing end {value:.6g}")
    for name, verdict, low, high in zip(names, verdicts(list(failing)), failing, passing):
        if verdict:
            raise CharError(f"{name}: passes at {low:.6g} as well as at {high:.6g}, so it never flips")
    for _ in range(steps):
        middle = [(low + high) / 2 for low, high in zip(failing, passing)]
        for index, verdict in enumerate(verdicts(middle)):
            if verdict:
                passing[index] = middle[index]
            else:
                failing[index] = middle[index]
    return passing


# TABLES

@dataclass
class FlopTable:
    cell: object
    corner: config.Corner
    slews_ns: tuple
    loads_pf: tuple
    constraint_slews_ns: tuple
    # by Q edge ("rise", "fall"): rows by CLK transition, columns by load
    delay: dict = field(default_factory=dict)
    transition: dict = field(default_factory=dict)
    energy: dict = field(default_factory=dict)          # J, less the clock's own rise and the load's CV2
    clock_energy: dict = field(default_factory=dict)    # J by clock edge, one a CLK transition
    capacitance: dict = field(default_factory=dict)     # F by (pin, edge), pin "clock" or "data"
    leakage: dict = field(default_factory=dict)         # W by (CLK, D, Q)
    # by D edge: rows by D transition, columns by CLK transition, s
    setup: dict = field(default_factory=dict)
    hold: dict = field(default_factory=dict)
    pulse: dict = field(default_factory=dict)           # s by "high", "low": one a CLK transition
    references: dict = field(default_factory=dict)      # s, clock-to-Q with D long settled, by point
    seconds: dict = field(default_factory=dict)
    runs: dict = field(default_factory=dict)


def settle_time(flop, corner, load_pf, longer):
    floor_ns, per_pf_ns = indices.FLOP_SETTLE_NS[(flop.name, corner.name)]
    return (floor_ns + per_pf_ns * load_pf) * 1e-9 * longer


def with_retries(work, flop, corner, kind):
    started = time.monotonic()
    longer = 1
    for attempt in range(indices.RETRIES + 1):
        try:
            return work(longer), time.monotonic() - started, attempt + 1
        except Unsettled as error:
            if attempt == indices.RETRIES:
                raise CharError(f"{flop.name} {kind} at {corner.name}: {error} after {attempt + 1} runs") from None
            longer *= indices.LONGER


def folder_of(work, corner, flop, kind):
    return Path(work) / corner.name / flop.name / kind


def characterise_delays(setup, corner, flop, work, pdk_root, slews_ns=None, loads_pf=None):
    slews_ns = tuple(slews_ns or indices.SLEWS_NS[corner.name])
    loads_pf = tuple(loads_pf or indices.LOADS_PF)
    folder = folder_of(work, corner, flop, "delay")
    quick = indices.SLEWS_NS[corner.name][0] * 1e-9

    def attempt(longer):
        trials = []
        for row, slew in enumerate(slews_ns):
            for column, load in enumerate(loads_pf):
                settle = settle_time(flop, corner, load, longer)
                # The clock's own edges hardly load Q, so they are taken at the least load only.
                trial = delay_trial(flop, settle, quick, slew * 1e-9, load * 1e-12, f"{row}_{column}.txt", column == 0)
                trials.append((trial, row, column))
        settle = settle_time(flop, corner, loads_pf[0], longer)
        held = [(state, state_trial(flop, settle, quick, state, f"state_{index}.txt")) for index, state in enumerate(STATES)]
        with open_session(setup, corner, flop, folder, pdk_root, f"{flop.name} delay tables at {corner.name}",
                          DELAY_TRANSIENT) as session:
            session.run(flop, [trial for trial, _, _ in trials], corner.vdd)
            session.run(flop, [trial for _, trial in held], corner.vdd, [f"state_{index}.nodes" for index in range(len(held))])
        table = collect_delays(flop, corner, slews_ns, loads_pf, trials, folder)
        nodes = [(state, (folder / f"state_{index}.nodes").read_text()) for index, (state, _) in enumerate(held)]
        table.leakage = leakage(setup, corner, flop, folder, pdk_root, nodes)
        return table

    table, seconds, runs = with_retries(attempt, flop, corner, "delay tables")
    table.seconds["delay"], table.runs["delay"] = seconds, runs
    return table


def collect_delays(flop, corner, slews_ns, loads_pf, trials, folder):
    table = FlopTable(flop, corner, slews_ns, loads_pf, ())
    shape = lambda: [[None] * len(loads_pf) for _ in slews_ns]
    for edge in ("rise", "fall"):
        table.delay[edge], table.transition[edge], table.energy[edge] = shape(), shape(), shape()
    idle = {"rise": [[] for _ in slews_ns], "fall": [[] for _ in slews_ns]}
    charges, switching = {}, []
    vdd = corner.vdd
    for trial, row, column in trials:
        where = f"{flop.name} {corner.name} {trial.file}"
        time_values, found = measure.read_waves(folder / trial.file, columns(flop))
        settled = windows(time_values, found, flop, vdd, trial, where)
        for edge in ("rise", "fall"):
            point = edge_point(time_values, found, flop, vdd, trial, edge, f"{where} {edge}")
            table.delay[edge][row][column] = point.delay
            table.transition[edge][row][column] = point.transition
            load_energy = trial.load * vdd ** 2 if edge == "rise" else 0.0
            switching.append((edge, row, column, point.energy - load_energy))
            if f"idle_rise_{edge}" in settled:
                idle["rise"][row].append(settled[f"idle_rise_{edge}"].energy)
                idle["fall"][row].append(settled[f"idle_fall_{edge}"].energy)
                charges.setdefault(("clock", "rise"), []).append(settled[f"idle_rise_{edge}"].charges["clock"])
                charges.setdefault(("clock", "fall"), []).append(settled[f"idle_fall_{edge}"].charges["clock"])
                # D moves alone while CLK is high, up after Q fell and down after Q rose
                data_edge = "fall" if edge == "rise" else "rise"
                charges.setdefault(("data", data_edge), []).append(settled[f"late_{edge}"].charges["data"])
    if not idle["rise"][0]:
        raise CharError(f"{flop.name} at {corner.name}: no run holds the clock's own edges")

    table.clock_energy = {edge: [statistics.mean(values) for values in rows] for edge, rows in idle.items()}
    # The clock pin carries the energy of every rising edge, so Q's arc holds only the rest.
    for edge, row, column, energy in switching:
        table.energy[edge][row][column] = energy - table.clock_energy["rise"][row]
    table.capacitance = {key: statistics.mean(abs(value) for value in values) / vdd for key, values in charges.items()}
    return table


# CONSTRAINTS

def constraint_points(kind, slews_ns):
    """(name, (table key, rising), row, column, (D slew, CLK slew)) for every point of the kind's
    tables; a pulse's rising names the Q edge, a setup's or hold's the D edge."""
    found = []
    if kind == "pulse":
        for pulse in ("high", "low"):
            for rising in (True, False):
                for row, slew in enumerate(slews_ns):
                    found.append((f"{pulse} pulse, Q {'rising' if rising else 'falling'}, CLK {slew:g} ns",
                                  (pulse, rising), row, None, (None, slew)))
        return found
    for rising in (True, False):
        for row, data_slew in enumerate(slews_ns):
            for column, clock_slew in enumerate(slews_ns):
                found.append((f"{kind}, D {'rising' if rising else 'falling'}, D {data_slew:g} ns, CLK {clock_slew:g} ns",
                              ("rise" if rising else "fall", rising), row, column, (data_slew, clock_slew)))
    return found


def constraint_trial(kind, flop, settle, quick, load, point, value, file):
    _, (key, rising), _, _, (data_slew, clock_slew) = point
    clock_slew = clock_slew * 1e-9
    if kind == "pulse":
        return pulse_trial(flop, settle, quick, clock_slew, load, key == "high", rising, value, file)
    return capture_trial(flop, settle, quick, data_slew * 1e-9, clock_slew, load, rising, value, file, kind == "setup")


def ends(kind, settle, point):
    """(failing, passing) values of a point: D far after or far before the edge, no pulse or a long one."""
    data_slew, clock_slew = point[4]
    if kind == "pulse":
        return 0.0, width_reach(settle, clock_slew * 1e-9)
    span = reach(settle, data_slew * 1e-9, clock_slew * 1e-9)
    return -span, span


def characterise_constraint(kind, setup, corner, flop, work, pdk_root, slews_ns=None, steps=BISECTIONS):
    slews_ns = tuple(slews_ns or indices.CONSTRAINT_SLEWS_NS[corner.name])
    folder = folder_of(work, corner, flop, kind)
    quick = indices.SLEWS_NS[corner.name][0] * 1e-9
    load = indices.LOADS_PF[0] * 1e-12
    points = constraint_points(kind, slews_ns)
    names = [f"{flop.name} {corner.name} {point[0]}" for point in points]

    def attempt(longer):
        settle = settle_time(flop, corner, indices.LOADS_PF[0], longer)
        failing, passing = zip(*(ends(kind, settle, point) for point in points))
        references = []
        with open_session(setup, corner, flop, folder, pdk_root, f"{flop.name} {kind} at {corner.name}",
                          CONSTRAINT_TRANSIENT) as session:
            batches = [0]

            def delays(values):
                batches[0] += 1
                trials = [constraint_trial(kind, flop, settle, quick, load, point, value, f"{batches[0]}_{index}.txt")
                          for index, (point, value) in enumerate(zip(points, values))]
                session.run(flop, trials, corner.vdd)
                found = []
                for name, trial in zip(names, trials):
                    time_values, waves = measure.read_waves(folder / trial.file, columns(flop))
                    found.append(shown_delay(time_values, waves, flop, corner.vdd, trial.marks["observed"],
                                             trial.shows["observed"], f"{name} {trial.file}"))
                    (folder / trial.file).unlink()
                return found

            # The passing ends, with D long settled or a long pulse, give each point's reference delay.
            for name, delay in zip(names, delays(passing)):
                if delay is None:
                    raise Unsettled(f"{name}: Q does not reach its rail with D long settled; the run is too short")
                references.append(delay)

            def verdicts(values):
                known = [value == end for value, end in zip(values, passing)]
                if all(known):
                    return [True] * len(values)
                return [sure or passes(delay, reference)
                        for sure, delay, reference in zip(known, delays(values), references)]

            found = bisect(verdicts, failing, passing, steps, names)
        return found, references

    (found, references), seconds, runs = with_retries(attempt, flop, corner, kind)
    table = FlopTable(flop, corner, (), (), slews_ns)
    target = {"setup": table.setup, "hold": table.hold, "pulse": table.pulse}[kind]
    collect_constraint(kind, target, points, found, len(slews_ns))
    table.seconds[kind], table.runs[kind] = seconds, runs
    table.references = dict(zip(names, references))
    return table


def collect_constraint(kind, target, points, found, size):
    """The worse of the two Q edges for a pulse; setup and hold by D edge."""
    if kind == "pulse":
        for (_, (pulse, _), row, _, _), value in zip(points, found):
            values = target.setdefault(pulse, [None] * size)
            values[row] = value if values[row] is None else max(values[row], value)
        return target
    for (_, (edge, _), row, column, _), value in zip(points, found):
        target.setdefault(edge, [[None] * size for _ in range(size)])[row][column] = value
    return target


def merge(parts):
    """One table from the delay run and the constraint runs of a flop at a corner."""
    whole = next(part for part in parts if part.slews_ns)
    for part in parts:
        if part is whole:
            continue
        whole.constraint_slews_ns = part.constraint_slews_ns
        for name in ("setup", "hold", "pulse", "references", "seconds", "runs"):
            getattr(whole, name).update(getattr(part, name))
    return whole
