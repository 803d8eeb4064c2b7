import re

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

# Transient accuracy. The sign-off decks run gear at reltol 1e-3; the tables take ten times
# tighter, so that they sit well inside the 5% that the check allows.
TRANSIENT = "method=gear reltol=1e-4 chgtol=1e-16 trtol=0.15"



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


def instance(cell, ports, pins):
    """The cell as xdut, on nodes named as its ports in lower case, as the sign-off decks do."""
    nodes = []
    for port in ports:
        name = port.lower()
        if port.upper() not in (pins.input, pins.output, "VPWR", "VGND", "VPB", "VNB"):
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
