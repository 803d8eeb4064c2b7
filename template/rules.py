import math
import re
import sys
import tomllib
from fractions import Fraction
from pathlib import Path

TEMPLATE = Path(__file__).resolve().parent
REPOSITORY = TEMPLATE.parent
DEFAULT_PATH = TEMPLATE / "rules.toml"


class RulesError(Exception):
    """Rule table that cannot be used; problems holds (keys, text) pairs."""

    def __init__(self, path, problems):
        self.path = str(path)
        self.problems = problems
        super().__init__("\n".join(f"{self.path}: {', '.join(keys) + ': ' if keys else ''}{text}"
                                   for keys, text in problems))


# VALUE KINDS
# Lengths are compared as exact fractions of their decimal text, so a rule that holds with
# equality is not lost to binary rounding.

def exact(value):
    if isinstance(value, bool):
        raise TypeError(value)
    if isinstance(value, int):
        return Fraction(value)
    return Fraction(repr(value))


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


TCL_NAME = re.compile(r"[^{}\\\[\]$\"\n\r;]+")


class Kind:
    on_grid = False

    def problem(self, value):
        return None


class Length(Kind):
    """Positive length drawn in layout, so on the manufacturing grid."""

    on_grid = True

    def problem(self, value):
        if not is_number(value):
            return f"must be a number in um, not {value!r}"
        if value <= 0:
            return f"must be positive, not {value!r}"
        return None


class Coordinate(Length):
    """Height or offset from the cell origin, zero allowed."""

    def problem(self, value):
        if not is_number(value):
            return f"must be a number in um, not {value!r}"
        if value < 0:
            return f"must not be negative, not {value!r}"
        return None


class Rule(Length):
    """Kit rule or reach, positive but not a drawn coordinate."""

    on_grid = False


class Count(Kind):
    def problem(self, value):
        if not isinstance(value, int) or isinstance(value, bool):
            return f"must be an integer, not {value!r}"
        if value <= 0:
            return f"must be positive, not {value!r}"
        return None


class Name(Kind):
    def __init__(self, choices=None):
        self.choices = choices

    def problem(self, value):
        if not isinstance(value, str):
            return f"must be a string, not {value!r}"
        if not TCL_NAME.fullmatch(value) or value != value.strip():
            return f"must be a plain name without braces, quotes, brackets or outer spaces, not {value!r}"
        if self.choices and value not in self.choices:
            return f"must be one of {', '.join(self.choices)}, not {value!r}"
        return None


class Symmetry(Kind):
    def problem(self, value):
        if not isinstance(value, str):
            return f"must be a string, not {value!r}"
        tokens = value.split()
        if not tokens or any(token not in ("X", "Y", "R90") for token in tokens) or len(set(tokens)) != len(tokens):
            return f"must list distinct LEF symmetries X, Y, R90, not {value!r}"
        return None


class Names(Kind):
    def problem(self, value):
        if not isinstance(value, list) or not value:
            return f"must be a non-empty list of names, not {value!r}"
        for item in value:
            if Name().problem(item):
                return f"must be a list of plain names, not {value!r}"
        if len(set(value)) != len(value):
            return f"lists a name twice: {value!r}"
        return None


class GdsLayer(Kind):
    def problem(self, value):
        valid = (isinstance(value, list) and len(value) == 2
                 and all(isinstance(item, int) and not isinstance(item, bool) and 0 <= item <= 65535 for item in value))
        if not valid:
            return f"must be [layer, datatype] with integers 0 to 65535, not {value!r}"
        return None


DIRECTION = Name(("horizontal", "vertical"))

SCHEMA = {
    "site": {"name": Name(), "width": Length(), "height": Length(), "class": Name(("CORE", "PAD")),
             "symmetry": Symmetry(), "cell_symmetry": Symmetry()},
    "grid": {"manufacturing": Rule()},
    "met1": {"direction": DIRECTION, "pitch": Length(), "offset": Coordinate(), "signal_tracks": Count(),
             "wire_width": Length()},
    "met2": {"direction": DIRECTION, "pitch": Length(), "offset": Coordinate()},
    "met3": {"direction": DIRECTION, "pitch": Length()},
    "rails": {"layers": Names(), "width": Length(), "power": Name(), "ground": Name()},
    "pins": {"layer": Name(), "width": Length(), "height": Length()},
    "nwell": {"bottom": Coordinate(), "overhang": Length(), "well_power": Name(), "well_ground": Name()},
    "implant": {"boundary": Coordinate(), "rail_gap": Length(), "tap_zone": Length()},
    "lvtn": {"bottom": Coordinate(), "top": Coordinate(), "edge_gap": Length()},
    "keepout": {"diff_side": Length(), "poly_side": Length(), "li1_side": Length()},
    "marker": {"layer": Name(), "gds": GdsLayer()},
    "tap": {"cell": Name(), "sites": Count(), "distance": Rule()},
    "kit": {key: Rule() for key in (
        "met1_width", "met1_space", "met2_width", "met2_space", "li1_width", "li1_space",
        "via1_size", "via1_enclosure", "via1_enclosure_end",
        "nwell_width", "nwell_space", "nwell_enclose_pdiff", "ndiff_to_nwell",
        "implant_width", "implant_space", "implant_enclose_diff",
        "lvtn_width", "lvtn_space", "lvtn_enclose_gate", "diff_space", "poly_space")},
}


# SCHEMA CHECK

def check_schema(table):
    problems = []
    for section in table:
        if section not in SCHEMA:
            problems.append(((section,), "unknown section"))
    for section, kinds in SCHEMA.items():
        if section not in table:
            problems.append(((section,), "missing section"))
            continue
        if not isinstance(table[section], dict):
            problems.append(((section,), f"must be a table, not {table[section]!r}"))
            continue
        for key in table[section]:
            if key not in kinds:
                problems.append(((f"{section}.{key}",), "unknown key"))
        for key, kind in kinds.items():
            if key not in table[section]:
                problems.append(((f"{section}.{key}",), "missing key"))
                continue
            problem = kind.problem(table[section][key])
            if problem:
                problems.append(((f"{section}.{key}",), problem))
    if problems:
        return problems

    grid = exact(table["grid"]["manufacturing"])
    for section, kinds in SCHEMA.items():
        for key, kind in kinds.items():
            if kind.on_grid and (exact(table[section][key]) / grid).denominator != 1:
                problems.append(((f"{section}.{key}",),
                                 f"{table[section][key]!r} is off the {table['grid']['manufacturing']!r} um grid"))
    return problems


# DERIVED GEOMETRY

def exact_table(table):
    return {section: {key: (exact(item) if is_number(item) else item) for key, item in keys.items()}
            for section, keys in table.items()}


def met2_positions(pitch, offset, width):
    positions = []
    x = offset
    while x < width:
        positions.append(x)
        x += pitch
    return positions


def derive(table):
    """Exact derived geometry; lengths are Fractions, counts are ints."""
    value = exact_table(table)
    site, met1, met2, rails, pins = value["site"], value["met1"], value["met2"], value["rails"], value["pins"]
    nwell, implant, kit, tap = value["nwell"], value["implant"], value["kit"], value["tap"]
    height, width = site["height"], site["width"]
    rail_half = rails["width"] / 2

    tracks = []
    y = met1["offset"]
    while y <= height:
        tracks.append(y)
        y += met1["pitch"]
    rail_tracks = [y for y in tracks if y <= rail_half or y >= height - rail_half]
    signal_tracks = [y for y in tracks if y not in rail_tracks]

    # diffusion bands
    # Logic cells draw full-height implant bands up to the rail gap. The kit measures implant
    # enclosure of diffusion against nsdm and psdm together, so tap_1's opposite implant zone
    # beside a logic cell does not narrow the logic cell's bands.
    gap, zone, boundary = implant["rail_gap"], implant["tap_zone"], implant["boundary"]
    enclose = kit["implant_enclose_diff"]
    ndiff_low = gap + enclose
    ndiff_high = min(boundary - enclose, nwell["bottom"] - kit["ndiff_to_nwell"])
    pdiff_low = max(boundary + enclose, nwell["bottom"] + kit["nwell_enclose_pdiff"])
    pdiff_high = min(height - gap - enclose, height + nwell["overhang"] - kit["nwell_enclose_pdiff"])

    # via1 landing on a pin
    across = kit["via1_size"] + 2 * kit["via1_enclosure"]
    along = kit["via1_size"] + 2 * kit["via1_enclosure_end"]
    if pins["width"] >= along and pins["height"] >= across and not pins["height"] >= along:
        via1_pad = [along, across]
    else:
        via1_pad = [across, along]

    tapless_width = 2 * (tap["distance"] - tap["sites"] * width)
    return {
        "met1_tracks": tracks,
        "met1_rail_tracks": rail_tracks,
        "met1_signal_tracks": signal_tracks,
        "met2_site_tracks": met2_positions(met2["pitch"], met2["offset"], width),
        "ground_rail_top": rail_half,
        "power_rail_bottom": height - rail_half,
        "nwell_top": height + nwell["overhang"],
        "nwell_height": height + nwell["overhang"] - nwell["bottom"],
        "nsdm_band": [gap, boundary],
        "psdm_band": [boundary, height - gap],
        "ndiff_band": [ndiff_low, ndiff_high],
        "pdiff_band": [pdiff_low, pdiff_high],
        "tap_width": tap["sites"] * width,
        "ground_tap_zone": [gap, zone],
        "power_tap_zone": [height - zone, height - gap],
        "tap_nsdm_band": [zone, boundary],
        "tap_psdm_band": [boundary, height - zone],
        "ptap_band": [gap + enclose, zone - enclose],
        "ntap_band": [height - zone + enclose, height - gap - enclose],
        "via1_pad": via1_pad,
        "pin_track_step": math.ceil((pins["height"] + kit["met1_space"]) / met1["pitch"]),
        "pin_column_step": math.ceil((pins["width"] + kit["met1_space"]) / met2["pitch"]),
        "tapless_width_max": tapless_width,
        "tapless_sites_max": math.floor(tapless_width / width),
    }


# RELATIONAL CHECKS

def number(value):
    return repr(float(value)) if isinstance(value, Fraction) else repr(value)


def check_relations(table, derived):
    value = exact_table(table)
    site, met1, met2, met3, rails, pins = (value[name] for name in ("site", "met1", "met2", "met3", "rails", "pins"))
    nwell, implant, lvtn, keepout, kit, tap = (value[name] for name in
                                               ("nwell", "implant", "lvtn", "keepout", "kit", "tap"))
    height, width = site["height"], site["width"]
    problems = []

    def require(condition, keys, text):
        if not condition:
            problems.append((tuple(keys), text))

    def multiple(length, pitch):
        return (length / pitch).denominator == 1

    # routing directions
    require(met1["direction"] == "horizontal", ["met1.direction"], "met1 tracks must run horizontally")
    require(met2["direction"] == "vertical", ["met2.direction"], "met2 tracks must run vertically")
    require(met3["direction"] != met2["direction"], ["met3.direction", "met2.direction"],
            "met3 must run across met2")

    # met1 tracks
    require(met1["wire_width"] >= kit["met1_width"], ["met1.wire_width", "kit.met1_width"],
            f"wire width {number(met1['wire_width'])} is below the kit minimum {number(kit['met1_width'])}")
    require(met1["pitch"] >= met1["wire_width"] + kit["met1_space"],
            ["met1.pitch", "met1.wire_width", "kit.met1_space"],
            f"pitch {number(met1['pitch'])} is less than wire width {number(met1['wire_width'])}"
            f" plus space {number(kit['met1_space'])}")
    require(met1["offset"] < met1["pitch"], ["met1.offset", "met1.pitch"], "offset must be less than the pitch")
    require(multiple(height, met1["pitch"]), ["site.height", "met1.pitch"],
            f"row height {number(height)} is not a whole number of met1 pitches, so the grid breaks at the next row")
    require(multiple(height - 2 * met1["offset"], met1["pitch"]), ["met1.offset", "met1.pitch", "site.height"],
            "met1 tracks are not symmetric about the row centre, so a flipped row moves them")
    require(multiple(met3["pitch"], met1["pitch"]), ["met3.pitch", "met1.pitch"],
            f"met3 pitch {number(met3['pitch'])} is not a whole number of met1 pitches")

    # rails
    require("met1" in rails["layers"], ["rails.layers"], "met1 must carry the rails")
    for layer in rails["layers"]:
        rule = f"{layer}_width"
        if rule not in kit:
            problems.append((("rails.layers", f"kit.{rule}"), f"no kit minimum width for rail layer {layer}"))
        else:
            require(rails["width"] >= kit[rule], ["rails.width", f"kit.{rule}"],
                    f"rail width {number(rails['width'])} is below the {layer} minimum {number(kit[rule])}")
    require(rails["power"] != rails["ground"], ["rails.power", "rails.ground"], "power and ground share a name")
    require(nwell["well_power"] != nwell["well_ground"], ["nwell.well_power", "nwell.well_ground"],
            "well ties share a name")

    signal = derived["met1_signal_tracks"]
    require(len(signal) == met1["signal_tracks"], ["met1.signal_tracks", "met1.pitch", "met1.offset", "rails.width"],
            f"{len(signal)} tracks lie clear of the rails, not {met1['signal_tracks']}")
    rail_half = rails["width"] / 2
    if signal:
        clearance = min(min(y - rail_half, height - rail_half - y) for y in signal) - met1["wire_width"] / 2
        require(clearance >= kit["met1_space"], ["rails.width", "met1.offset", "met1.wire_width", "kit.met1_space"],
                f"a wire on the outermost signal track is {number(clearance)} from a rail,"
                f" less than met1 space {number(kit['met1_space'])}")

    # pins
    require(pins["layer"] == "met1", ["pins.layer"], "pins are met1 rectangles on signal tracks")
    require(min(pins["width"], pins["height"]) >= kit["met1_width"],
            ["pins.width", "pins.height", "kit.met1_width"], "pin is narrower than the met1 minimum")
    gap = met1["pitch"] - pins["height"] / 2 - met1["wire_width"] / 2
    require(gap >= kit["met1_space"], ["pins.height", "met1.pitch", "met1.wire_width", "kit.met1_space"],
            f"pin is {number(gap)} from a wire on the next track, less than met1 space {number(kit['met1_space'])}")
    if signal:
        gap = min(min(y - rail_half, height - rail_half - y) for y in signal) - pins["height"] / 2
        require(gap >= kit["met1_space"], ["pins.height", "rails.width", "met1.offset", "kit.met1_space"],
                f"pin on the outermost signal track is {number(gap)} from a rail,"
                f" less than met1 space {number(kit['met1_space'])}")
    gap = met2["pitch"] - pins["width"]
    require(gap >= kit["met1_space"], ["pins.width", "met2.pitch", "kit.met1_space"],
            f"pins on neighbouring met2 tracks are {number(gap)} apart, less than met1 space {number(kit['met1_space'])}")
    across = kit["via1_size"] + 2 * kit["via1_enclosure"]
    along = kit["via1_size"] + 2 * kit["via1_enclosure_end"]
    holds = ((pins["width"] >= across and pins["height"] >= along)
             or (pins["width"] >= along and pins["height"] >= across))
    require(holds, ["pins.width", "pins.height", "kit.via1_size", "kit.via1_enclosure", "kit.via1_enclosure_end"],
            f"pin {number(pins['width'])} x {number(pins['height'])} does not hold a via1 landing"
            f" of {number(across)} x {number(along)}")
    grid = exact(table["grid"]["manufacturing"])
    for key, length in (("met1.wire_width", met1["wire_width"]), ("rails.width", rails["width"]),
                        ("pins.width", pins["width"]), ("pins.height", pins["height"])):
        require((length / 2 / grid).denominator == 1, [key, "grid.manufacturing"],
                f"{number(length)} is centred on a track or edge, so its half width must be on the grid")

    # met2 tracks
    require(met2["pitch"] >= kit["met2_width"] + kit["met2_space"],
            ["met2.pitch", "kit.met2_width", "kit.met2_space"],
            f"pitch {number(met2['pitch'])} is less than width {number(kit['met2_width'])}"
            f" plus space {number(kit['met2_space'])}")
    require(multiple(width, met2["pitch"]), ["site.width", "met2.pitch"],
            f"site width {number(width)} is not a whole number of met2 pitches")
    require(met2["offset"] < met2["pitch"], ["met2.offset", "met2.pitch"], "offset must be less than the pitch")
    require(multiple(width - 2 * met2["offset"], met2["pitch"]), ["met2.offset", "met2.pitch", "site.width"],
            "met2 tracks are not symmetric about the site centre, so a mirrored cell moves them")

    # n-well
    require(derived["nwell_height"] >= kit["nwell_width"],
            ["nwell.bottom", "nwell.overhang", "site.height", "kit.nwell_width"],
            f"n-well is {number(derived['nwell_height'])} high, less than {number(kit['nwell_width'])}")
    require(2 * nwell["bottom"] >= kit["nwell_space"], ["nwell.bottom", "kit.nwell_space"],
            f"n-wells of two rows sharing VGND are {number(2 * nwell['bottom'])} apart,"
            f" less than {number(kit['nwell_space'])}")

    # implants
    require(2 * implant["rail_gap"] >= kit["implant_space"], ["implant.rail_gap", "kit.implant_space"],
            f"implants of two rows sharing a rail are {number(2 * implant['rail_gap'])} apart,"
            f" less than {number(kit['implant_space'])}")
    for band, text, keys in (
            ("nsdm_band", "nsdm band", ["implant.rail_gap", "implant.boundary"]),
            ("psdm_band", "psdm band", ["implant.boundary", "implant.rail_gap", "site.height"]),
            ("ground_tap_zone", "tap zone at VGND", ["implant.rail_gap", "implant.tap_zone"]),
            ("power_tap_zone", "tap zone at VPWR", ["implant.tap_zone", "implant.rail_gap"]),
            ("tap_nsdm_band", "nsdm band of the tap cell", ["implant.tap_zone", "implant.boundary"]),
            ("tap_psdm_band", "psdm band of the tap cell", ["implant.boundary", "implant.tap_zone", "site.height"])):
        low, high = derived[band]
        require(high - low >= kit["implant_width"], keys + ["kit.implant_width"],
                f"{text} is {number(high - low)} high, less than {number(kit['implant_width'])}")

    # diffusion bands
    low, high = derived["ndiff_band"]
    require(high > low, ["implant.rail_gap", "implant.boundary", "nwell.bottom", "kit.implant_enclose_diff",
                         "kit.ndiff_to_nwell"],
            f"n-device diffusion band {number(low)} to {number(high)} is empty")
    low, high = derived["pdiff_band"]
    require(high > low, ["implant.rail_gap", "implant.boundary", "nwell.bottom", "nwell.overhang",
                         "kit.implant_enclose_diff", "kit.nwell_enclose_pdiff"],
            f"p-device diffusion band {number(low)} to {number(high)} is empty")

    for band, text in (("ptap_band", "p-tap diffusion band at VGND"), ("ntap_band", "n-tap diffusion band at VPWR")):
        low, high = derived[band]
        require(high > low, ["implant.tap_zone", "implant.rail_gap", "kit.implant_enclose_diff"],
                f"{text} {number(low)} to {number(high)} is empty")
    require(derived["ntap_band"][0] >= nwell["bottom"], ["implant.tap_zone", "nwell.bottom"],
            "n-tap zone reaches below the n-well")
    require(derived["ptap_band"][1] <= nwell["bottom"], ["implant.tap_zone", "nwell.bottom"],
            "p-tap zone reaches into the n-well")

    # lvtn
    require(lvtn["top"] <= height, ["lvtn.top", "site.height"], "lvtn reaches above the cell")
    require(lvtn["top"] - lvtn["bottom"] >= kit["lvtn_width"], ["lvtn.bottom", "lvtn.top", "kit.lvtn_width"],
            f"lvtn band is {number(lvtn['top'] - lvtn['bottom'])} high, less than {number(kit['lvtn_width'])}")
    require(lvtn["edge_gap"] >= kit["lvtn_space"], ["lvtn.edge_gap", "kit.lvtn_space"],
            f"a cell stopping lvtn short beside one whose lvtn reaches the edge leaves {number(lvtn['edge_gap'])}, less than {number(kit['lvtn_space'])}")
    for key, gap in (("lvtn.bottom", 2 * lvtn["bottom"]), ("lvtn.top", 2 * (height - lvtn["top"]))):
        require(gap == 0 or gap >= kit["lvtn_space"], [key, "kit.lvtn_space"],
                f"lvtn of two rows sharing a rail are {number(gap)} apart, less than {number(kit['lvtn_space'])}")
    require(lvtn["bottom"] <= derived["ndiff_band"][0] and lvtn["top"] >= derived["pdiff_band"][1],
            ["lvtn.bottom", "lvtn.top"], "lvtn band does not span both diffusion bands")

    # side keep-outs
    for key, keep in keepout.items():
        layer = key.removesuffix("_side")
        rule = f"{layer}_space"
        if rule not in kit:
            problems.append(((f"keepout.{key}", f"kit.{rule}"), f"no kit space for {layer}"))
        else:
            require(2 * keep >= kit[rule], [f"keepout.{key}", f"kit.{rule}"],
                    f"abutted cells leave {number(2 * keep)} of {layer}, less than {number(kit[rule])}")

    # taps
    require(derived["tapless_sites_max"] >= 1, ["tap.distance", "tap.sites", "site.width"],
            f"tap reach {number(tap['distance'])} leaves no room for a cell without taps")
    return problems


# LOADING

def to_python(item):
    if isinstance(item, Fraction):
        return float(item)
    if isinstance(item, list):
        return [to_python(element) for element in item]
    return item


def load(path=DEFAULT_PATH):
    try:
        with open(path, "rb") as file:
            table = tomllib.load(file)
    except FileNotFoundError:
        raise RulesError(path, [((), "not found")]) from None
    except OSError as error:
        raise RulesError(path, [((), f"cannot be read ({error.strerror})")]) from None
    except tomllib.TOMLDecodeError as error:
        raise RulesError(path, [((), f"not valid TOML ({error})")]) from None
    except UnicodeDecodeError as error:
        raise RulesError(path, [((), f"not valid TOML ({error})")]) from None

    problems = check_schema(table)
    if problems:
        raise RulesError(path, problems)
    exact_derived = derive(table)
    problems = check_relations(table, exact_derived)
    if problems:
        raise RulesError(path, problems)

    rules = {section: dict(keys) for section, keys in table.items()}
    rules["derived"] = {key: to_python(item) for key, item in exact_derived.items()}
    return rules


def met2_tracks(rules, width):
    """x of every met2 track inside a cell of the given width."""
    pitch, offset = exact(rules["met2"]["pitch"]), exact(rules["met2"]["offset"])
    width = exact(width)
    if width <= 0 or (width / exact(rules["site"]["width"])).denominator != 1:
        raise ValueError(f"cell width {width} is not a positive number of sites")
    return [float(x) for x in met2_positions(pitch, offset, width)]


def diffusion_span(rules, width):
    """Lowest and highest x a logic cell's diffusion may have."""
    keep = rules["keepout"]["diff_side"]
    return [keep, float(exact(width) - exact(keep))]


# TCL OUTPUT

def tcl_word(item):
    if isinstance(item, list):
        return "{" + " ".join(tcl_word(element) for element in item) + "}"
    if isinstance(item, float):
        return repr(item)
    if isinstance(item, int):
        return str(item)
    if re.fullmatch(r"[A-Za-z0-9_.+\-/:]+", item):
        return item
    return "{" + item + "}"


def source_name(path):
    try:
        return Path(path).resolve().relative_to(REPOSITORY).as_posix()
    except ValueError:
        return Path(path).name


def tcl_text(rules, path=DEFAULT_PATH):
    lines = [f"# Generated from {source_name(path)} by template/rules.py. Do not edit."]
    for section, keys in rules.items():
        for key, item in keys.items():
            lines.append(f"set rules({section}.{key}) {tcl_word(item)}")
    return "\n".join(lines) + "\n"


# COMMAND LINE

def summary(rules, path):
    derived = rules["derived"]
    signal = derived["met1_signal_tracks"]
    return "\n".join([
        f"{source_name(path)}: rules hold",
        f"site {rules['site']['name']} {rules['site']['width']} x {rules['site']['height']} um",
        f"met1 signal tracks {len(signal)}, y {signal[0]} to {signal[-1]} um",
        f"met2 tracks per site {len(derived['met2_site_tracks'])},"
        f" x {' '.join(str(x) for x in derived['met2_site_tracks'])} um",
        f"n-device diffusion y {derived['ndiff_band'][0]} to {derived['ndiff_band'][1]} um",
        f"p-device diffusion y {derived['pdiff_band'][0]} to {derived['pdiff_band'][1]} um",
        f"widest cell without taps {derived['tapless_sites_max']} sites ({derived['tapless_width_max']} um)",
    ])


USAGE = "usage: rules.py check [PATH] | rules.py tcl [PATH] OUT"


def main(arguments):
    if not arguments or arguments[0] not in ("check", "tcl"):
        print(USAGE, file=sys.stderr)
        return 2
    command, rest = arguments[0], arguments[1:]
    if command == "check" and len(rest) <= 1:
        path = rest[0] if rest else DEFAULT_PATH
    elif command == "tcl" and len(rest) in (1, 2):
        path = rest[0] if len(rest) == 2 else DEFAULT_PATH
    else:
        print(USAGE, file=sys.stderr)
        return 2

    try:
        rules = load(path)
    except RulesError as error:
        print(error, file=sys.stderr)
        return 1

    if command == "check":
        print(summary(rules, path))
    else:
        Path(rest[-1]).write_text(tcl_text(rules, path))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
