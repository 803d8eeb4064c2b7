#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys
from pathlib import Path

from spice_files import BenchError, crossings, read_paired_waves, run_deck, subcircuit_ports, supply

ROOT = Path(__file__).resolve().parent.parent
LENGTHS = (500, 1000)
SEGMENT_FILE = "build/segment/segment_{length}um.spice"
BALANCED_FILE = "benches/rep_balanced.spice"
COLUMNS = ("vpwr", "a1", "a3", "a4", "i3")

# Repeaters by cell, with the short name that starts their figures
SHORT = {
    "bsrep_1": "bsrep1",
    "bsrep_4": "bsrep4",
    "rep_inv_4": "repinv4",
    "sky130_fd_sc_hd__inv_4": "inv4",
    "rep_bal_1": "bal1",
    "rep_bal_4": "bal4",
}
# Cells that signoff simulates from their merged extraction, as its configuration says
MERGED = ("bsrep_1", "bsrep_4", "rep_inv_4")

RATIOS = {
    "bsrep4": ("repinv4", "bal4", "inv4"),
    "bsrep1": ("bal1", "inv4"),
}

# Stage 3 of four is measured, and a fifth cell loads stage 4
STAGES = 5
MEASURED = 3

# Calibration starts from a 1 us window and widens it eightfold, at most ten times. The bit time is
# ten of the slower calibration delays of stage 3.
FIRST_WINDOW = 1e-6
WIDEN = 8
TRIES = 11
UI_DELAYS = 10
CALIBRATION_STEPS = 500
STEPS_PER_UI = 100

# A calibration step may grow to a twentieth of the window between edges, which is enough to set
# the bit time. The measured bits keep a hundredth of a bit, because linear interpolation between
# longer steps moved a stage delay by up to 8%.
LONGEST_STEP = 20

# Nine source edges of alternating bits. Stage 3 is measured on source edges 6 and 7, and the
# energy is taken over the two bits from edge 6 to edge 8, by when both capacitors of a bsrep
# are in their steady state.
EDGES = 9
MEASURED_EDGES = (6, 7)
WINDOW_EDGES = (6, 8)


# NETLISTS

def connection(port, input_node, output_node, supply_node):
    name = port.upper()
    if name == "A":
        return input_node
    if name in ("X", "Y"):
        return output_node
    if name in ("VPWR", "VPB"):
        return supply_node
    if name in ("VGND", "VNB"):
        return "0"
    raise BenchError(f"port {port} has no place in a chain")


class Sources:
    """Where each cell's netlist, its island junctions and the segments come from."""

    def __init__(self, root, netlist):
        self.root = Path(root)
        self.netlist = Path(netlist)
        if not self.netlist.is_file():
            raise BenchError(f"{self.netlist} is missing")
        self.own = self.netlist.read_text(errors="replace")

    def cell_file(self, cell):
        if subcircuit_ports(self.own, cell):
            return None
        if cell.startswith("rep_bal_"):
            return self.root / BALANCED_FILE
        if cell in MERGED:
            return self.root / "build" / "extracted" / f"{cell}_merged.spice"
        return self.root / "build" / "extracted" / f"{cell}.spice"

    def ports(self, cell):
        path = self.cell_file(cell)
        if path is None:
            return subcircuit_ports(self.own, cell)
        if not path.is_file():
            raise BenchError(f"{path} is missing")
        found = subcircuit_ports(path.read_text(errors="replace"), cell)
        if not found:
            raise BenchError(f"{path} has no subcircuit {cell}")
        return found

    def wells(self, cell):
        if not cell.startswith("bsrep_"):
            return None
        path = self.root / "build" / "gds" / f"{cell}_wells.spice"
        if not path.is_file():
            raise BenchError(f"{path} is missing")
        found = subcircuit_ports(path.read_text(errors="replace"), f"{cell}_wells")
        if not found:
            raise BenchError(f"{path} has no subcircuit {cell}_wells")
        return path, found

    def segment(self, length):
        path = self.root / SEGMENT_FILE.format(length=length)
        if not path.is_file():
            raise BenchError(f"{path} is missing")
        return path


# DECK

def deck(cell, length, header, sources):
    short = SHORT[cell]
    name = f"{short}_{length}um"
    order = sources.ports(cell)
    wells = sources.wells(cell)
    lines = [f"rep_compare {name}, chain of four {cell} into the {length} um segment",
             f".include {header}", f".include {sources.netlist}"]
    own_file = sources.cell_file(cell)
    if own_file is not None:
        lines.append(f".include {own_file}")
    if wells:
        lines.append(f".include {wells[0]}")
    lines.append(f".include {sources.segment(length)}")
    lines.append(".param hold=0 td=1u ui=1u edge=1n")
    lines.append("Vin a1 0 pulse({hold*vdd} {vdd} {td} {edge} {edge} {ui-edge} {2*ui})")
    for stage in range(1, STAGES + 1):
        instance = f"Xstage{stage}"
        nodes = [connection(port, f"a{stage}", f"y{stage}", f"vdd{stage}") for port in order]
        lines.append(f"Vdd{stage} vdd{stage} 0 {{vdd}}")
        lines.append(f"{instance} {' '.join(nodes)} {cell}")
        if wells:
            inner = ["0" if port.upper() == "VGND" else f"{instance.lower()}.{port.lower()}" for port in wells[1]]
            lines.append(f"{instance}_wells {' '.join(inner)} {cell}_wells")
        lines.append(f"Xwire{stage} y{stage} a{stage + 1} 0 segment_{length}um")
    lines.append(LEAKAGE.format(stage=MEASURED))
    lines.append(CONTROL.format(first=FIRST_WINDOW, steps=CALIBRATION_STEPS, tries=TRIES, widen=WIDEN,
                                delays=UI_DELAYS, per_ui=STEPS_PER_UI, longest=LONGEST_STEP, stop_bits=EDGES,
                                last=STAGES, start=MEASURED, end=MEASURED + 1))
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


CONTROL = """
* CALIBRATION
* The window widens until a rising and a falling edge have both passed the whole chain.
set window = {first:g}
set found = 0
repeat {tries}
  if $found = 0
    let td_new = $window / 20
    let step = $window / {steps}
    let longest = $window / {longest}
    let stop = $window * 2.1
    let fall_at = $window * 1.05
    set td_value = $&td_new
    set step_value = $&step
    set longest_value = $&longest
    set stop_value = $&stop
    set fall_value = $&fall_at
    alterparam td = $td_value
    alterparam ui = $window
    alterparam edge = $step_value
    reset
    tran $step_value $stop_value 0 $longest_value
    let half = v(vdd1)[0] / 2
    meas tran settled_high find v(a{last}) at=$fall_value
    let settled_low = v(a{last})[length(v(a{last})) - 1]
    if settled_high > 1.8 * half
      if settled_low < 0.2 * half
        set found = 1
      end
    end
    if $found = 1
      meas tran in_first when v(a{start})=half cross=1
      meas tran out_first when v(a{end})=half cross=1
      meas tran in_second when v(a{start})=half cross=2
      meas tran out_second when v(a{end})=half cross=2
      let delay = out_first - in_first
      if out_second - in_second > delay
        let delay = out_second - in_second
      end
      let ui_new = {delays} * delay
      set ui_value = $&ui_new
    else
      let wider = $window * {widen}
      set window = $&wider
    end
  end
end

* ALTERNATING BITS
if $found = 1
  let td_new = $ui_value / 2
  let step = $ui_value / {per_ui}
  let stop = td_new + {stop_bits} * $ui_value
  set td_value = $&td_new
  set step_value = $&step
  set stop_value = $&stop
  alterparam td = $td_value
  alterparam ui = $ui_value
  alterparam edge = $step_value
  reset
  tran $step_value $stop_value 0 $step_value
  wrdata chain.txt v(vdd{start}) v(a1) v(a{start}) v(a{end}) i(vdd{start})
  echo ui = $ui_value > ui.txt
end"""

LEAKAGE = """.control
set num_threads=1
set numdgt=12

* LEAKAGE
* A DC state stands for the end of a long hold, with any boost drained. The bsrep loops through
* G, VBP and VBN have more than one DC solution, and an operating point taken after a transient
* found one that drew 93 nA, so both are solved first, from the netlist alone.
op
let leak = -i(vdd{stage})
set leak_value = $&leak
echo leak_low = $leak_value > leakage.txt
alterparam hold = 1
reset
op
let leak = -i(vdd{stage})
set leak_value = $&leak
echo leak_high = $leak_value >> leakage.txt
alterparam hold = 0
reset"""


# RESULTS

def read_named(path, names):
    """Values of lines 'name = number' in a small result file, every name exactly once."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    found = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match or match.group(1) not in names:
            raise BenchError(f"{path}:{number}: not a line 'name = number' for {' or '.join(names)}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise BenchError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not math.isfinite(value) or match.group(1) in found:
            raise BenchError(f"{path}:{number}: {match.group(1)} is not finite or is repeated")
        found[match.group(1)] = value
    for name in names:
        if name not in found:
            raise BenchError(f"{path} has no line '{name} = number'")
    return found


def passage(source, at, after, end):
    """The single crossing of a node between two source edges, or an error naming the edge."""
    inside = [crossing for crossing in at if after <= crossing[0] < end]
    if len(inside) != 1:
        raise BenchError(f"{len(inside)} crossings where one was expected")
    return inside[0]


def integrate(time, values, start, stop):
    """Trapezoid integral from start to stop, with the ends interpolated."""
    total = 0.0
    for index in range(1, len(time)):
        t0, t1 = time[index - 1], time[index]
        low, high = max(t0, start), min(t1, stop)
        if high <= low:
            continue
        slope = (values[index] - values[index - 1]) / (t1 - t0)
        v_low = values[index - 1] + slope * (low - t0)
        v_high = values[index - 1] + slope * (high - t0)
        total += (v_low + v_high) / 2 * (high - low)
    return total


def analyse(time, columns, ui):
    """Stage 3 delays by the direction of the edge at A of stage 4, and its energy per transition."""
    vdd = supply(columns)
    half = vdd / 2
    source = crossings(time, columns["a1"], half)
    if len(source) != EDGES:
        raise BenchError(f"the source has {len(source)} edges, expected {EDGES}")
    for index in range(1, EDGES):
        bits = (source[index][0] - source[index - 1][0]) / ui
        if abs(bits - 1) > 0.02:
            raise BenchError(f"source edges {index - 1} and {index} are {bits:.3f} UI apart, not one bit")
    stage_in = crossings(time, columns["a3"], half)
    stage_out = crossings(time, columns["a4"], half)

    delays = {}
    for index in MEASURED_EDGES:
        start = source[index][0]
        end = source[index + 1][0] if index + 1 < EDGES else time[-1]
        try:
            moment_in, _ = passage(source, stage_in, start, end)
            moment_out, direction = passage(source, stage_out, moment_in, end)
        except BenchError as error:
            raise BenchError(f"source edge {index} does not pass stage {MEASURED} within its bit: {error}") from None
        name = "rise" if direction > 0 else "fall"
        if name in delays:
            raise BenchError(f"stage {MEASURED + 1}'s input moves the same way on source edges {MEASURED_EDGES}")
        delays[name] = moment_out - moment_in

    start, stop = source[WINDOW_EDGES[0]][0], source[WINDOW_EDGES[1]][0]
    charge = -integrate(time, columns["i3"], start, stop)
    energy = vdd * charge / (WINDOW_EDGES[1] - WINDOW_EDGES[0])
    slower = max(delays["rise"], delays["fall"])
    return {
        "delay_rise_ns": 1e9 * delays["rise"],
        "delay_fall_ns": 1e9 * delays["fall"],
        "delay_ns": 1e9 * slower,
        "energy_fj": 1e15 * energy,
        "edp_fj_ns": 1e24 * energy * slower,
        "ui_ns": 1e9 * ui,
    }


def chain_figures(folder, short, length, report_leakage):
    """Figures of one chain. Its static part is the mean DC leakage over one bit time."""
    ui = read_named(folder / "ui.txt", ("ui",))["ui"]
    if ui <= 0:
        raise BenchError(f"{folder / 'ui.txt'} holds a bit time that is not positive")
    time, columns = read_paired_waves(folder / "chain.txt", COLUMNS)
    currents = read_named(folder / "leakage.txt", ("leak_low", "leak_high"))
    found = analyse(time, columns, ui)
    found["static_fj"] = 1e15 * supply(columns) * ui * (currents["leak_low"] + currents["leak_high"]) / 2
    figures = {f"{short}_{length}um_{key}": value for key, value in found.items()}
    if report_leakage:
        figures[f"{short}_leak_low_pa"] = 1e12 * currents["leak_low"]
        figures[f"{short}_leak_high_pa"] = 1e12 * currents["leak_high"]
    return figures


def ratios(figures):
    """Delay (slower edge) and energy of each bsrep against its references, where both were run."""
    found = {}
    for subject, references in RATIOS.items():
        for reference in references:
            for length in LENGTHS:
                mine, theirs = f"{subject}_{length}um", f"{reference}_{length}um"
                if f"{mine}_delay_ns" not in figures or f"{theirs}_delay_ns" not in figures:
                    continue
                for quantity, key in (("delay", "delay_ns"), ("energy", "energy_fj")):
                    denominator = figures[f"{theirs}_{key}"]
                    if denominator <= 0:
                        raise BenchError(f"{theirs}_{key} is not positive")
                    found[f"{mine}_{quantity}_ratio_{reference}"] = figures[f"{mine}_{key}"] / denominator
    return found


# RUNS

def simulate(folder, text):
    run_deck(folder, "chain", text)
    if not (folder / "ui.txt").is_file():
        raise BenchError(f"{folder.name}: the chain did not settle within {TRIES} widened windows")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="repeater chains into the wire segments")
    parser.add_argument("cells", nargs="+", help="repeater cells to compare")
    options = parser.parse_args(arguments)
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set")
    unknown = [cell for cell in options.cells if cell not in SHORT]
    if unknown:
        raise BenchError(f"no short name for {', '.join(unknown)}")
    folder = Path(os.environ["SIGNOFF_DIR"])
    sources = Sources(ROOT, os.environ["SIGNOFF_NETLIST"])

    figures = {}
    for cell in options.cells:
        for length in LENGTHS:
            short = SHORT[cell]
            run = folder / f"{short}_{length}um"
            simulate(run, deck(cell, length, os.environ["SIGNOFF_HEADER"], sources))
            figures.update(chain_figures(run, short, length, length == LENGTHS[0]))
    figures.update(ratios(figures))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"rep_compare: {error}", file=sys.stderr)
        sys.exit(2)
