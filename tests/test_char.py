import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parent.parent
CASES = REPOSITORY / "tests" / "cases" / "char"
WAVES = CASES / "waves"
sys.path.insert(0, str(REPOSITORY))

from char import cells, config, liberty, measure, run, spice  # noqa: E402
from char.errors import CharError  # noqa: E402

VDD = 0.5
NANOSECOND = 1e-9
CORNER = config.Corner("tt_025C_0v50", "tt", VDD, 25.0)
BSREP_1 = cells.find("bsrep_1")
REP_INV_4 = cells.find("rep_inv_4")

# Stand-in netlist of 1 kohm into 1 pF, with 500 Mohm across the supply
RC_SERIES = 1e3
RC_GROUND = 1e-12
RC_LEAK = 500e6


# SYNTHETIC WAVEFORMS

def straight(corners, moment):
    """Value at a moment of the straight segments through the (time, value) corners."""
    if moment <= corners[0][0]:
        return corners[0][1]
    for (left, low), (right, high) in zip(corners, corners[1:]):
        if moment <= right:
            return low + (high - low) * (moment - left) / (right - left)
    return corners[-1][1]


def waves(cell, output, input_rising=True, output_rising=True, supply=((0, -2e-9),),
          input_current=((0, 0.0),), stop_ns=40.0):
    """Time and columns of one edge, sampled at every corner of its traces. The input ramps from 1 to
    3 ns. output gives (ns, share of the swing towards the edge's rail), the currents (ns, A)."""
    start, end = (0.0, VDD) if input_rising else (VDD, 0.0)
    swing = [(moment, VDD * share if output_rising else VDD * (1 - share)) for moment, share in output]
    traces = [[(0, start), (1, start), (3, end)], swing, list(input_current), list(supply)]
    moments = sorted({moment for trace in traces for moment, _ in trace} | {stop_ns})
    time = [moment * NANOSECOND for moment in moments]
    values = [[straight(trace, moment) for moment in moments] for trace in traces]
    ground = [-(current + supplied) for current, supplied in zip(values[2], values[3])]
    return time, dict(zip(spice.columns(cell), [*values, ground]))


def point_waves(cell, input_rising, delay_ns, transition_ns, energy=0.0, charge=0.0, static=1e-9,
                final=1.0, tail=0.0):
    """A straight output edge with the given delay and 20-80% transition, the supply drawing energy
    above its static power in a triangle from 2 to 6 ns (and tail in one from 32 to 36 ns), and
    charge going into the input during its ramp."""
    output_rising = input_rising == cells.positive_unate(cell)
    length = transition_ns / (measure.SLEW_UPPER - measure.SLEW_LOWER)
    middle = 2 + delay_ns
    output = [(0, 0.0), (middle - length / 2, 0.0), (middle + length / 2, final)]
    base = -static / VDD
    peak = energy / (VDD * 2 * NANOSECOND)
    tail_peak = tail / (VDD * 2 * NANOSECOND)
    supply = [(0, base), (2, base), (4, base - peak), (6, base), (32, base), (34, base - tail_peak), (36, base)]
    flow = charge / NANOSECOND * (-1 if input_rising else 1)
    current = [(0, 0.0), (1, 0.0), (2, flow), (3, 0.0)]
    return waves(cell, output, input_rising, output_rising, supply, current)


def write_waves(path, time, columns):
    lines = [" " + "".join(f"{name:<16}" for name in ["time", *columns]).rstrip()]
    for index, moment in enumerate(time):
        row = [moment, *(values[index] for values in columns.values())]
        lines.append("".join(f"{value: .12e} " for value in row))
    path.write_text("\n".join(lines) + "\n")


# MEASUREMENT: READING WRDATA

def test_missing_waves_fail(tmp_path):
    with pytest.raises(CharError, match="r_0_0.txt is missing: ngspice did not write it"):
        measure.read_waves(tmp_path / "r_0_0.txt", spice.columns(BSREP_1))


@pytest.mark.parametrize("case, message", [
    ("empty", r"empty.txt is empty"),
    ("wrong_header", r"columns time v\(a\) v\(y\) .*, expected time v\(a\) v\(x\)"),
    ("short_row", r"short_row.txt:4: 5 columns, expected 6"),
    ("not_a_number", r"not_a_number.txt:4: not a number in '.*5.0146940Ge-11"),
    ("non_finite", r"non_finite.txt:4: non-finite value"),
    ("infinite", r"infinite.txt:4: non-finite value"),
    ("backwards", r"backwards.txt:4: time runs backwards"),
    ("two_rows", r"two_rows.txt holds no waveform"),
])
def test_garbled_waves_fail(case, message):
    with pytest.raises(CharError, match=message):
        measure.read_waves(WAVES / f"{case}.txt", spice.columns(BSREP_1))


# MEASUREMENT: WORKED CASES

def test_rising_edge_against_worked_values():
    time, columns = measure.read_waves(WAVES / "pwl_rise.txt", spice.columns(BSREP_1))
    point = measure.measure(time, columns, VDD, True, True, "pwl_rise")

    # input 50% at 2 ns, output 20%, 50% and 80% at 2.8, 4 and 5.2 ns
    assert point.delay == pytest.approx(2e-9, rel=1e-9)
    assert point.transition == pytest.approx(2.4e-9, rel=1e-9)

    # 10 uA above a static 2 nA (4 nA after the input's 50%) for 2 ns at 0.5 V
    assert point.energy == pytest.approx(1e-14, rel=1e-9)

    # 1 uA into the input for 2 ns, then 1 pA of gate leakage for 7 ns
    assert point.charge == pytest.approx(2e-15 + 7e-21, rel=1e-9)

    # The input source delivers 0.5 pW at the end, so it counts with the supply.
    assert point.static_start == pytest.approx(1e-9, rel=1e-9)
    assert point.static_end == pytest.approx(2e-9 + 0.5e-12, rel=1e-9)
    assert point.tail == pytest.approx(0.0, abs=1e-30)


def test_falling_edge_against_worked_values():
    time, columns = measure.read_waves(WAVES / "pwl_fall.txt", spice.columns(REP_INV_4))
    point = measure.measure(time, columns, VDD, True, False, "pwl_fall")

    # input 50% at 2 ns, output 80%, 50% and 20% at 4, 5.5 and 7 ns
    assert point.delay == pytest.approx(3.5e-9, rel=1e-9)
    assert point.transition == pytest.approx(3e-9, rel=1e-9)

    # 20 uA of crowbar current above a static 1 nA for 1 ns at 0.5 V
    assert point.energy == pytest.approx(1e-14, rel=1e-9)
    assert point.charge == pytest.approx(4e-15 + 9e-21, rel=1e-9)
    assert point.static_start == pytest.approx(1e-9, rel=1e-9)
    assert point.static_end == pytest.approx(0.5e-9 + 0.5e-12, rel=1e-9)


def test_supply_current_sign():
    # The same edge with the supply current written as a sink gives negative power.
    time, columns = measure.read_waves(WAVES / "pwl_rise.txt", spice.columns(BSREP_1))
    columns["i(vvpwr)"] = [-value for value in columns["i(vvpwr)"]]
    point = measure.measure(time, columns, VDD, True, True, "pwl_rise")
    assert point.energy == pytest.approx(-1e-14, rel=1e-9)
    assert point.static_start == pytest.approx(-1e-9, rel=1e-9)


# MEASUREMENT: LIMITS

# The 80% crossing lands in the last interval, from 0.75 at 9.9 ns to the final share at 10 ns.
def near_end(final):
    return [(0, 0.0), (3, 0.0), (9.9, 0.75), (10, final)]


@pytest.mark.parametrize("output_rising", [True, False], ids=["rising", "falling"])
def test_edge_crossing_just_before_the_end_passes(output_rising):
    time, columns = waves(BSREP_1, near_end(0.985), output_rising, output_rising, stop_ns=10)
    point = measure.measure(time, columns, VDD, output_rising, output_rising, "near end")
    lower = 3 + 0.2 / 0.75 * 6.9
    upper = 9.9 + (0.8 - 0.75) / (0.985 - 0.75) * 0.1
    assert upper < 10
    assert point.transition == pytest.approx((upper - lower) * NANOSECOND, rel=1e-9)


@pytest.mark.parametrize("output_rising", [True, False], ids=["rising", "falling"])
def test_output_just_inside_its_rail_passes(output_rising):
    time, columns = waves(BSREP_1, near_end(0.9801), output_rising, output_rising, stop_ns=10)
    measure.measure(time, columns, VDD, output_rising, output_rising, "inside")


@pytest.mark.parametrize("output_rising", [True, False], ids=["rising", "falling"])
def test_output_just_short_of_its_rail_fails(output_rising):
    time, columns = waves(BSREP_1, near_end(0.9799), output_rising, output_rising, stop_ns=10)
    with pytest.raises(CharError, match="not within 2% of its rail; the run is too short"):
        measure.measure(time, columns, VDD, output_rising, output_rising, "short")


@pytest.mark.parametrize("output_rising", [True, False], ids=["rising", "falling"])
def test_crossing_just_past_the_end_fails(output_rising):
    # 80% would be crossed 0.2 ps after the last sample
    time, columns = waves(BSREP_1, near_end(0.7999), output_rising, output_rising, stop_ns=10)
    with pytest.raises(CharError, match="too short"):
        measure.measure(time, columns, VDD, output_rising, output_rising, "past")


@pytest.mark.parametrize("output_rising", [True, False], ids=["rising", "falling"])
def test_transition_from_the_last_crossings(output_rising):
    # A bump past 20% at 4 ns falls back before the edge, which runs from 0.1 at 6 ns to 1 at 8 ns.
    output = [(0, 0.0), (3, 0.0), (4, 0.3), (5, 0.1), (6, 0.1), (8, 1.0)]
    time, columns = waves(BSREP_1, output, output_rising, output_rising)
    point = measure.measure(time, columns, VDD, output_rising, output_rising, "bump")
    assert point.delay == pytest.approx((6 + 0.4 / 0.9 * 2 - 2) * NANOSECOND, rel=1e-9)
    assert point.transition == pytest.approx(0.6 / 0.9 * 2 * NANOSECOND, rel=1e-9)


@pytest.mark.parametrize("output_rising", [True, False], ids=["rising", "falling"])
def test_output_crossing_both_ways_fails(output_rising):
    output = [(0, 0.0), (3, 0.0), (4, 0.6), (5, 0.4), (8, 1.0)]
    time, columns = waves(BSREP_1, output, output_rising, output_rising)
    with pytest.raises(CharError, match="crosses 50% of VDD both ways"):
        measure.measure(time, columns, VDD, output_rising, output_rising, "glitch")


@pytest.mark.parametrize("output_rising", [True, False], ids=["rising", "falling"])
def test_output_from_the_wrong_rail_fails(output_rising):
    time, columns = waves(BSREP_1, [(0, 1.0), (8, 1.0)], output_rising, output_rising)
    with pytest.raises(CharError, match="not at the other rail"):
        measure.measure(time, columns, VDD, output_rising, output_rising, "wrong rail")


@pytest.mark.parametrize("input_rising", [True, False], ids=["rising", "falling"])
def test_input_from_the_wrong_level_fails(input_rising):
    time, columns = waves(BSREP_1, [(0, 0.0), (3, 0.0), (8, 1.0)], not input_rising, input_rising)
    with pytest.raises(CharError, match="the input starts at the wrong level"):
        measure.measure(time, columns, VDD, input_rising, input_rising, "wrong input")


# COLLECTED TABLES

LOAD_PF = 0.02
FIRST = dict(delay_ns=2.0, transition_ns=1.5, energy=40e-15, charge=6e-15, static=1e-9)
SECOND = dict(delay_ns=3.5, transition_ns=2.5, energy=25e-15, charge=8e-15, static=3e-9)


def entry(file, load_pf, input_rising, row=0, column=0):
    return (file, None, load_pf * 1e-12, None, None, input_rising, row, column)


def write_point(folder, cell, file, input_rising, **shape):
    write_waves(folder / file, *point_waves(cell, input_rising, **shape))


def collect(folder, cell, found, loads_pf=(LOAD_PF,)):
    return run.collect(cell, CORNER, (1.0,), loads_pf, found, folder)


@pytest.mark.parametrize("cell, follows", [(BSREP_1, "rise"), (REP_INV_4, "fall")], ids=["bsrep_1", "rep_inv_4"])
@pytest.mark.parametrize("rising, falling", [(FIRST, SECOND), (SECOND, FIRST)], ids=["first", "second"])
def test_edges_land_in_the_output_edge_table(tmp_path, cell, follows, rising, falling):
    write_point(tmp_path, cell, "r_0_0.txt", True, **rising)
    write_point(tmp_path, cell, "f_0_0.txt", False, **falling)
    table = collect(tmp_path, cell, [entry("r_0_0.txt", LOAD_PF, True), entry("f_0_0.txt", LOAD_PF, False)])

    # "rise" and "fall" name the output edge
    by_edge = {follows: rising, ({"rise", "fall"} - {follows}).pop(): falling}
    load_energy = LOAD_PF * 1e-12 * VDD ** 2
    for edge, shape in by_edge.items():
        assert table.delay[edge][0][0] == pytest.approx(shape["delay_ns"] * NANOSECOND, rel=1e-9)
        assert table.transition[edge][0][0] == pytest.approx(shape["transition_ns"] * NANOSECOND, rel=1e-9)
        expected = shape["energy"] - (load_energy if edge == "rise" else 0.0)
        assert table.energy[edge][0][0] == pytest.approx(expected, rel=1e-9)

    # Capacitance goes by the input edge, leakage by the held input level.
    assert table.capacitance["rise"] == pytest.approx(rising["charge"] / VDD, rel=1e-9)
    assert table.capacitance["fall"] == pytest.approx(falling["charge"] / VDD, rel=1e-9)
    assert table.leakage[0] == pytest.approx(rising["static"], rel=1e-9)
    assert table.leakage[1] == pytest.approx(falling["static"], rel=1e-9)


def test_points_land_by_slew_and_load(tmp_path):
    slews, loads = (1.0, 2.0), (0.02, 0.06, 0.2)
    found = []
    for row in range(len(slews)):
        for column, load in enumerate(loads):
            for input_rising, edge in ((True, "r"), (False, "f")):
                file = f"{edge}_{row}_{column}.txt"
                delay = 1 + row + column / 10 + (0 if input_rising else 0.05)
                write_point(tmp_path, BSREP_1, file, input_rising, delay_ns=delay, transition_ns=1.5)
                found.append(entry(file, load, input_rising, row, column))
    table = run.collect(BSREP_1, CORNER, slews, loads, found, tmp_path)

    for row in range(len(slews)):
        for column, load in enumerate(loads):
            delay = (1 + row + column / 10) * NANOSECOND
            assert table.delay["rise"][row][column] == pytest.approx(delay, rel=1e-9)
            assert table.delay["fall"][row][column] == pytest.approx(delay + 0.05 * NANOSECOND, rel=1e-9)

            # Each point's own load comes off its rising energy.
            assert table.energy["rise"][row][column] == pytest.approx(-load * 1e-12 * VDD ** 2, rel=1e-9)
            assert table.energy["fall"][row][column] == pytest.approx(0.0, abs=1e-27)


def held_state_table(folder, statics):
    found = []
    for column, static in enumerate(statics):
        write_point(folder, BSREP_1, f"r_0_{column}.txt", True, delay_ns=2.0, transition_ns=1.5, static=static)
        write_point(folder, BSREP_1, f"f_0_{column}.txt", False, delay_ns=2.0, transition_ns=1.5, static=2e-9)
        found += [entry(f"r_0_{column}.txt", LOAD_PF, True, 0, column),
                  entry(f"f_0_{column}.txt", LOAD_PF, False, 0, column)]
    return collect(folder, BSREP_1, found, (LOAD_PF, 3 * LOAD_PF))


# 1.02% apart against their median is past the 1% bound, 0.99% is inside it
@pytest.mark.parametrize("statics", [(1e-9, 1.0102e-9), (1.0102e-9, 1e-9)], ids=["higher_last", "higher_first"])
def test_held_states_apart_fail(tmp_path, statics):
    with pytest.raises(CharError, match="A=0 starts from 1e-09 to 1.01e-09 W, not one operating point"):
        held_state_table(tmp_path, statics)


@pytest.mark.parametrize("statics", [(1e-9, 1.0099e-9), (1.0099e-9, 1e-9)], ids=["higher_last", "higher_first"])
def test_held_states_within_one_percent_pass(tmp_path, statics):
    table = held_state_table(tmp_path, statics)
    assert table.leakage[0] == pytest.approx(1.00495e-9, rel=1e-9)
    assert table.leakage[1] == pytest.approx(2e-9, rel=1e-9)


def test_unsettled_output_is_run_again(tmp_path):
    write_point(tmp_path, BSREP_1, "r_0_0.txt", True, delay_ns=2.0, transition_ns=1.5, final=0.9)
    write_point(tmp_path, BSREP_1, "f_0_0.txt", False, delay_ns=2.0, transition_ns=1.5)
    with pytest.raises(run.Unsettled, match="r_0_0.txt: the output ends at 0.45 V"):
        collect(tmp_path, BSREP_1, [entry("r_0_0.txt", LOAD_PF, True), entry("f_0_0.txt", LOAD_PF, False)])


# The tail bound is 0.2% of the edge's energy, the tail included.
@pytest.mark.parametrize("share, settled", [(0.00199, True), (0.00201, False)], ids=["inside", "past"])
def test_supply_tail_bound(tmp_path, share, settled):
    write_point(tmp_path, BSREP_1, "r_0_0.txt", True, delay_ns=2.0, transition_ns=1.5, energy=40e-15,
                tail=share * 40e-15)
    write_point(tmp_path, BSREP_1, "f_0_0.txt", False, delay_ns=2.0, transition_ns=1.5, energy=40e-15)
    found = [entry("r_0_0.txt", LOAD_PF, True), entry("f_0_0.txt", LOAD_PF, False)]
    if settled:
        collect(tmp_path, BSREP_1, found)
    else:
        with pytest.raises(run.Unsettled, match="r_0_0.txt: the supply still draws"):
            collect(tmp_path, BSREP_1, found)


def test_missing_point_fails(tmp_path):
    write_point(tmp_path, BSREP_1, "r_0_0.txt", True, delay_ns=2.0, transition_ns=1.5)
    with pytest.raises(CharError, match="f_0_0.txt is missing"):
        collect(tmp_path, BSREP_1, [entry("r_0_0.txt", LOAD_PF, True), entry("f_0_0.txt", LOAD_PF, False)])


# LIBERTY

SLEWS_NS = (0.5, 3.0)
LOADS_PF = (0.002, 0.06, 0.5)


def grid(first, step):
    """Two rows by three columns, each value apart from every other."""
    return [[first + row * step + column * step / 10 for column in range(3)] for row in range(2)]


def table(cell):
    result = run.Table(cell, CORNER, SLEWS_NS, LOADS_PF)
    result.delay = {"rise": grid(1.1e-9, 1e-9), "fall": grid(5.1e-9, 1e-9)}
    result.transition = {"rise": grid(0.31e-9, 0.1e-9), "fall": grid(0.72e-9, 0.1e-9)}
    result.energy = {"rise": grid(12e-15, 1e-15), "fall": grid(34e-15, 1e-15)}
    result.capacitance = {"rise": 2.5e-15, "fall": 2.7e-15}
    result.leakage = {1: 0.6e-9, 0: 0.02e-9}
    return result


def place_lefs(root, names, source=CASES / "lef" / "bsrep_1.lef"):
    folder = root / "build" / "lef"
    folder.mkdir(parents=True, exist_ok=True)
    for name in names:
        (folder / f"{name}.lef").write_text(source.read_text().replace("bsrep_1", name))
    return config.SignoffConfig(root=root, corners={CORNER.name: CORNER})


def cell_text(text, name):
    starts = [(match.group(1), match.start()) for match in re.finditer(r"(?m)^  cell \((\w+)\) \{$", text)]
    for index, (found, start) in enumerate(starts):
        if found == name:
            return text[start:starts[index + 1][1] if index + 1 < len(starts) else len(text)]
    raise AssertionError(f"no cell {name} in the library")


def attribute(text, name):
    return re.findall(rf"(?m)^\s*{name} : (.*?) ;$", text)


def values(text, group):
    match = re.search(rf"(?ms)^\s*{group} \((\w+)\) \{{\s*values \((.*?)\) ;", text)
    assert match, f"no {group} table"
    rows = re.findall(r'"([^"]*)"', match.group(2))
    return match.group(1), [[float(value) for value in row.split(",")] for row in rows]


def scaled(rows, scale):
    return [[pytest.approx(value * scale, rel=1e-9) for value in row] for row in rows]


@pytest.mark.parametrize("cell", [BSREP_1, REP_INV_4], ids=lambda cell: cell.name)
def test_liberty_tables_by_output_edge(tmp_path, cell):
    source = table(cell)
    text = cell_text(liberty.library(CORNER, [source], place_lefs(tmp_path, [cell.name]), ()), cell.name)
    delay_template, energy_template = f"delay_{cell.name}", f"energy_{cell.name}"
    assert values(text, "cell_rise") == (delay_template, scaled(source.delay["rise"], 1e9))
    assert values(text, "cell_fall") == (delay_template, scaled(source.delay["fall"], 1e9))
    assert values(text, "rise_transition") == (delay_template, scaled(source.transition["rise"], 1e9))
    assert values(text, "fall_transition") == (delay_template, scaled(source.transition["fall"], 1e9))
    assert values(text, "rise_power") == (energy_template, scaled(source.energy["rise"], 1e12))
    assert values(text, "fall_power") == (energy_template, scaled(source.energy["fall"], 1e12))


def test_liberty_thresholds_once_in_the_header(tmp_path):
    text = liberty.library(CORNER, [table(BSREP_1), table(REP_INV_4)],
                           place_lefs(tmp_path, ["bsrep_1", "rep_inv_4"]), ())
    expected = {"input_threshold_pct": "50", "output_threshold_pct": "50",
                "slew_lower_threshold_pct": "20", "slew_upper_threshold_pct": "80"}
    header = text[:text.index("  cell (")]
    for name, value in expected.items():
        for edge in ("rise", "fall"):
            assert attribute(text, f"{name}_{edge}") == [value]
            assert attribute(header, f"{name}_{edge}") == [value]


def test_liberty_index_values(tmp_path):
    text = liberty.library(CORNER, [table(BSREP_1)], place_lefs(tmp_path, ["bsrep_1"]), ())
    for group in ("lu_table_template (delay_bsrep_1)", "power_lut_template (energy_bsrep_1)"):
        body = text[text.index(group):]
        body = body[:body.index("}")]
        assert re.findall(r'index_1 \("(.*?)"\)', body) == ["0.5, 3"]
        assert re.findall(r'index_2 \("(.*?)"\)', body) == ["0.002, 0.06, 0.5"]


def test_liberty_area_from_lef(tmp_path):
    text = liberty.library(CORNER, [table(BSREP_1)], place_lefs(tmp_path, ["bsrep_1", "tap_1"]), ("tap_1",))
    # 170.880 by 3.330 um
    assert attribute(cell_text(text, "bsrep_1"), "area") == ["569.0304"]
    assert attribute(cell_text(text, "tap_1"), "area") == ["569.0304"]


def test_lef_without_size_fails(tmp_path):
    setup = place_lefs(tmp_path, ["bsrep_1"], CASES / "lef" / "no_size.lef")
    with pytest.raises(CharError, match="bsrep_1.lef: no SIZE line"):
        liberty.library(CORNER, [table(BSREP_1)], setup, ())


def test_missing_lef_fails(tmp_path):
    setup = place_lefs(tmp_path, ["bsrep_1"])
    with pytest.raises(CharError, match="fill_1.lef is missing: run make layouts"):
        liberty.library(CORNER, [table(BSREP_1)], setup, ("fill_1",))


@pytest.mark.parametrize("cell, sense", [(BSREP_1, "positive_unate"), (REP_INV_4, "negative_unate")],
                         ids=["bsrep_1", "rep_inv_4"])
def test_liberty_timing_sense_by_function(tmp_path, cell, sense):
    text = liberty.library(CORNER, [table(cell)], place_lefs(tmp_path, [cell.name]), ())
    group = cell_text(text, cell.name)
    assert attribute(group, "function") == [f'"{cell.function}"']
    assert attribute(group, "timing_sense") == [sense]


def test_liberty_pins_and_leakage(tmp_path):
    text = liberty.library(CORNER, [table(BSREP_1)], place_lefs(tmp_path, ["bsrep_1"]), ())
    group = cell_text(text, "bsrep_1")
    assert attribute(group, "rise_capacitance") == ["0.0025"]
    assert attribute(group, "fall_capacitance") == ["0.0027"]
    assert attribute(group, "capacitance") == ["0.0026"]
    assert attribute(group, "max_capacitance") == ["0.5"]
    # leakage in nW, A high first
    assert attribute(group, "when") == ['"A"', '"!A"']
    assert attribute(group, "value") == ["0.6", "0.02"]
    assert attribute(group, "cell_leakage_power") == ["0.31"]


def test_opensta_reads_the_library(tmp_path):
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) must be on the path"
    setup = place_lefs(tmp_path, ["bsrep_1", "rep_inv_4", *cells.PHYSICAL])
    text = liberty.library(CORNER, [table(BSREP_1), table(REP_INV_4)], setup, cells.PHYSICAL)
    (tmp_path / "ursa_sc.lib").write_text(text)
    (tmp_path / "read.tcl").write_text("read_liberty ursa_sc.lib\nputs read\n")
    result = subprocess.run([sta, "-no_init", "-no_splash", "-threads", "1", "-exit", "read.tcl"],
                            cwd=tmp_path, capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert not re.search(r"(?i)warning|error", output), output
    assert output.split()[-1:] == ["read"], output


# CONFIGURATION

def test_missing_configuration_fails(tmp_path):
    with pytest.raises(CharError, match="absent.toml is missing"):
        config.load(tmp_path / "absent.toml")


@pytest.mark.parametrize("case, message", [
    ("garbled", r"garbled.toml: .*line 7"),
    ("no_vdd", r"no_vdd.toml: corner tt_025C_0v50 has no 'vdd'"),
    ("unknown_var", r"unknown_var.toml: bsrep_4: \$bsrep4_netlist is not in \[vars\]"),
    ("missing_include", r"absent.limits.toml is missing"),
])
def test_garbled_configuration_fails(tmp_path, case, message):
    with pytest.raises(CharError, match=message):
        config.load(CASES / "config" / f"{case}.toml", root=tmp_path)


def test_cell_without_name_fails(tmp_path):
    with pytest.raises(CharError, match="name"):
        config.load(CASES / "config" / "unnamed_cell.toml", root=tmp_path)


def test_text_vdd_fails(tmp_path):
    with pytest.raises(CharError, match="vdd"):
        config.load(CASES / "config" / "vdd_text.toml", root=tmp_path)


def test_signoff_configuration():
    setup = config.load(REPOSITORY / "signoff" / "ursa_sc.toml")
    assert setup.root == REPOSITORY
    assert {name: (corner.process, corner.vdd, corner.temp) for name, corner in setup.corners.items()} == {
        "tt_025C_0v50": ("tt", 0.5, 25.0),
        "ss_n40C_0v50": ("ss", 0.5, -40.0),
        "ff_025C_0v50": ("ff", 0.5, 25.0),
    }
    extracted = REPOSITORY / "build" / "extracted"
    assert setup.netlists == {cell.name: extracted / f"{cell.name}_merged.spice" for cell in cells.COMBINATIONAL}
    for cell in cells.COMBINATIONAL:
        assert config.netlist(setup, cell.name).is_file()


def test_missing_netlist_fails(tmp_path):
    setup = config.SignoffConfig(root=tmp_path, corners={CORNER.name: CORNER})
    with pytest.raises(CharError, match="bsrep_1.spice is missing: run make merged"):
        config.netlist(setup, "bsrep_1")


# NGSPICE RUNS

def run_deck(folder, name):
    shutil.copy(CASES / "decks" / name, folder / name)
    run.run_ngspice(folder / name, folder)


def test_rejected_deck_fails(tmp_path):
    with pytest.raises(CharError, match=r"ngspice .*table.log"):
        run_deck(tmp_path, "rejected.sp")
    assert "Error on line 3" in (tmp_path / "table.log").read_text()


def test_ngspice_exit_code_fails(tmp_path):
    with pytest.raises(CharError, match="ngspice exited with 3"):
        run_deck(tmp_path, "exit_code.sp")


def test_dropped_element_line_fails(tmp_path):
    with pytest.raises(CharError, match="not a valid resistor instance line"):
        run_deck(tmp_path, "dropped.sp")


def test_stand_in_cell_through_ngspice(tmp_path):
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT must be set to run the characteriser"
    slews, loads = (20.0,), (0.002, 0.1)
    found = run.points(BSREP_1, CORNER, (20, 0), slews, loads)
    deck = tmp_path / "table.sp"
    deck.write_text(spice.table_deck("stand-in tables", CORNER, "", pdk_root, CASES / "rc" / "bsrep_1.spice",
                                     "bsrep_1", BSREP_1, "", [item[:5] for item in found]))
    # ngspice's own threads would crowd the other runs' cores
    assert "set num_threads=1" in deck.read_text().splitlines()
    run.run_ngspice(deck, tmp_path)
    table = run.collect(BSREP_1, CORNER, slews, loads, found, tmp_path)

    # ngspice gives the supply's current as negative while it delivers
    _, columns = measure.read_waves(tmp_path / "r_0_0.txt", spice.columns(BSREP_1))
    assert columns["i(vvpwr)"][0] == pytest.approx(-VDD / RC_LEAK, rel=1e-6)
    assert table.leakage == {level: pytest.approx(VDD ** 2 / RC_LEAK, rel=1e-6) for level in (0, 1)}

    # A slow ramp through RC comes out late by RC and as steep as it went in.
    for column, load in enumerate(loads):
        load_farad = load * 1e-12
        lag = RC_SERIES * (RC_GROUND + load_farad)
        for edge in ("rise", "fall"):
            assert table.delay[edge][0][column] == pytest.approx(lag, rel=1e-3)
            assert table.transition[edge][0][column] == pytest.approx(20e-9, rel=1e-3)

        # The supply only holds its static power, so the rising energy is the load's charge alone.
        assert table.energy["rise"][0][column] == pytest.approx(-load_farad * VDD ** 2, rel=1e-3)
        assert table.energy["fall"][0][column] == pytest.approx(0.0, abs=1e-20)

    capacitance = RC_GROUND + sum(loads) / len(loads) * 1e-12
    assert table.capacitance["rise"] == pytest.approx(capacitance, rel=1e-3)
    assert table.capacitance["fall"] == pytest.approx(capacitance, rel=1e-3)
