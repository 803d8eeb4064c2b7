import re
import shutil
import subprocess
import sys
import tomllib
from fractions import Fraction
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parent.parent
TEMPLATE = REPOSITORY / "template"
CASES = REPOSITORY / "tests" / "cases" / "rules"
sys.path.insert(0, str(TEMPLATE))

import rules  # noqa: E402
import site_lef  # noqa: E402

REAL = TEMPLATE / "rules.toml"


# TABLE EDITING

class Raw(str):
    pass


def toml_value(value):
    if isinstance(value, Raw):
        return value
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, Fraction):
        return repr(float(value))
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    return repr(value)


def edit(text, dotted, value):
    """Replace, add (key absent) or delete (value None) one key of the table text."""
    section, key = dotted.split(".")
    lines = text.splitlines()
    current = None
    header = None
    for index, line in enumerate(lines):
        match = re.match(r"\s*\[(\w+)\]", line)
        if match:
            current = match.group(1)
            if current == section:
                header = index
            continue
        if current == section and re.match(rf"\s*{re.escape(key)}\s*=", line):
            if value is None:
                del lines[index]
            else:
                lines[index] = f"{key} = {toml_value(value)}"
            return "\n".join(lines) + "\n"
    assert header is not None, f"no section {section}"
    assert value is not None, f"no key {dotted} to delete"
    lines.insert(header + 1, f"{key} = {toml_value(value)}")
    return "\n".join(lines) + "\n"


def edited(*changes):
    text = REAL.read_text()
    for dotted, value in changes:
        text = edit(text, dotted, value)
    return text


def attempt(tmp_path, text):
    path = tmp_path / "rules.toml"
    path.write_text(text)
    try:
        rules.load(path)
    except rules.RulesError as error:
        return path, error
    return path, None


def assert_names(path, error, keys, phrase=""):
    """One line of the message names the file and exactly these keys."""
    assert error is not None, f"no RulesError for {keys}"
    expected = f"{path}: {', '.join(keys)}: "
    lines = [line for line in str(error).splitlines() if line.startswith(expected) and phrase in line]
    assert lines, f"no line starting {expected!r} with {phrase!r} in:\n{error}"


def real():
    return rules.load(REAL)


def exact(dotted):
    section, key = dotted.split(".")
    return rules.exact(tomllib.loads(REAL.read_text())[section][key])


def grid():
    return exact("grid.manufacturing")


def up_to_grid(value):
    steps = value / grid()
    return (-(-steps.numerator // steps.denominator)) * grid()


# REAL TABLE

def test_real_table_loads():
    table = real()
    assert table["site"]["width"] > 0
    derived = table["derived"]
    assert len(derived["met1_signal_tracks"]) == table["met1"]["signal_tracks"]
    assert sorted(derived["met1_rail_tracks"] + derived["met1_signal_tracks"]) == derived["met1_tracks"]
    assert derived["ndiff_band"][0] < derived["ndiff_band"][1] < derived["pdiff_band"][0] < derived["pdiff_band"][1]


def test_default_path_is_the_real_table():
    assert rules.load() == real()


def test_derived_tracks_follow_pitch_and_rails():
    table = real()
    derived = table["derived"]
    pitch = exact("met1.pitch")
    tracks = [rules.exact(y) for y in derived["met1_tracks"]]
    assert tracks[0] == exact("met1.offset")
    assert all(upper - lower == pitch for lower, upper in zip(tracks, tracks[1:]))
    half = exact("rails.width") / 2
    height = exact("site.height")
    for y in derived["met1_rail_tracks"]:
        assert rules.exact(y) <= half or rules.exact(y) >= height - half
    for y in derived["met1_signal_tracks"]:
        assert half < rules.exact(y) < height - half


def test_met2_tracks_for_a_width():
    table = real()
    width = table["site"]["width"]
    pitch = table["met2"]["pitch"]
    tracks = rules.met2_tracks(table, 3 * width)
    assert len(tracks) == round(3 * width / pitch)
    assert tracks[0] == table["met2"]["offset"]
    assert rules.met2_tracks(table, width) == table["derived"]["met2_site_tracks"]
    with pytest.raises(ValueError, match="sites"):
        rules.met2_tracks(table, width + 0.005)
    with pytest.raises(ValueError, match="sites"):
        rules.met2_tracks(table, 0)


def test_tapless_width():
    table = real()
    width = exact("site.width")
    expected = 2 * exact("tap.distance") - 2 * table["tap"]["sites"] * width
    assert rules.exact(table["derived"]["tapless_width_max"]) == expected
    sites = table["derived"]["tapless_sites_max"]
    assert sites * width <= expected < (sites + 1) * width


def test_diffusion_span():
    table = real()
    low, high = rules.diffusion_span(table, 4 * table["site"]["width"])
    assert low == table["keepout"]["diff_side"]
    assert rules.exact(high) == 4 * exact("site.width") - exact("keepout.diff_side")


# Each min or max of the bands is taken with either argument the smaller one.
@pytest.mark.parametrize("changes, band, index, expected", [
    ({"implant.boundary": 1.9, "nwell.bottom": 2.3}, "ndiff_band", 1, "1.9 - 0.125"),
    ({"implant.boundary": 1.985, "nwell.bottom": 2.1}, "ndiff_band", 1, "2.1 - 0.34"),
    ({"implant.boundary": 2.2, "nwell.bottom": 1.9}, "pdiff_band", 0, "2.2 + 0.125"),
    ({"implant.boundary": 1.9, "nwell.bottom": 2.2}, "pdiff_band", 0, "2.2 + 0.18"),
    ({"implant.rail_gap": 0.19, "nwell.overhang": 0.19}, "pdiff_band", 1, "3.33 - 0.19 - 0.125"),
    ({"implant.rail_gap": 0.05, "nwell.overhang": 0.005}, "pdiff_band", 1, "3.33 + 0.005 - 0.18"),
])
def test_band_limits_in_both_orders(changes, band, index, expected):
    table = tomllib.loads(REAL.read_text())
    table["kit"].update(implant_enclose_diff=0.125, ndiff_to_nwell=0.34, nwell_enclose_pdiff=0.18)
    table["site"]["height"] = 3.33
    for dotted, value in changes.items():
        section, key = dotted.split(".")
        table[section][key] = value
    terms = re.findall(r"[-+]?\s*[\d.]+", expected)
    value = sum(Fraction(term.replace(" ", "")) for term in terms)
    assert rules.derive(table)[band][index] == value


# SCHEMA FAILURES

@pytest.mark.parametrize("changes, keys, phrase", [
    ([("met1.pitch", None)], ["met1.pitch"], "missing key"),
    ([("kit.via1_enclosure_end", None)], ["kit.via1_enclosure_end"], "missing key"),
    ([("met1.pitch", "0.37")], ["met1.pitch"], "number"),
    ([("site.width", True)], ["site.width"], "number"),
    ([("met1.signal_tracks", 7.0)], ["met1.signal_tracks"], "integer"),
    ([("met1.signal_tracks", False)], ["met1.signal_tracks"], "integer"),
    ([("met1.signal_tracks", 0)], ["met1.signal_tracks"], "positive"),
    ([("site.name", 3)], ["site.name"], "string"),
    ([("site.name", "ursa{sc")], ["site.name"], "plain name"),
    ([("site.class", "BLOCK")], ["site.class"], "one of"),
    ([("site.symmetry", "Z")], ["site.symmetry"], "symmetries"),
    ([("met2.direction", "diagonal")], ["met2.direction"], "one of"),
    ([("rails.layers", [])], ["rails.layers"], "non-empty"),
    ([("rails.layers", ["met1", "met1"])], ["rails.layers"], "twice"),
    ([("rails.layers", "met1")], ["rails.layers"], "list"),
    ([("marker.gds", [81])], ["marker.gds"], "datatype"),
    ([("marker.gds", [81, -4])], ["marker.gds"], "datatype"),
    ([("met1.pich", 0.37)], ["met1.pich"], "unknown key"),
    ([("kit.poly_spce", 0.21)], ["kit.poly_spce"], "unknown key"),
    ([("nwell.overhang", -0.19)], ["nwell.overhang"], "positive"),
    ([("nwell.overhang", 0)], ["nwell.overhang"], "positive"),
    ([("lvtn.bottom", -0.005)], ["lvtn.bottom"], "negative"),
    ([("kit.met1_space", 0)], ["kit.met1_space"], "positive"),
    ([("tap.distance", Raw("inf"))], ["tap.distance"], "number"),
    ([("tap.distance", Raw("nan"))], ["tap.distance"], "number"),
    ([("met1.offset", 0.1851)], ["met1.offset"], "off the"),
    ([("site.width", 0.482)], ["site.width"], "off the"),
    ([("implant.tap_zone", 0.851)], ["implant.tap_zone"], "off the"),
    ([("keepout.diff_side", 0.177)], ["keepout.diff_side"], "off the"),
])
def test_schema_failure_names_file_and_key(tmp_path, changes, keys, phrase):
    path, error = attempt(tmp_path, edited(*changes))
    assert_names(path, error, keys, phrase)


def test_grid_is_checked_against_the_table_grid(tmp_path):
    path, error = attempt(tmp_path, edited(("grid.manufacturing", 0.01)))
    assert_names(path, error, ["met1.offset"], "off the")
    path, error = attempt(tmp_path, edited(("grid.manufacturing", 0.001), ("met1.offset", 0.186)))
    assert error is not None and all("off the" not in text for _, text in error.problems)


def test_unknown_and_missing_section(tmp_path):
    path, error = attempt(tmp_path, REAL.read_text().replace("[marker]", "[markers]"))
    assert_names(path, error, ["markers"], "unknown section")
    assert_names(path, error, ["marker"], "missing section")


def test_reserved_derived_section(tmp_path):
    path, error = attempt(tmp_path, REAL.read_text() + "\n[derived]\nnwell_top = 3.0\n")
    assert_names(path, error, ["derived"], "unknown section")


def test_section_that_is_not_a_table(tmp_path):
    path, error = attempt(tmp_path, "tap = 3\n" + REAL.read_text().replace("[tap]", "[tap_old]"))
    assert_names(path, error, ["tap"], "table")


def test_missing_file(tmp_path):
    path = tmp_path / "absent.toml"
    with pytest.raises(rules.RulesError, match=rf"^{re.escape(str(path))}: not found"):
        rules.load(path)


@pytest.mark.parametrize("name, phrase", [
    ("garbled.toml", "not valid TOML"),
    ("latin1.toml", "not valid TOML"),
])
def test_garbled_files(name, phrase):
    path = CASES / name
    with pytest.raises(rules.RulesError, match=rf"^{re.escape(str(path))}: {phrase}"):
        rules.load(path)


def test_empty_file_lists_every_section():
    path = CASES / "empty.toml"
    with pytest.raises(rules.RulesError) as caught:
        rules.load(path)
    for section in rules.SCHEMA:
        assert_names(path, caught.value, [section], "missing section")


# RELATIONAL LIMITS
# Each case gives the edits just past the limit and, where one exists, just inside it. The
# values come from the real table, so a change of its numbers moves the cases with it.

def first_signal():
    return rules.exact(real()["derived"]["met1_signal_tracks"][0])


def band(name, index):
    return rules.exact(real()["derived"][name][index])


def relational_cases():
    g = grid()
    pitch, wire = exact("met1.pitch"), exact("met1.wire_width")
    space = exact("kit.met1_space")
    height, width = exact("site.height"), exact("site.width")
    pin_width, pin_height = exact("pins.width"), exact("pins.height")
    via = exact("kit.via1_size")
    gap, zone, boundary = exact("implant.rail_gap"), exact("implant.tap_zone"), exact("implant.boundary")
    implant_width = exact("kit.implant_width")
    nwell_bottom, overhang = exact("nwell.bottom"), exact("nwell.overhang")
    lvtn_bottom, lvtn_top = exact("lvtn.bottom"), exact("lvtn.top")
    lvtn_space = exact("kit.lvtn_space")
    edge_gap = exact("lvtn.edge_gap")
    signals = len(real()["derived"]["met1_signal_tracks"])
    wire_rail = 2 * (first_signal() - wire / 2 - space)
    pin_rail = 2 * (first_signal() - pin_height / 2 - space)
    pin_wire = 2 * (pitch - wire / 2 - space)
    lvtn_half = up_to_grid(lvtn_space / 2)
    tap_sites = real()["tap"]["sites"]
    tap_reach = tap_sites * width + width / 2
    ntap_low, ptap_high = band("ntap_band", 0), band("ptap_band", 1)
    pdiff_high = band("pdiff_band", 1)
    ndiff_low = band("ndiff_band", 0)
    rail = ["rails.width", "met1.offset", "met1.wire_width", "kit.met1_space"]
    return [
        ("met1 pitch", {"kit.met1_space": pitch - wire + g / 10}, {"kit.met1_space": pitch - wire},
         ["met1.pitch", "met1.wire_width", "kit.met1_space"], "pitch"),
        ("wire to rail", {"rails.width": wire_rail + 2 * g}, {"rails.width": wire_rail}, rail, "from a rail"),
        ("pin to rail", {"rails.width": pin_rail + 2 * g}, {"rails.width": pin_rail},
         ["pins.height", "rails.width", "met1.offset", "kit.met1_space"], "from a rail"),
        ("pin to wire", {"pins.height": pin_wire + 2 * g}, {"pins.height": pin_wire},
         ["pins.height", "met1.pitch", "met1.wire_width", "kit.met1_space"], "next track"),
        ("pin to pin", {"pins.width": exact("met2.pitch") - space + 2 * g},
         {"pins.width": exact("met2.pitch") - space}, ["pins.width", "met2.pitch", "kit.met1_space"], "apart"),
        ("via1 across", {"kit.via1_enclosure": (min(pin_width, pin_height) - via) / 2 + g / 10},
         {"kit.via1_enclosure": (min(pin_width, pin_height) - via) / 2},
         ["pins.width", "pins.height", "kit.via1_size", "kit.via1_enclosure", "kit.via1_enclosure_end"], "via1"),
        ("via1 along", {"kit.via1_enclosure_end": (max(pin_width, pin_height) - via) / 2 + g / 10},
         {"kit.via1_enclosure_end": (max(pin_width, pin_height) - via) / 2},
         ["pins.width", "pins.height", "kit.via1_size", "kit.via1_enclosure", "kit.via1_enclosure_end"], "via1"),
        ("via1 across, pin turned",
         {"pins.width": pin_height, "pins.height": pin_width,
          "kit.via1_enclosure": (min(pin_width, pin_height) - via) / 2 + g / 10},
         {"pins.width": pin_height, "pins.height": pin_width,
          "kit.via1_enclosure": (min(pin_width, pin_height) - via) / 2},
         ["pins.width", "pins.height", "kit.via1_size", "kit.via1_enclosure", "kit.via1_enclosure_end"], "via1"),
        ("via1 along, pin turned",
         {"pins.width": pin_height, "pins.height": pin_width,
          "kit.via1_enclosure_end": (max(pin_width, pin_height) - via) / 2 + g / 10},
         {"pins.width": pin_height, "pins.height": pin_width,
          "kit.via1_enclosure_end": (max(pin_width, pin_height) - via) / 2},
         ["pins.width", "pins.height", "kit.via1_size", "kit.via1_enclosure", "kit.via1_enclosure_end"], "via1"),
        ("pin width", {"kit.met1_width": min(pin_width, pin_height) + g / 10},
         {"kit.met1_width": min(pin_width, pin_height)}, ["pins.width", "pins.height", "kit.met1_width"],
         "narrower"),
        ("wire width", {"kit.met1_width": wire + g / 10}, {"kit.met1_width": wire},
         ["met1.wire_width", "kit.met1_width"], "kit minimum"),
        ("signal tracks more", {"met1.signal_tracks": signals + 1}, None,
         ["met1.signal_tracks", "met1.pitch", "met1.offset", "rails.width"], "clear of the rails"),
        ("signal tracks fewer", {"met1.signal_tracks": signals - 1}, None,
         ["met1.signal_tracks", "met1.pitch", "met1.offset", "rails.width"], "clear of the rails"),
        ("track under rail", {"rails.width": 2 * first_signal()}, None,
         ["met1.signal_tracks", "met1.pitch", "met1.offset", "rails.width"], "clear of the rails"),
        ("met1 symmetric", {"met1.offset": exact("met1.offset") - g}, None,
         ["met1.offset", "met1.pitch", "site.height"], "symmetric"),
        ("met1 offset", {"met1.offset": pitch}, {"met1.offset": pitch - g}, ["met1.offset", "met1.pitch"],
         "less than"),
        ("row height", {"site.height": height + g}, None, ["site.height", "met1.pitch"], "met1 pitches"),
        ("met3 pitch", {"met3.pitch": 2 * pitch + g}, {"met3.pitch": 3 * pitch}, ["met3.pitch", "met1.pitch"],
         "met1 pitches"),
        ("met2 pitch", {"kit.met2_space": exact("met2.pitch") - exact("kit.met2_width") + g / 10},
         {"kit.met2_space": exact("met2.pitch") - exact("kit.met2_width")},
         ["met2.pitch", "kit.met2_width", "kit.met2_space"], "pitch"),
        ("site width", {"site.width": width + g}, {"site.width": 2 * width}, ["site.width", "met2.pitch"],
         "met2 pitches"),
        ("met2 offset", {"met2.offset": exact("met2.pitch")}, {"met2.offset": exact("met2.pitch") - g},
         ["met2.offset", "met2.pitch"], "less than"),
        ("met2 symmetric", {"met2.offset": exact("met2.offset") - g}, None,
         ["met2.offset", "met2.pitch", "site.width"], "symmetric"),
        ("rail on li1", {"kit.li1_width": exact("rails.width") + g / 10}, {"kit.li1_width": exact("rails.width")},
         ["rails.width", "kit.li1_width"], "li1 minimum"),
        ("rail half width", {"rails.width": exact("rails.width") + g}, {"rails.width": exact("rails.width") - 2 * g},
         ["rails.width", "grid.manufacturing"], "half width"),
        ("pin half height", {"pins.height": pin_height - g}, None, ["pins.height", "grid.manufacturing"],
         "half width"),
        ("nwell width", {"kit.nwell_width": height + overhang - nwell_bottom + g / 10},
         {"kit.nwell_width": height + overhang - nwell_bottom},
         ["nwell.bottom", "nwell.overhang", "site.height", "kit.nwell_width"], "high"),
        ("nwell space at VGND", {"kit.nwell_space": 2 * nwell_bottom + g / 10},
         {"kit.nwell_space": 2 * nwell_bottom}, ["nwell.bottom", "kit.nwell_space"], "sharing VGND"),
        ("implant rail gap", {"kit.implant_space": 2 * gap + g / 10}, {"kit.implant_space": 2 * gap},
         ["implant.rail_gap", "kit.implant_space"], "sharing a rail"),
        ("tap zone", {"implant.tap_zone": gap + implant_width - g}, {"implant.tap_zone": gap + implant_width},
         ["implant.rail_gap", "implant.tap_zone", "kit.implant_width"], "tap zone at VGND"),
        ("nsdm band", {"implant.boundary": gap + implant_width - g}, {"implant.boundary": gap + implant_width},
         ["implant.rail_gap", "implant.boundary", "kit.implant_width"], "nsdm band"),
        ("psdm band", {"implant.boundary": height - gap - implant_width + g},
         {"implant.boundary": height - gap - implant_width},
         ["implant.boundary", "implant.rail_gap", "site.height", "kit.implant_width"], "psdm band"),
        ("tap nsdm band", {"implant.tap_zone": boundary - implant_width + g},
         {"implant.tap_zone": boundary - implant_width},
         ["implant.tap_zone", "implant.boundary", "kit.implant_width"], "nsdm band of the tap cell"),
        ("tap psdm band", {"implant.tap_zone": height - boundary - implant_width + g},
         {"implant.tap_zone": height - boundary - implant_width},
         ["implant.boundary", "implant.tap_zone", "site.height", "kit.implant_width"], "psdm band of the tap cell"),
        ("tap diffusion", {"kit.implant_enclose_diff": (zone - gap) / 2},
         {"kit.implant_enclose_diff": (zone - gap) / 2 - g / 10},
         ["implant.tap_zone", "implant.rail_gap", "kit.implant_enclose_diff"], "p-tap diffusion band"),
        ("n-tap in well", {"nwell.bottom": ntap_low + g}, {"nwell.bottom": ntap_low},
         ["implant.tap_zone", "nwell.bottom"], "below the n-well"),
        ("p-tap out of well", {"nwell.bottom": ptap_high - g}, {"nwell.bottom": ptap_high},
         ["implant.tap_zone", "nwell.bottom"], "into the n-well"),
        ("ndiff band", {"kit.ndiff_to_nwell": nwell_bottom - ndiff_low},
         {"kit.ndiff_to_nwell": nwell_bottom - ndiff_low - g / 10},
         ["implant.rail_gap", "implant.boundary", "nwell.bottom", "kit.implant_enclose_diff", "kit.ndiff_to_nwell"],
         "n-device"),
        ("pdiff band", {"implant.boundary": pdiff_high - exact("kit.implant_enclose_diff")},
         {"implant.boundary": pdiff_high - exact("kit.implant_enclose_diff") - g},
         ["implant.rail_gap", "implant.boundary", "nwell.bottom", "nwell.overhang", "kit.implant_enclose_diff",
          "kit.nwell_enclose_pdiff"], "p-device"),
        ("lvtn width", {"kit.lvtn_width": lvtn_top - lvtn_bottom + g / 10}, {"kit.lvtn_width": lvtn_top - lvtn_bottom},
         ["lvtn.bottom", "lvtn.top", "kit.lvtn_width"], "lvtn band"),
        ("lvtn edge gap", {"kit.lvtn_space": edge_gap + g / 10}, {"kit.lvtn_space": edge_gap},
         ["lvtn.edge_gap", "kit.lvtn_space"], "stopping lvtn short"),
        ("lvtn at VGND", {"lvtn.bottom": lvtn_half - g}, {"lvtn.bottom": lvtn_half},
         ["lvtn.bottom", "kit.lvtn_space"], "sharing a rail"),
        ("lvtn at VPWR", {"lvtn.top": height - lvtn_half + g}, {"lvtn.top": height - lvtn_half},
         ["lvtn.top", "kit.lvtn_space"], "sharing a rail"),
        ("lvtn merged at VGND", {"lvtn.bottom": g}, {"lvtn.bottom": 0}, ["lvtn.bottom", "kit.lvtn_space"],
         "sharing a rail"),
        ("lvtn above cell", {"lvtn.top": height + g}, {"lvtn.top": height}, ["lvtn.top", "site.height"],
         "above the cell"),
        ("lvtn over ndiff", {"lvtn.bottom": ndiff_low + g}, {"lvtn.bottom": ndiff_low},
         ["lvtn.bottom", "lvtn.top"], "diffusion bands"),
        ("lvtn over pdiff", {"lvtn.top": pdiff_high - g}, {"lvtn.top": pdiff_high},
         ["lvtn.bottom", "lvtn.top"], "diffusion bands"),
        ("diff keep-out", {"keepout.diff_side": up_to_grid(exact("kit.diff_space") / 2) - g},
         {"keepout.diff_side": up_to_grid(exact("kit.diff_space") / 2)}, ["keepout.diff_side", "kit.diff_space"],
         "abutted"),
        ("poly keep-out", {"keepout.poly_side": up_to_grid(exact("kit.poly_space") / 2) - g},
         {"keepout.poly_side": up_to_grid(exact("kit.poly_space") / 2)}, ["keepout.poly_side", "kit.poly_space"],
         "abutted"),
        ("li1 keep-out", {"keepout.li1_side": up_to_grid(exact("kit.li1_space") / 2) - g},
         {"keepout.li1_side": up_to_grid(exact("kit.li1_space") / 2)}, ["keepout.li1_side", "kit.li1_space"],
         "abutted"),
        ("tap reach", {"tap.distance": tap_reach - g / 10}, {"tap.distance": tap_reach},
         ["tap.distance", "tap.sites", "site.width"], "no room"),
        ("met1 direction", {"met1.direction": "vertical"}, None, ["met1.direction"], "horizontally"),
        ("met2 direction", {"met2.direction": "horizontal"}, None, ["met2.direction"], "vertically"),
        ("met3 direction", {"met3.direction": "vertical"}, None, ["met3.direction", "met2.direction"], "across"),
        ("rail layers", {"rails.layers": ["li1"]}, None, ["rails.layers"], "met1 must carry"),
        ("rail layer rule", {"rails.layers": ["li1", "met1", "met2x"]}, None, ["rails.layers", "kit.met2x_width"],
         "no kit minimum"),
        ("rail names", {"rails.power": "VGND"}, None, ["rails.power", "rails.ground"], "share"),
        ("well names", {"nwell.well_power": "VNB"}, None, ["nwell.well_power", "nwell.well_ground"], "share"),
        ("pin layer", {"pins.layer": "met2"}, None, ["pins.layer"], "met1 rectangles"),
    ]


CASE_NAMES = [case[0] for case in relational_cases()]


def case(name):
    return next(item for item in relational_cases() if item[0] == name)


@pytest.mark.parametrize("name", CASE_NAMES)
def test_limit_just_past(tmp_path, name):
    _, past, _, keys, phrase = case(name)
    path, error = attempt(tmp_path, edited(*past.items()))
    assert_names(path, error, keys, phrase)


@pytest.mark.parametrize("name", [name for name in CASE_NAMES if case(name)[2] is not None])
def test_limit_just_inside(tmp_path, name):
    _, _, inside, keys, phrase = case(name)
    text = edited(*inside.items())
    assert rules.check_schema(tomllib.loads(text)) == []
    _, error = attempt(tmp_path, text)
    if error is not None:
        assert not any(found == tuple(keys) and phrase in line for found, line in error.problems), str(error)


def test_rail_width_of_070_fails_on_wire_clearance(tmp_path):
    path, error = attempt(tmp_path, edited(("rails.width", 0.70)))
    assert_names(path, error, ["rails.width", "met1.offset", "met1.wire_width", "kit.met1_space"], "from a rail")


# The rail clearance is the smaller of two; either rail may be the near one.
@pytest.mark.parametrize("offset, rail_width, fails", [
    (0.19, 0.70, True),
    (0.18, 0.70, True),
    (0.19, 0.68, False),
    (0.18, 0.68, False),
])
def test_rail_clearance_either_rail(tmp_path, offset, rail_width, fails):
    text = edited(("met1.offset", offset), ("rails.width", rail_width), ("met1.pitch", 0.37),
                  ("met1.wire_width", 0.14), ("kit.met1_space", 0.14), ("site.height", 3.33),
                  ("pins.height", 0.10))
    path, error = attempt(tmp_path, text)
    keys = ("rails.width", "met1.offset", "met1.wire_width", "kit.met1_space")
    found = error is not None and any(problem[0] == keys for problem in error.problems)
    assert found == fails, str(error)


def test_all_problems_reported_together(tmp_path):
    path, error = attempt(tmp_path, edited(("kit.diff_space", 1.0), ("kit.poly_space", 1.0)))
    assert_names(path, error, ["keepout.diff_side", "kit.diff_space"], "abutted")
    assert_names(path, error, ["keepout.poly_side", "kit.poly_space"], "abutted")


# TCL OUTPUT

TCL_LINE = re.compile(r"set rules\(([a-z0-9_]+\.[a-z0-9_]+)\) (\{[^{}]*\}|\S+)")


def flatten(table):
    words = {}
    for section, keys in table.items():
        for key, value in keys.items():
            if isinstance(value, str):
                items = value.split()
            else:
                items = value if isinstance(value, list) else [value]
            words[f"{section}.{key}"] = [str(item) if isinstance(item, str) else item for item in items]
    return words


def same(expected, found):
    if isinstance(expected, str):
        return expected == found
    return float(found) == expected


def test_tcl_round_trip(tmp_path):
    out = tmp_path / "rules.tcl"
    assert rules.main(["tcl", str(REAL), str(out)]) == 0
    lines = out.read_text().splitlines()
    assert lines[0] == "# Generated from template/rules.toml by template/rules.py. Do not edit."
    parsed = {}
    for line in lines[1:]:
        match = TCL_LINE.fullmatch(line)
        assert match, line
        word = match.group(2)
        parsed[match.group(1)] = word[1:-1].split() if word.startswith("{") else [word]
    expected = flatten(real())
    assert parsed.keys() == expected.keys()
    for name, values in expected.items():
        assert len(parsed[name]) == len(values), name
        assert all(same(value, word) for value, word in zip(values, parsed[name])), name
    assert "derived.met1_signal_tracks" in parsed and "derived.ndiff_band" in parsed


def test_tcl_sources_in_tclsh(tmp_path):
    tclsh = shutil.which("tclsh")
    assert tclsh is not None, "tclsh is not on the path; .ci/run installs it"
    out = tmp_path / "rules.tcl"
    assert rules.main(["tcl", str(REAL), str(out)]) == 0
    script = tmp_path / "dump.tcl"
    script.write_text(f"source {{{out}}}\n"
                      "foreach name [lsort [array names rules]] {\n"
                      "    puts \"$name\\t[join $rules($name) \\t]\"\n"
                      "}\n")
    result = subprocess.run([tclsh, str(script)], capture_output=True, text=True, check=True)
    dumped = {}
    for line in result.stdout.splitlines():
        name, *words = line.split("\t")
        dumped[name] = words
    expected = flatten(real())
    assert dumped.keys() == expected.keys()
    for name, values in expected.items():
        assert len(dumped[name]) == len(values), name
        assert all(same(value, word) for value, word in zip(values, dumped[name])), name


def test_tcl_word_quoting():
    assert rules.tcl_word("X Y") == "{X Y}"
    assert rules.tcl_word(["a b", "c"]) == "{{a b} c}"
    assert rules.tcl_word([]) == "{}"
    assert rules.tcl_word(-0.27) == "-0.27"


# COMMAND LINE

def run(*arguments):
    return subprocess.run([sys.executable, *arguments], capture_output=True, text=True, cwd=REPOSITORY)


def test_check_command():
    result = run("template/rules.py", "check")
    assert result.returncode == 0, result.stderr
    assert "signal tracks" in result.stdout


def test_check_command_fails_on_bad_table(tmp_path):
    path = tmp_path / "rules.toml"
    path.write_text(edited(("met1.pitch", None)))
    result = run("template/rules.py", "check", str(path))
    assert result.returncode == 1
    assert f"{path}: met1.pitch: missing key" in result.stderr


def test_tcl_command_writes_nothing_on_bad_table(tmp_path):
    path = tmp_path / "rules.toml"
    path.write_text(edited(("site.width", "wide")))
    out = tmp_path / "rules.tcl"
    result = run("template/rules.py", "tcl", str(path), str(out))
    assert result.returncode == 1
    assert "site.width" in result.stderr
    assert not out.exists()


@pytest.mark.parametrize("arguments", [[], ["lint"], ["check", "a", "b"], ["tcl"], ["tcl", "a", "b", "c"]])
def test_usage(arguments):
    result = run("template/rules.py", *arguments)
    assert result.returncode == 2
    assert "usage" in result.stderr


# SITE LEF

def test_site_lef_matches_committed(tmp_path):
    out = tmp_path / "site.lef"
    result = run("template/site_lef.py", str(out))
    assert result.returncode == 0, result.stderr
    assert out.read_text() == (TEMPLATE / "ursa_sc_site.lef").read_text()


def test_site_lef_content():
    table = real()
    text = site_lef.site_lef(table)
    assert text.startswith("# Generated by template/site_lef.py from template/rules.toml. Do not edit.\n")
    assert "VERSION 5.7 ;" in text
    assert f"SITE {table['site']['name']}\n" in text
    assert f"  CLASS {table['site']['class']} ;" in text
    assert f"  SYMMETRY {table['site']['symmetry']} ;" in text
    size = re.search(r"SIZE (\S+) BY (\S+) ;", text)
    assert (float(size.group(1)), float(size.group(2))) == (table["site"]["width"], table["site"]["height"])
    assert text.rstrip().endswith("END LIBRARY")


def test_site_lef_fails_on_bad_table(tmp_path):
    path = tmp_path / "rules.toml"
    path.write_text(edited(("site.height", None)))
    out = tmp_path / "site.lef"
    result = run("template/site_lef.py", str(out), str(path))
    assert result.returncode == 1
    assert f"{path}: site.height: missing key" in result.stderr
    assert not out.exists()
