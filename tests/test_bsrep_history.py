import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parent.parent
SOURCE = REPOSITORY / "benches" / "bsrep_history.py"
CASES = REPOSITORY / "tests" / "cases" / "bsrep_history"
sys.path.insert(0, str(REPOSITORY))
specification = importlib.util.spec_from_file_location("bsrep_history", SOURCE)
bsrep_history = importlib.util.module_from_spec(specification)
specification.loader.exec_module(bsrep_history)

from char import cells, measure, run, spice  # noqa: E402
from char.errors import CharError  # noqa: E402

VDD = 0.5
NANOSECOND = 1e-9
BIT = 1000 * NANOSECOND
RAMP = 10 * NANOSECOND
OUTPUT_RAMP = 4 * NANOSECOND
PULSE = 40 * NANOSECOND
STATIC = 1e-9                  # W
EDGE_ENERGY = 10e-15           # J from VPWR after each edge
_, STARTS, END = bsrep_history.alternating(VDD, RAMP, BIT)

# Output delays by edge: the fast edges take 10 to 13 ns and the slow ones 20 to 23 ns
FAST = [10, 11, 12, 13]
SLOW = [20, 21, 22, 23]


# SYNTHETIC WAVEFORMS
# The case files come from waves and write_waves, and garbled.txt and short_row.txt then have one
# field spoiled or taken out.

def straight(corners, moment):
    if moment <= corners[0][0]:
        return corners[0][1]
    for (left, low), (right, high) in zip(corners, corners[1:]):
        if moment <= right:
            return low + (high - low) * (moment - left) / (right - left)
    return corners[-1][1]


def ordered(rise_ns, fall_ns, positive):
    """Delay of each of the eight edges in ns, the output rising on the first edge of a follower."""
    pairs = zip(rise_ns, fall_ns) if positive else zip(fall_ns, rise_ns)
    return [delay for pair in pairs for delay in pair]


def waves(cell, delays_ns, reach=None, tails=None, glitch=None, inverted=False, energy=EDGE_ENERGY):
    """Time and columns of the alternating pattern. delays_ns gives each edge's delay (None for an
    output that stays), reach the share of the swing an edge's output gets to (1 unless given),
    energy what the supply draws just after every edge and tails what it draws late in an edge's
    bit, in J, and glitch an edge whose output swings back across the middle and returns."""
    cell = cells.find(cell)
    reach, tails = reach or {}, tails or {}
    positive = cells.positive_unate(cell) != inverted
    input_level, output_level = 0.0, 0.0 if positive else VDD
    a, out = [(0, input_level)], [(0, output_level)]
    base = -STATIC / VDD
    supply = [(0, base)]
    for index, start in enumerate(STARTS):
        input_level = VDD - input_level
        a += [(start, VDD - input_level), (start + RAMP, input_level)]
        middle = start + RAMP / 2
        supply += [(middle, base), (middle + PULSE / 2, base - 2 * energy / (VDD * PULSE)),
                   (middle + PULSE, base)]
        if index in tails:
            late = start + 0.85 * BIT
            supply += [(late, base), (late + PULSE / 2, base - 2 * tails[index] / (VDD * PULSE)),
                       (late + PULSE, base)]
        if delays_ns[index] is None:
            continue
        rising = (input_level > 0) == positive
        target = VDD * reach.get(index, 1.0) if rising else VDD * (1 - reach.get(index, 1.0))
        crossing = middle + delays_ns[index] * NANOSECOND
        out += [(crossing - OUTPUT_RAMP / 2, output_level), (crossing + OUTPUT_RAMP / 2, target)]
        if index == glitch:
            back = middle + 100 * NANOSECOND
            out += [(back, target), (back + OUTPUT_RAMP, VDD - target), (back + 2 * OUTPUT_RAMP, target)]
        output_level = target
    a.append((END, input_level))
    out.append((END, output_level))
    supply.append((END, base))

    traces = [a, out, [(0, 0.0)], supply]
    moments = sorted({moment for trace in traces for moment, _ in trace})
    values = [[straight(trace, moment) for moment in moments] for trace in traces]
    ground = [-(current + supplied) for current, supplied in zip(values[2], values[3])]
    return moments, dict(zip(spice.columns(cell), [*values, ground]))


def write_waves(path, time, columns):
    lines = [" " + "".join(f"{name:<16}" for name in ["time", *columns]).rstrip()]
    for index, moment in enumerate(time):
        row = [moment, *(values[index] for values in columns.values())]
        lines.append("".join(f"{value: .12e} " for value in row))
    path.write_text("\n".join(lines) + "\n")


def history(case, cell):
    return bsrep_history.history(CASES / f"{case}.txt", cells.find(cell), VDD, STARTS, END, case)


def analyse(cell, time, columns):
    positive = cells.positive_unate(cells.find(cell))
    return bsrep_history.edge_delays(time, columns, VDD, STARTS, END, positive, "synthetic")


# EDGES AND NAMES

@pytest.mark.parametrize("case, cell, rise, fall", [
    ("follow_rise_slower", "bsrep_4", SLOW, FAST),
    ("follow_fall_slower", "bsrep_4", FAST, SLOW),
    ("invert_rise_slower", "rep_inv_4", SLOW, FAST),
    ("invert_fall_slower", "rep_inv_4", FAST, SLOW),
])
def test_last_two_edges_by_output_edge(case, cell, rise, fall):
    delays = history(case, cell)
    positive = cells.positive_unate(cells.find(cell))
    assert [output_rising for output_rising, _ in delays] == [(index % 2 == 0) == positive for index in range(8)]
    assert [delay / NANOSECOND for _, delay in delays] == pytest.approx(ordered(rise, fall, positive), abs=1e-6)
    last = bsrep_history.steady(delays, case)
    assert last["rise"] / NANOSECOND == pytest.approx(rise[-1], abs=1e-6)
    assert last["fall"] / NANOSECOND == pytest.approx(fall[-1], abs=1e-6)


def test_first_alternating_edge_of_a_follower_rises():
    delays = history("follow_fall_slower", "bsrep_4")
    assert delays[0][0] is True
    assert delays[0][1] / NANOSECOND == pytest.approx(FAST[0], abs=1e-6)


def test_missing_output_crossing_fails():
    with pytest.raises(CharError, match=r"edge 5 \(rising input at 5e-06 s\): the output does not cross 50%"):
        history("missing_crossing", "bsrep_1")


def test_output_in_the_wrong_direction_fails():
    with pytest.raises(CharError, match=r"edge 1 \(rising input at 1e-06 s\): the output falls where it should rise"):
        history("wrong_direction", "bsrep_1")


def test_output_crossing_three_times_fails():
    with pytest.raises(CharError, match=r"edge 3 .*: the output crosses 50% of VDD 3 times"):
        history("glitch", "bsrep_1")


def test_last_edges_one_way_fail():
    with pytest.raises(CharError, match="the last two edges do not go both ways"):
        bsrep_history.steady([(False, 2e-9), (True, 1e-9), (True, 3e-9)], "synthetic")


# READING

@pytest.mark.parametrize("case, message", [
    ("garbled", r"garbled.txt:7: not a number in '.*0\.0+G\+00"),
    ("short_row", r"short_row.txt:9: 5 columns, expected 6"),
    ("invert_rise_slower", r"columns time v\(a\) v\(y\) .*, expected time v\(a\) v\(x\)"),
    ("stops_early", r"stops_early: the waveform stops at 8\.\d+e-06 s, before its last bit ends at 9e-06 s"),
])
def test_garbled_waves_fail(case, message):
    with pytest.raises(CharError, match=message):
        history(case, "bsrep_1")


@pytest.mark.parametrize("share, complete", [(0.9e-6, True), (1.1e-6, False)])
def test_waveform_stopping_just_short_of_the_end(share, complete):
    time, columns = waves("bsrep_1", ordered(FAST, SLOW, True))
    time[-1] = END - share * BIT
    if complete:
        assert len(analyse("bsrep_1", time, columns)) == 8
    else:
        with pytest.raises(CharError, match="before its last bit ends at 9e-06 s"):
            analyse("bsrep_1", time, columns)


def test_missing_waves_fail(tmp_path):
    with pytest.raises(CharError, match="alternating.txt is missing: ngspice did not write it"):
        bsrep_history.history(tmp_path / "alternating.txt", cells.find("bsrep_1"), VDD, STARTS, END, "missing")


def test_input_that_stays_fails():
    time, columns = waves("bsrep_1", ordered(FAST, SLOW, True))
    a = columns["v(a)"]
    cut = next(index for index, moment in enumerate(time) if moment > STARTS[6])
    columns["v(a)"] = a[:cut] + [a[cut - 1]] * (len(a) - cut)
    with pytest.raises(CharError, match=r"edge 7 .*: the input does not cross 50% of VDD within its bit"):
        analyse("bsrep_1", time, columns)


# SETTLING LIMITS

@pytest.mark.parametrize("shortfall, settled", [(0.019, True), (0.021, False)])
def test_output_short_of_its_rail(shortfall, settled):
    time, columns = waves("bsrep_1", ordered(FAST, SLOW, True), reach={3: 1 - shortfall})
    if settled:
        assert len(analyse("bsrep_1", time, columns)) == 8
    else:
        with pytest.raises(CharError, match=r"edge 4 .*: the output is at 0\.0105 V when the bit ends, not "
                           r"within 2% of its rail; the bit is too short"):
            analyse("bsrep_1", time, columns)


@pytest.mark.parametrize("share, settled", [(0.0019, True), (0.0021, False)])
def test_supply_tail_bound(share, settled):
    # The bound is taken against the bit's whole energy, the tail's own included.
    tail = share * EDGE_ENERGY / (1 - share)
    time, columns = waves("bsrep_1", ordered(FAST, SLOW, True), tails={5: tail})
    assert run.ENERGY_SETTLED == 0.002
    if settled:
        assert len(analyse("bsrep_1", time, columns)) == 8
    else:
        with pytest.raises(CharError, match=r"edge 6 .*: the supply still draws 2\.1e-17 J over the last "
                           r"quarter of the bit beyond its final level; the bit is too short"):
            analyse("bsrep_1", time, columns)


@pytest.mark.parametrize("share, settled", [(0.0019, True), (0.0021, False)])
def test_supply_tail_bound_of_a_small_edge(share, settled):
    # An edge that draws less than LEAST_ENERGY is held to a share of LEAST_ENERGY instead.
    time, columns = waves("bsrep_1", ordered(FAST, SLOW, True), energy=1e-17,
                          tails={2: share * run.LEAST_ENERGY})
    assert run.LEAST_ENERGY == 1e-15
    if settled:
        assert len(analyse("bsrep_1", time, columns)) == 8
    else:
        with pytest.raises(CharError, match=r"edge 3 .*: the supply still draws 2\.1e-18 J"):
            analyse("bsrep_1", time, columns)


def test_next_edge_on_the_same_time_stamp_passes(tmp_path):
    # wrdata's eight digits can give the first step of an edge the time stamp of its start, and
    # that step already draws the edge's current. The stamp read back may fall just short of the
    # start as the script works it out.
    time, columns = waves("bsrep_1", ordered(FAST, SLOW, True))
    for start in reversed(STARTS[1:]):
        index = time.index(start)
        time[index] = start * (1 - 1e-15)
        time.insert(index + 1, time[index])
        for values in columns.values():
            values.insert(index + 1, values[index])
        columns["i(vvpwr)"][index + 1] = -1e-6
        columns["i(vvgnd)"][index + 1] = 1e-6
    write_waves(tmp_path / "alternating.txt", time, columns)
    delays = bsrep_history.history(tmp_path / "alternating.txt", cells.find("bsrep_1"), VDD, STARTS, END, "stamps")
    assert [delay / NANOSECOND for _, delay in delays] == pytest.approx(ordered(FAST, SLOW, True), abs=1e-6)


# STIMULUS

def test_alternating_stimulus():
    pwl, starts, end = bsrep_history.alternating(VDD, RAMP, BIT)
    assert starts == pytest.approx([BIT * index for index in range(1, 9)])
    assert end == pytest.approx(9 * BIT)
    times, levels = pwl[0::2], pwl[1::2]
    assert all(left < right for left, right in zip(times, times[1:]))
    assert levels[:3] == [0.0, 0.0, VDD]
    assert levels[-1] == 0.0
    assert sum(1 for left, right in zip(levels, levels[1:]) if left != right) == 8


# WHOLE SCRIPT

def script(*arguments):
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    return subprocess.run([sys.executable, str(SOURCE), *arguments], capture_output=True, text=True,
                          env=environment)


def figures(text):
    found = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        found[name] = float(value)
    return found


def test_inverter_has_no_history(tmp_path):
    result = script("--cell", "rep_inv_4", "--corner", "tt_025C_0v50", "--work", str(tmp_path), "--jobs", "1")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    prefix = "rep_inv_4_tt_025C_0v50"
    for edge in ("rise", "fall"):
        assert found[f"{prefix}_{edge}_ratio"] == pytest.approx(1.0, abs=0.01)
        assert found[f"{prefix}_steady_{edge}_ns"] == pytest.approx(
            found[f"{prefix}_{edge}_ratio"] * found[f"{prefix}_first_{edge}_ns"], rel=1e-5)
    assert found[f"{prefix}_alternating_first_fall_ns"] == pytest.approx(found[f"{prefix}_first_fall_ns"], rel=0.01)
    assert (tmp_path / "tt_025C_0v50" / "rep_inv_4" / "alternating.txt").is_file()


def test_missing_netlist_stops_the_script(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "broken.toml").write_text(
        '[[corner]]\nname = "tt_025C_0v50"\nprocess = "tt"\nvdd = 0.5\ntemp = 25\n\n'
        '[[cell]]\nname = "rep_inv_4"\nextracted = "absent.spice"\n')
    result = script("--cell", "rep_inv_4", "--corner", "tt_025C_0v50", "--work", str(tmp_path / "work"),
                    "--config", str(tmp_path / "signoff" / "broken.toml"))
    assert result.returncode == 2
    assert result.stdout == ""
    assert "absent.spice is missing: run make merged" in result.stderr


def test_ngspice_error_stops_the_script(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "broken.toml").write_text(
        '[[corner]]\nname = "tt_025C_0v50"\nprocess = "tt"\nvdd = 0.5\ntemp = 25\n\n'
        '[[cell]]\nname = "rep_inv_4"\nextracted = "broken.spice"\n')
    (tmp_path / "broken.spice").write_text(".subckt rep_inv_4 A Y VPWR VGND VPB VNB\n"
                                           "xbad A Y no_such_subcircuit\n.ends\n")
    result = script("--cell", "rep_inv_4", "--corner", "tt_025C_0v50", "--work", str(tmp_path / "work"),
                    "--config", str(tmp_path / "signoff" / "broken.toml"))
    assert result.returncode == 2
    assert result.stdout == ""
    assert "bsrep_history: rep_inv_4 at tt_025C_0v50: ngspice" in result.stderr
    assert "table.log" in result.stderr
