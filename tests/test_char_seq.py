import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parent.parent
CASES = REPOSITORY / "tests" / "cases" / "char_seq"
LEF = REPOSITORY / "tests" / "cases" / "char" / "lef" / "bsrep_1.lef"
sys.path.insert(0, str(REPOSITORY))

from char import cells, compare, config, liberty, liberty_read, measure, run, sequential, verilog  # noqa: E402
from char.errors import CharError  # noqa: E402

VDD = 0.5
NANOSECOND = 1e-9
CORNER = config.Corner("tt_025C_0v50", "tt", VDD, 25.0)
SYNCFF = cells.find("syncff_1")
SYNC2 = cells.find("sync2_1")
BSREP_1 = cells.find("bsrep_1")
SLEWS = (0.5, 8.0, 160.0)


# BISECTION

def threshold(edges, calls):
    """Verdicts that pass from each point's edge upwards, recording every batch."""
    def verdicts(values):
        calls.append(list(values))
        return [value >= edge for value, edge in zip(values, edges)]
    return verdicts


def test_bisection_converges_within_its_steps():
    calls = []
    edges = [3.3, -7.77]
    found = sequential.bisect(threshold(edges, calls), [-10.0, -10.0], [10.0, 10.0], 10)
    # both ends, then one batch a step
    assert len(calls) == 12
    for value, edge in zip(found, edges):
        assert edge <= value < edge + 20 / 2 ** 10


def test_bisection_ends_on_a_passing_value():
    calls = []
    found = sequential.bisect(threshold([0.25], calls), [-1.0], [1.0], 3)
    # 0, then 0.5, then 0.25, which passes
    assert [batch[0] for batch in calls[2:]] == [0.0, 0.5, 0.25]
    assert found == [0.25]


@pytest.mark.parametrize("verdict, message", [
    (True, "setup point: passes at -10 as well as at 10, so it never flips"),
    (False, "setup point: fails at its passing end 10"),
])
def test_bisection_that_never_flips_fails(verdict, message):
    with pytest.raises(CharError, match=message):
        sequential.bisect(lambda values: [verdict] * len(values), [-10.0], [10.0], 5, ["setup point"])


@pytest.mark.parametrize("rise_ns, fall_ns", [(3.0, 11.0), (11.0, 3.0)], ids=["rise_first", "fall_first"])
@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_each_d_edge_lands_in_its_table(kind, rise_ns, fall_ns):
    points = sequential.constraint_points(kind, SLEWS)

    # Each point's edge also grows with its D and CLK transitions, so that a swapped row or column shows.
    def edge(point):
        _, (_, rising), row, column, _ = point
        return ((rise_ns if rising else fall_ns) + row + column / 10) * NANOSECOND

    found = sequential.bisect(threshold([edge(point) for point in points], []), [-50 * NANOSECOND] * len(points),
                              [50 * NANOSECOND] * len(points), 20)
    table = sequential.collect_constraint(kind, {}, points, found, len(SLEWS))
    for key, base in (("rise", rise_ns), ("fall", fall_ns)):
        for row in range(len(SLEWS)):
            for column in range(len(SLEWS)):
                assert table[key][row][column] == pytest.approx((base + row + column / 10) * NANOSECOND, abs=1e-13)


@pytest.mark.parametrize("rising_ns, falling_ns", [(4.0, 6.0), (6.0, 4.0)], ids=["rise_less", "fall_less"])
def test_pulse_takes_the_worse_q_edge(rising_ns, falling_ns):
    points = sequential.constraint_points("pulse", SLEWS)
    found = [(rising_ns if rising else falling_ns) + (10 if pulse == "low" else 0) + row
             for _, (pulse, rising), row, _, _ in points]
    table = sequential.collect_constraint("pulse", {}, points, found, len(SLEWS))
    assert table == {"high": [6.0, 7.0, 8.0], "low": [16.0, 17.0, 18.0]}


# STIMULUS

def test_pulse_shorter_than_its_ramps_stays_short_of_the_rail():
    # ramps of 1 ns, the second beginning halfway up the first
    rise = sequential.Edge("clock", 10e-9, 0.6e-9, True)
    fall = sequential.Edge("clock", 10.5e-9, 0.6e-9, False)
    corners = sequential.pwl(0, [rise, fall], VDD)
    assert [(round(moment * 1e9, 9), round(volts, 12)) for moment, volts in corners[:-1]] == [
        (0, 0), (9.5, 0), (10, 0.25), (10.5, 0.25), (11, 0)]
    assert corners[-1] == (1e3, 0)


def test_edges_out_of_turn_fail():
    with pytest.raises(CharError, match="a falling edge at 1e-08 s follows level 0"):
        sequential.pwl(0, [sequential.Edge("clock", 10e-9, 0.6e-9, False)], VDD)


@pytest.mark.parametrize("flop", [SYNCFF, SYNC2], ids=lambda flop: flop.name)
def test_delay_trial_shows_both_edges_in_turn(flop):
    trial = sequential.delay_trial(flop, 100e-9, 0.5e-9, 8e-9, 2e-15, "trial.txt", idle=True)
    assert trial.shows == {"rise": 1, "fall": 0}
    clock = [edge for edge in trial.edges if edge.pin == "clock"]
    # Every stage stores 0 first, and a bit then takes a rising edge a stage to reach Q. An idle rise
    # lies between the two.
    rising = [edge for edge in clock if edge.rising]
    assert rising.index(trial.marks["rise"]) == 2 * flop.stages - 1
    assert rising.index(trial.marks["fall"]) == 3 * flop.stages
    assert trial.marks["rise"].slew == 8e-9 and trial.marks["idle_rise_fall"].slew == 8e-9
    sequential.pwl(trial.levels["clock"], clock, VDD)


# PUSH-OUT

def straight(corners, moment):
    if moment <= corners[0][0]:
        return corners[0][1]
    for (left, low), (right, high) in zip(corners, corners[1:]):
        if moment <= right:
            return low + (high - low) * (moment - left) / (right - left) if right > left else high
    return corners[-1][1]


def flop_waves(trial, out):
    """Time and columns of a trial: its sources as written, Q through the (s, V) corners of out."""
    sources = [sequential.pwl(trial.levels[pin], [edge for edge in trial.edges if edge.pin == pin], VDD)[:-1]
               for pin in ("clock", "data")]
    moments = sorted({moment for corners in (*sources, out) for moment, _ in corners} | {trial.stop})
    moments = [moment for moment in moments if moment <= trial.stop]
    traces = [*sources, out]
    columns = [[straight(corners, moment) for moment in moments] for corners in traces]
    zeros = [0.0] * len(moments)
    return moments, dict(zip(sequential.columns(SYNCFF), [*columns, zeros, zeros, zeros, zeros]))


def setup_trial():
    return sequential.capture_trial(SYNCFF, 100e-9, 0.5e-9, 0.5e-9, 0.5e-9, 2e-15, True, 5e-9, "setup.txt", True)


def q_rising(middle, final=1.0):
    return [(0.0, 0.0), (middle - 1e-9, 0.0), (middle + 1e-9, VDD), (middle + 3e-9, final * VDD)]


REFERENCE = 30 * NANOSECOND


@pytest.mark.parametrize("share, verdict", [(1.0999, True), (1.1001, False)], ids=["inside", "past"])
def test_push_out_bound(share, verdict):
    trial = setup_trial()
    observed = trial.marks["observed"]
    time, found = flop_waves(trial, q_rising(observed.at + share * REFERENCE))
    delay = sequential.shown_delay(time, found, SYNCFF, VDD, observed, 1, "case")
    assert delay == pytest.approx(share * REFERENCE, rel=1e-9)
    assert sequential.passes(delay, REFERENCE) is verdict


@pytest.mark.parametrize("final, reached", [(0.9801, True), (0.9799, False)], ids=["inside", "short"])
def test_q_must_end_at_its_rail(final, reached):
    trial = setup_trial()
    observed = trial.marks["observed"]
    time, found = flop_waves(trial, q_rising(observed.at + REFERENCE, final))
    delay = sequential.shown_delay(time, found, SYNCFF, VDD, observed, 1, "case")
    assert (delay is not None) is reached
    assert sequential.passes(delay, REFERENCE) is reached


def test_q_that_never_moves_fails():
    trial = setup_trial()
    time, found = flop_waves(trial, [(0.0, 0.0)])
    assert sequential.shown_delay(time, found, SYNCFF, VDD, trial.marks["observed"], 1, "case") is None
    assert not sequential.passes(None, REFERENCE)


def test_bit_not_stored_before_the_edge_fails():
    trial = setup_trial()
    time, found = flop_waves(trial, [(0.0, 0.3 * VDD)])
    with pytest.raises(CharError, match="Q is at 0.15 V before the measured clock edge, not within 10% of 0 V"):
        sequential.shown_delay(time, found, SYNCFF, VDD, trial.marks["observed"], 1, "case")


# WAVEFORMS

def test_missing_waves_fail(tmp_path):
    with pytest.raises(CharError, match="1_0.txt is missing: ngspice did not write it"):
        measure.read_waves(tmp_path / "1_0.txt", sequential.columns(SYNCFF))


@pytest.mark.parametrize("case, message", [
    ("garbled", r"garbled.txt:4: not a number in '.*0.2.5"),
    ("wrong_header", r"columns time v\(a\) v\(x\), expected time v\(clk\) v\(d\) v\(q\)"),
])
def test_garbled_waves_fail(case, message):
    with pytest.raises(CharError, match=message):
        measure.read_waves(CASES / f"{case}.txt", sequential.columns(SYNCFF))


def test_delay_table_with_a_missing_run_fails(tmp_path):
    trial = sequential.delay_trial(SYNCFF, 100e-9, 0.5e-9, 0.5e-9, 2e-15, "0_0.txt", idle=True)
    with pytest.raises(CharError, match="0_0.txt is missing"):
        sequential.collect_delays(SYNCFF, CORNER, (0.5,), (0.002,), [(trial, 0, 0)], tmp_path)


# LIBERTY

def grid(first, step, rows=2, columns=3):
    """Values apart from each other, rising along both indices."""
    return [[first + row * step + column * step / 10 for column in range(columns)] for row in range(rows)]


def flop_table(flop, setup_ns=(10.0, 18.0), hold_ns=(-4.0, -2.0)):
    table = sequential.FlopTable(flop, CORNER, (0.5, 3.0), (0.002, 0.06, 0.5), (0.5, 3.0, 8.0))
    # clock-to-Q flat along the CLK transition and linear in the load: 30 ns and 1 ns at 0.06 pF more
    table.delay = {"rise": [[30e-9, 31e-9, 35e-9]] * 2, "fall": [[33e-9, 34e-9, 38e-9]] * 2}
    table.transition = {"rise": grid(2.4e-9, 1e-9), "fall": grid(3.1e-9, 1e-9)}
    table.energy = {"rise": grid(7.4e-15, 0.1e-15), "fall": grid(11.7e-15, 0.1e-15)}
    table.clock_energy = {"rise": [5.4e-15, 5.1e-15], "fall": [9.2e-15, 8.9e-15]}
    table.capacitance = {("clock", "rise"): 14.8e-15, ("clock", "fall"): 14.6e-15,
                         ("data", "rise"): 14.5e-15, ("data", "fall"): 14.3e-15}
    table.leakage = {state: (1.5 + index / 10) * 1e-9 for index, state in enumerate(sequential.STATES)}
    table.setup = {edge: [[value * NANOSECOND] * 3] * 3 for edge, value in zip(("rise", "fall"), setup_ns)}
    table.hold = {edge: [[value * NANOSECOND] * 3] * 3 for edge, value in zip(("rise", "fall"), hold_ns)}
    table.pulse = {"high": [15e-9] * 3, "low": [32e-9] * 3}
    return table


def driver_table():
    """bsrep_1, whose transition settles at 1.08 ns rising into its own 30 fF."""
    table = run.Table(BSREP_1, CORNER, (0.5, 3.0), (0.002, 0.06, 0.5))
    table.delay = {"rise": grid(10e-9, 1e-9), "fall": grid(12e-9, 1e-9)}
    table.transition = {"rise": grid(0.8e-9, 1e-9), "fall": grid(0.9e-9, 1e-9)}
    table.energy = {"rise": grid(12e-15, 1e-15), "fall": grid(34e-15, 1e-15)}
    table.capacitance = {"rise": 2.5e-15, "fall": 2.7e-15}
    table.leakage = {1: 0.6e-9, 0: 0.02e-9}
    return table


def setup_of(root, names):
    folder = root / "build" / "lef"
    folder.mkdir(parents=True, exist_ok=True)
    for name in names:
        (folder / f"{name}.lef").write_text(LEF.read_text().replace("bsrep_1", name))
    return config.SignoffConfig(root=root, corners={CORNER.name: CORNER})


def library_text(tmp_path, tables):
    names = [table.cell.name for table in tables]
    return liberty.library(CORNER, tables, setup_of(tmp_path, [*names, *cells.PHYSICAL]), cells.PHYSICAL)


def cell_text(text, name):
    start = text.index(f"  cell ({name}) {{")
    end = text.find("\n  cell (", start + 1)
    return text[start:end if end > 0 else len(text)]


def test_opensta_reads_the_flops(tmp_path):
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) must be on the path"
    text = library_text(tmp_path, [driver_table(), flop_table(SYNCFF), flop_table(SYNC2)])
    (tmp_path / "ursa_sc.lib").write_text(text)
    (tmp_path / "read.tcl").write_text("read_liberty ursa_sc.lib\nputs read\n")
    result = subprocess.run([sta, "-no_init", "-no_splash", "-threads", "1", "-exit", "read.tcl"],
                            cwd=tmp_path, capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert not re.search(r"(?i)warning|error", output), output
    assert output.split()[-1:] == ["read"], output


def test_flop_groups_and_arcs(tmp_path):
    text = library_text(tmp_path, [flop_table(SYNCFF), flop_table(SYNC2)])
    assert "clock-to-Q delay grows by at most 10% over its delay with D long settled" in text[:text.index("library (")]
    single, double = cell_text(text, "syncff_1"), cell_text(text, "sync2_1")
    assert re.findall(r"ff \((\w+), (\w+)\) \{\s*clocked_on : \"CLK\" ;\s*next_state : \"(\w+)\"", single) == [
        ("IQ", "IQN", "D")]
    assert re.findall(r"ff \((\w+), (\w+)\) \{\s*clocked_on : \"CLK\" ;\s*next_state : \"(\w+)\"", double) == [
        ("IQ0", "IQN0", "D"), ("IQ1", "IQN1", "IQ0")]
    assert re.findall(r'function : "(\w+)"', single) == ["IQ"]
    assert re.findall(r'function : "(\w+)"', double) == ["IQ1"]
    assert re.findall(r"timing_type : (\w+)", single) == ["min_pulse_width", "setup_rising", "hold_rising", "rising_edge"]
    assert "clock : true ;" in single
    # every held state of CLK, D and Q, with the mean for the cell
    assert len(re.findall(r'when : "!?CLK & !?D & !?Q"', single)) == 8
    assert re.findall(r"cell_leakage_power : (\S+) ;", single) == ["1.85"]


def test_flop_tables_in_place(tmp_path):
    library = liberty_read.parse(library_text(tmp_path, [flop_table(SYNCFF, setup_ns=(10.0, 18.0))]))
    cell = library.children("cell")[0]
    data = next(pin for pin in cell.children("pin") if pin.args == ["D"])
    setup = next(group for group in data.children("timing") if group.value("timing_type") == "setup_rising")
    rise = setup.children("rise_constraint")[0].complex_args("values", "case")
    fall = setup.children("fall_constraint")[0].complex_args("values", "case")
    assert rise == ["10, 10, 10"] * 3 and fall == ["18, 18, 18"] * 3
    clock = next(pin for pin in cell.children("pin") if pin.args == ["CLK"])
    pulse = clock.children("timing")[0]
    assert pulse.children("rise_constraint")[0].complex_args("values", "case") == ["15, 15, 15"]
    assert pulse.children("fall_constraint")[0].complex_args("values", "case") == ["32, 32, 32"]
    energy = clock.children("internal_power")[0]
    assert energy.children("rise_power")[0].complex_args("values", "case") == ["0.0054, 0.0051"]


def test_constraint_template_of_the_wrong_kind_fails(tmp_path):
    text = library_text(tmp_path, [flop_table(SYNCFF)])
    path = tmp_path / "case.lib"
    path.write_text(text.replace("variable_1 : constrained_pin_transition", "variable_1 : input_net_transition"))
    with pytest.raises(CharError, match=r"setup_rising rise_constraint: template constraint_syncff_1 has variables "
                                        r"\('input_net_transition', 'related_pin_transition'\)"):
        liberty_read.read(path)


@pytest.mark.parametrize("changed", ["setup", "hold"])
def test_compare_tells_setup_from_hold(tmp_path, changed):
    paths = []
    for name, shift in (("a", 0.0), ("b", 1.0)):
        table = flop_table(SYNCFF, setup_ns=(10.0 + shift * (changed == "setup"), 18.0),
                           hold_ns=(-4.0 + shift * (changed == "hold"), -2.0))
        paths.append(tmp_path / f"{name}.lib")
        paths[-1].write_text(library_text(tmp_path, [table]))
    found = compare.differences(compare.tables(paths[0]), compare.tables(paths[1]))
    moved = {key for key, (share, _, _) in found.items() if share > 0}
    assert moved == {("syncff_1", "D", f"{changed}_rising rise_constraint")}


# VERILOG

MODEL = """// Functional model.
module syncff_1 (input wire CLK, input wire D, output reg Q);
    always @(posedge CLK) Q <= D;
endmodule
"""


def read_back(tmp_path, flop):
    path = tmp_path / "case.lib"
    path.write_text(library_text(tmp_path, [driver_table(), flop]))
    return liberty_read.read(path)


@pytest.mark.parametrize("setup_ns, hold_ns", [((10.0, 18.0), (-4.0, -2.0)), ((18.0, 10.0), (-2.0, -4.0))],
                         ids=["fall_worse", "rise_worse"])
def test_flop_specify_takes_the_worse_d_edge(tmp_path, setup_ns, hold_ns):
    library = read_back(tmp_path, flop_table(SYNCFF, setup_ns, hold_ns))
    text, found = verilog.generate(library, "syncff_1", MODEL, "syncff_1.v")
    lines = text.splitlines()
    # 30 fF lies 0.483 of the way from 2 fF to 60 fF, flat along the CLK transition
    assert "        (posedge CLK => (Q +: D)) = (30.483, 33.483);" in lines
    assert "        $setuphold(posedge CLK, D, 18.000, -2.000);" in lines
    assert "        $width(posedge CLK, 15.000);" in lines
    assert "        $width(negedge CLK, 32.000);" in lines
    assert lines.index("    endspecify") < lines.index("endmodule")
    # bsrep_1's rise transition is 0.6 + 0.4 s + 0.1 of the way along each 58 fF; into its own 30 fF it
    # settles where s = 0.6 + 0.4 s + 0.1 (28 / 58), and the flop's CLK takes 14.7 fF.
    settled = (0.6 + 0.1 * 28 / 58) / 0.6
    assert found.clock_rise == pytest.approx(0.6 + 0.4 * settled + 0.1 * 12.7 / 58, rel=1e-3)


def test_flop_specify_needs_the_clock_driver(tmp_path):
    path = tmp_path / "case.lib"
    path.write_text(library_text(tmp_path, [flop_table(SYNCFF)]))
    with pytest.raises(CharError, match="no cell bsrep_1"):
        verilog.generate(liberty_read.read(path), "syncff_1", MODEL, "syncff_1.v")


def test_clock_load_past_the_driver_table_fails(tmp_path):
    table = flop_table(SYNCFF)
    table.capacitance[("clock", "rise")] = table.capacitance[("clock", "fall")] = 0.6e-12
    with pytest.raises(CharError, match="bsrep_1 into CLK rise_transition: load 0.6 pF lies outside the table"):
        verilog.generate(read_back(tmp_path, table), "syncff_1", MODEL, "syncff_1.v")


# NGSPICE

def stand_in(tmp_path):
    return config.SignoffConfig(root=tmp_path, corners={CORNER.name: CORNER},
                                netlists={"syncff_1": CASES / "syncff_1.spice"}, options="gmin=1e-15 abstol=1e-15")


def pdk_root():
    found = os.environ.get("PDK_ROOT")
    assert found, "PDK_ROOT must be set to run the characteriser"
    return found


def test_stand_in_flop_through_ngspice(tmp_path):
    setup = stand_in(tmp_path)
    table = sequential.characterise_delays(setup, CORNER, SYNCFF, tmp_path, pdk_root(), (0.5,), (0.002,))
    folder = tmp_path / CORNER.name / "syncff_1" / "delay"
    assert "set num_threads=1" in (folder / "table.sp").read_text().splitlines()
    # ngspice reads the kit's models as sign-off's runs do
    assert "set ngbehavior=hsa" in (folder / ".spiceinit").read_text().splitlines()

    # The stand-in's clock-to-Q at 0.5 V is some 30 ns, and its edges are a few ns.
    for edge in ("rise", "fall"):
        assert 10e-9 < table.delay[edge][0][0] < 100e-9
        assert 0.5e-9 < table.transition[edge][0][0] < 20e-9
    assert set(table.leakage) == set(sequential.STATES)
    assert all(watts > 0 for watts in table.leakage.values())
    assert set(table.capacitance) == {(pin, edge) for pin in ("clock", "data") for edge in ("rise", "fall")}


def test_stand_in_setup_through_ngspice(tmp_path):
    setup = stand_in(tmp_path)
    table = sequential.characterise_constraint("setup", setup, CORNER, SYNCFF, tmp_path, pdk_root(), (0.5,), steps=4)
    references = list(table.references.values())
    assert len(references) == 2 and all(10e-9 < delay < 100e-9 for delay in references)
    # D must arrive before the clock, by less than the clock-to-Q delay
    for edge in ("rise", "fall"):
        assert 0 < table.setup[edge][0][0] < max(references)
