import os
import re
import subprocess

from . import cells
from .errors import CharError

# The kit's combined models, as the sign-off simulations include them
KIT = "$PDK_ROOT/sky130A/libs.tech/combined"
MODEL_FILES = (
    "continuous/parameters_fet_{process}.spice",
    "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice",
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "continuous/models_bjt.spice",
    "continuous/models_diodes.spice",
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
    "corners/{process}.spice",
    "corners/{process}/specialized_cells.spice",
    "rescap/res_typical__cap_typical.spice",
    "rescap/res_typical__cap_typical__lin.spice",
)
SWITCHES = ("MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1", "process_mc_factor=1",
            "mismatch_factor=1")

# Start-up settings that sign-off's own ngspice runs take. HSPICE compatibility changes how the
# kit's models are read: at ss it moves a flop's clock-to-Q by 2% and its output transition by 4%.
STARTUP = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
           "set ngbehavior=hsa")

# Words of an ngspice log that void the whole table
FAILURES = ("error", "fatal", "timestep too small", "singular", "aborted", "doanalyses")

# The island junctions take the kit's n-well diode with a token area, whose high-injection knee
# then falls below its floor; it plays no part at reverse bias.
KNOWN_WARNINGS = ("ikr too small - model effect disabled",)

# Transient accuracy. The sign-off decks run gear at reltol 1e-3; the tables take ten times
# tighter, so that they sit well inside the 5% that the check allows.
TRANSIENT = "method=gear reltol=1e-4 chgtol=1e-16 trtol=0.15"


def startup(folder):
    """Sign-off's start-up settings, for ngspice runs in folder."""
    (folder / ".spiceinit").write_text("\n".join(STARTUP) + "\n")


def check_log(lines, log):
    # A failed tran in a .control block does not stop ngspice, and its message may share a line
    # with the next output, so every line is searched. ngspice drops a garbled element line with
    # no more than a warning, so every warning fails too, but for the listed ones.
    for line in lines:
        lowered = line.lower()
        if any(word in lowered for word in FAILURES):
            raise CharError(f"ngspice: {line.strip()}; see {log}")
        if "warning" in lowered and not any(known in lowered for known in KNOWN_WARNINGS):
            raise CharError(f"ngspice: {line.strip()}; see {log}")


def run_ngspice(deck, folder, log_name="table.log"):
    """ngspice in batch mode on a deck in its folder, failing on any error or unknown warning."""
    log = folder / log_name
    startup(folder)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, env=environment)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise CharError(f"ngspice exited with {result.returncode}; see {log}")
    check_log(text.splitlines(), log)
    return text


def columns(pins):
    """Vectors written for every point, after the time."""
    return ("v(a)", f"v({pins.output.lower()})", "i(va)", "i(vvpwr)", "i(vvgnd)")


def header(title, corner, options, pdk_root):
    lines = [f"* {title}"]
    lines += [f".param {switch}" for switch in SWITCHES]
    for name in MODEL_FILES:
        path = f"{KIT}/{name}".replace("$PDK_ROOT", pdk_root).format(process=corner.process)
        lines.append(f".include {path}")
    lines.append(f".option seed=1 {options}".rstrip())
    lines.append(f".temp {corner.temp:g}")
    lines.append(f".param vdd={corner.vdd:g}")
    return lines


def subcircuit_ports(text, cell):
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise CharError(f"no subcircuit {cell} in its netlist")
    return match.group(1).split()


def signals(pins):
    if cells.is_flop(pins):
        return (pins.clock, pins.data, pins.output)
    return (pins.input, pins.output)


def instance(cell, ports, pins):
    """The cell as xdut, on nodes named as its ports in lower case, as the sign-off decks do."""
    nodes = []
    for port in ports:
        name = port.lower()
        if port.upper() not in (*signals(pins), "VPWR", "VGND", "VPB", "VNB"):
            raise CharError(f"{cell}: port {port} has no place in the bench")
        nodes.append({"vpb": "vpwr", "vnb": "vgnd"}.get(name, name))
    return f"xdut {' '.join(nodes)} {cell}"


def fixture_lines(text):
    return [line.strip() for line in text.splitlines() if line.strip()]


def ramp(start_level, end_level, start, duration):
    return [0.0, start_level, start, start_level, start + duration, end_level, 1e3, end_level]


def table_deck(title, corner, options, pdk_root, netlist, cell, pins, fixture, points):
    """One ngspice run for a whole table. points holds (file, pwl, load_farad, stop, max_step)."""
    text = netlist.read_text()
    lines = header(title, corner, options, pdk_root)
    lines.append(f".include {netlist}")
    lines.append(instance(cell, subcircuit_ports(text, cell), pins))
    lines += fixture_lines(fixture)
    lines += [
        "vvgnd vgnd 0 0",
        f"vvpwr vpwr 0 {corner.vdd:g}",
        "va a 0 pwl(0 0 1e3 0)",
        f"cload {pins.output.lower()} 0 1f",
        f".option noinit klu {TRANSIENT}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {' '.join(columns(pins))}",
    ]
    for file, pwl, load, stop, max_step in points:
        lines.append(f"alter @va[pwl] = [ {' '.join(f'{value:.9g}' for value in pwl)} ]")
        lines.append(f"alter cload = {load:.6g}")
        lines.append(f"tran {max_step / 10:.6g} {stop:.9g} 0 {max_step:.6g}")
        lines.append(f"wrdata {file} {' '.join(columns(pins))}")
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def session_deck(title, corner, options, pdk_root, netlist, cell, fixture, names, ready, transient=TRANSIENT):
    """A flop on its own sources, for ngspice in pipe mode: the .control block only prepares, and the
    runs come in on its input."""
    text = netlist.read_text()
    clock, data, output = (pin.lower() for pin in signals(cell))
    lines = header(title, corner, options, pdk_root)
    lines.append(f".include {netlist}")
    lines.append(instance(cell.name, subcircuit_ports(text, cell.name), cell))
    lines += fixture_lines(fixture)
    lines += [
        "vvgnd vgnd 0 0",
        f"vvpwr vpwr 0 {corner.vdd:g}",
        f"v{clock} {clock} 0 pwl(0 0 1e3 0)",
        f"v{data} {data} 0 pwl(0 0 1e3 0)",
        f"cload {output} 0 1f",
        f".option noinit klu {transient}",
        ".control",
        "set num_threads=1",
        "set noaskquit",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {' '.join(names)}",
        f"echo {ready}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)
