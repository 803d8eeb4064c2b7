import math
import shutil
import tomllib
from pathlib import Path

import pytest

import syncff_tau as bench
from spice_files import BenchError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "syncff_tau"

UNIT = 25e-9
TAU = 0.7 * UNIT
NOMINAL = 1.05 * UNIT
WINDOW = 0.04 * UNIT
ORIGIN = 0.63 * UNIT


# WRITTEN RUNS

def law(distance, tau=TAU, window=WINDOW):
    """Clock-to-Q of a flop that follows the logarithmic form exactly inside its window."""
    return NOMINAL + tau * max(0.0, math.log(window / distance))


def sweep_runs(tau=TAU, window=WINDOW, origin=ORIGIN, rungs=bench.RUNGS, past=None, glitch=None):
    """One direction's sweep as the deck records it. past replaces the delay of the rung just
    beyond the fitted region; glitch puts the later delay on the miss side of the given rungs."""
    runs = [(bench.END, bench.EARLIEST * UNIT, bench.CAPTURE, NOMINAL), (bench.END, bench.LATEST * UNIT, bench.MISS, 0.0)]
    low, high = bench.LATEST * UNIT, bench.EARLIEST * UNIT
    for _ in range(bench.SEARCH_STEPS):
        offset = (low + high) / 2
        if offset > origin:
            runs.append((bench.HALVING, offset, bench.CAPTURE, law(offset - origin, tau, window)))
            high = offset
        else:
            runs.append((bench.HALVING, offset, bench.MISS, 0.0))
            low = offset
    width = high - low
    for rung in range(rungs):
        above, below = high + width * bench.RUNG_RATIO ** rung, low - width * bench.RUNG_RATIO ** rung
        delay = law(above - origin, tau, window)
        if rung == bench.FIT_RUNGS and past is not None:
            delay = past
        late = law(origin - below, tau, window) if glitch and rung in glitch else 0.0
        runs.append((bench.RUNG, above, bench.CAPTURE, 0.5 * delay if late else delay))
        runs.append((bench.RUNG, below, bench.MISS, late))
    return runs


def bisection_runs(fit, tau=TAU, window=WINDOW, origin=ORIGIN, steps=bench.BISECTION_STEPS, ends=None):
    low, high = fit["low"], fit["high"]
    first = ends or (bench.MISS, bench.CAPTURE)
    runs = [(bench.END, offset, outcome, law(abs(offset - origin), tau, window) if outcome == bench.CAPTURE else 0.0)
            for offset, outcome in zip((low, high), first)]
    for _ in range(steps):
        offset = (low + high) / 2
        if offset > origin:
            runs.append((bench.HALVING, offset, bench.CAPTURE, law(offset - origin, tau, window)))
            high = offset
        else:
            runs.append((bench.HALVING, offset, bench.MISS, 0.0))
            low = offset
    middle = (low + high) / 2
    for power in bench.DECADES:
        distance = fit["region"][1] * 10.0 ** -power
        runs.append((bench.DECADE, middle + distance, bench.CAPTURE, law(middle + distance - origin, tau, window)))
        runs.append((bench.DECADE, middle - distance, bench.MISS, 0.0))
    return runs


def write(path, directions):
    """Runs of both directions in ngspice's print format."""
    lines = []
    for sign, runs in directions.items():
        for stage, offset, outcome, delay in runs:
            for name, value in zip(bench.RECORD, (stage, sign, offset, outcome, delay)):
                lines.append(f"const.{name} = {value:.15e}")
    path.write_text("\n".join(lines) + "\n")
    return path


def fitted(tmp_path, **options):
    runs = bench.read_runs(write(tmp_path / "sweep.txt", {1: sweep_runs(**options), -1: sweep_runs()}))
    return bench.fit_direction(runs[1], "rise sweep")


# FIT

def test_fit_recovers_tau_window_and_origin(tmp_path):
    fit = fitted(tmp_path)
    assert fit["tau"] == pytest.approx(TAU, rel=1e-4)
    assert fit["window"] == pytest.approx(WINDOW, rel=1e-3)
    assert fit["origin"] == pytest.approx(ORIGIN, abs=1e-6 * UNIT)
    assert fit["nominal"] == NOMINAL
    assert fit["skipped"] == 0


def test_rung_just_past_the_region_is_left_out(tmp_path):
    fit = fitted(tmp_path, past=NOMINAL)
    assert fit["tau"] == pytest.approx(TAU, rel=1e-4)


def test_last_rung_inside_the_region_counts(tmp_path):
    region = sweep_runs()
    ladder = [index for index, run in enumerate(region) if run[0] == bench.RUNG]
    index = ladder[2 * (bench.FIT_RUNGS - 1)]
    stage, offset, outcome, delay = region[index]
    region[index] = (stage, offset, outcome, NOMINAL)
    runs = bench.read_runs(write(tmp_path / "sweep.txt", {1: region, -1: sweep_runs()}))
    assert abs(bench.fit_direction(runs[1], "rise sweep")["tau"] - TAU) > 0.1 * TAU


def test_region_starts_at_the_smallest_offset_that_resolves(tmp_path):
    region = sweep_runs()
    first = next(index for index, run in enumerate(region) if run[0] == bench.RUNG)
    region[first] = (bench.RUNG, region[first][1], bench.UNRESOLVED, 0.0)
    runs = bench.read_runs(write(tmp_path / "sweep.txt", {1: region, -1: sweep_runs()}))
    fit = bench.fit_direction(runs[1], "rise sweep")
    assert fit["skipped"] == 1
    assert fit["tau"] == pytest.approx(TAU, rel=1e-4)


def test_too_few_resolved_rungs_fail(tmp_path):
    region = sweep_runs()
    ladder = [index for index, run in enumerate(region) if run[0] == bench.RUNG]
    for index in ladder[:4]:
        region[index] = (bench.RUNG, region[index][1], bench.UNRESOLVED, 0.0)
    runs = bench.read_runs(write(tmp_path / "sweep.txt", {1: region, -1: sweep_runs()}))
    with pytest.raises(BenchError, match="resolves 5 rungs in a row .* the fit takes 6"):
        bench.fit_direction(runs[1], "rise sweep")


def test_later_side_of_each_rung_is_fitted(tmp_path):
    fit = fitted(tmp_path, glitch=set(range(bench.FIT_RUNGS)))
    assert fit["tau"] == pytest.approx(TAU, rel=1e-3)


def test_capture_below_a_miss_fails(tmp_path):
    region = sweep_runs()
    ladder = [index for index, run in enumerate(region) if run[0] == bench.RUNG]
    below = ladder[1]
    region[below] = (bench.RUNG, region[below][1], bench.CAPTURE, NOMINAL)
    runs = bench.read_runs(write(tmp_path / "sweep.txt", {1: region, -1: sweep_runs()}))
    with pytest.raises(BenchError, match="later"):
        bench.fit_direction(runs[1], "rise sweep")


# WORSE DIRECTION

@pytest.mark.parametrize("rise, fall", [(0.5, 0.7), (0.7, 0.5)])
def test_worse_direction_is_reported(tmp_path, rise, fall):
    fits, checks = {}, {}
    for sign, share in ((1, rise), (-1, fall)):
        runs = bench.read_runs(write(tmp_path / "sweep.txt", {1: sweep_runs(tau=share * UNIT,
                                                                             window=share * WINDOW / 0.7),
                                                              -1: sweep_runs()}))
        fits[sign] = bench.fit_direction(runs[1], "sweep")
        checks[sign] = {"error_pct": 10 * share, "decades": []}
    found = bench.figures("syncff1", fits, checks)
    assert found["syncff1_tau_ns"] == pytest.approx(1e9 * 0.7 * UNIT, rel=1e-4)
    assert found["syncff1_tw_ns"] == pytest.approx(1e9 * WINDOW, rel=1e-3)
    assert found["syncff1_fit_error_pct"] == pytest.approx(7)
    assert found["syncff1_rise_tau_ns"] == pytest.approx(1e9 * rise * UNIT, rel=1e-4)


# BISECTION

def test_bisection_matches_the_fit(tmp_path):
    fit = fitted(tmp_path)
    runs = bench.read_runs(write(tmp_path / "bisection.txt", {1: bisection_runs(fit), -1: bisection_runs(fit)}))
    check = bench.resolution(runs[1], fit, "rise bisection")
    assert check["error_pct"] < 0.1
    assert [decade["power"] for decade in check["decades"]] == list(bench.DECADES)


def test_bisection_that_never_brackets_fails(tmp_path):
    fit = fitted(tmp_path)
    runs = bench.read_runs(write(tmp_path / "bisection.txt",
                                 {1: bisection_runs(fit, ends=(bench.CAPTURE, bench.CAPTURE)), -1: []}))
    with pytest.raises(BenchError, match="never brackets"):
        bench.resolution(runs[1], fit, "rise bisection")


def test_bisection_too_short_fails(tmp_path):
    fit = fitted(tmp_path)
    runs = bench.read_runs(write(tmp_path / "bisection.txt", {1: bisection_runs(fit, steps=1), -1: []}))
    with pytest.raises(BenchError, match="wide, more than 0.1 of its nearest offset"):
        bench.resolution(runs[1], fit, "rise bisection")


def test_bisection_one_step_short_of_the_bracket_limit_fails(tmp_path):
    fit = fitted(tmp_path)
    needed = math.ceil(math.log2((fit["high"] - fit["low"])
                                 / (bench.BRACKET_SHARE * fit["region"][1] * 10.0 ** -max(bench.DECADES))))
    runs = bench.read_runs(write(tmp_path / "bisection.txt", {1: bisection_runs(fit, steps=needed), -1: []}))
    bench.resolution(runs[1], fit, "rise bisection")
    runs = bench.read_runs(write(tmp_path / "bisection.txt", {1: bisection_runs(fit, steps=needed - 1), -1: []}))
    with pytest.raises(BenchError, match="wide"):
        bench.resolution(runs[1], fit, "rise bisection")


def test_delays_off_the_law_give_their_error(tmp_path):
    fit = fitted(tmp_path)
    slower = bisection_runs(fit, tau=1.2 * TAU)
    runs = bench.read_runs(write(tmp_path / "bisection.txt", {1: slower, -1: []}))
    check = bench.resolution(runs[1], fit, "rise bisection")
    deepest = check["decades"][0]
    assert deepest["error_pct"] == pytest.approx(100 * abs(deepest["predicted"] - deepest["delay"]) / deepest["delay"])
    assert check["error_pct"] > 10


def test_decade_on_the_wrong_side_fails(tmp_path):
    fit = fitted(tmp_path)
    runs = bisection_runs(fit)
    stage, offset, _, _ = runs[-1]
    runs[-1] = (stage, offset, bench.CAPTURE, NOMINAL)
    records = bench.read_runs(write(tmp_path / "bisection.txt", {1: runs, -1: []}))
    with pytest.raises(BenchError, match="not a capture and a miss"):
        bench.resolution(records[1], fit, "rise bisection")


# MISSING AND GARBLED RECORDS

def test_missing_sweep_fails(tmp_path):
    with pytest.raises(BenchError, match="sweep.txt is missing"):
        bench.read_runs(tmp_path / "sweep.txt")


@pytest.mark.parametrize("case, message", [
    ("garbled_name.txt", "expected 'off = number'"),
    ("garbled_number.txt", "delay is not finite"),
    ("short_record.txt", "not whole records"),
    ("bad_start.txt", "Q had left its old level"),
])
def test_garbled_sweep_fails(tmp_path, case, message):
    shutil.copy(CASES / case, tmp_path / "sweep.txt")
    with pytest.raises(BenchError, match=message):
        bench.read_runs(tmp_path / "sweep.txt")


def test_empty_sweep_fails(tmp_path):
    (tmp_path / "sweep.txt").write_text("\n")
    with pytest.raises(BenchError, match="holds 0 values"):
        bench.read_runs(tmp_path / "sweep.txt")


@pytest.mark.parametrize("case, message", [
    ("calibration_other_supply.txt", "SIGNOFF_VDD is 0.5 V"),
    ("calibration_not_found.txt", "no capture within a window"),
])
def test_calibration_that_cannot_set_the_unit_fails(case, message):
    with pytest.raises(BenchError, match=message):
        bench.read_calibration(CASES / case, 0.5)


# HAND CHECK

def test_symmetric_pair_grows_at_gm_over_c():
    gm, go, capacitance = 4e-7, 5e-8, 5e-15
    tau = bench.growth_tau([[go, gm], [gm, go]], [[capacitance, 0], [0, capacitance]])
    assert tau == pytest.approx(capacitance / (gm - go), rel=1e-12)


def test_pair_without_gain_fails():
    with pytest.raises(BenchError, match="does not regenerate"):
        bench.growth_tau([[5e-7, 4e-7], [4e-7, 5e-7]], [[5e-15, 0], [0, 5e-15]])


def test_admittance_of_a_latch(tmp_path):
    tau = bench.latch_tau(CASES / "admittance.txt", 93329.0594)
    assert 15e-9 < tau < 40e-9


def test_garbled_admittance_fails():
    with pytest.raises(BenchError, match="not whole records"):
        bench.latch_tau(CASES / "garbled_admittance.txt", 1e5)


@pytest.mark.parametrize("ratio", [1.51, 1 / 1.51, 1.49, 1 / 1.49])
def test_hand_ratio_is_printed_either_side_of_the_bound(ratio):
    assert bench.hand_ratio(ratio * 1e-8, 1e-8, "syncff_1") == pytest.approx(ratio)


@pytest.mark.parametrize("tau, hand", [(1e-8, 0.0), (0.0, 1e-8), (-1e-8, 1e-8), (math.nan, 1e-8), (1e-8, math.inf)])
def test_hand_ratio_of_a_bad_figure_fails(tau, hand):
    with pytest.raises(BenchError, match="must both be positive"):
        bench.hand_ratio(tau, hand, "syncff_1")


def test_configuration_bounds_the_hand_ratio_to_a_factor_of_one_and_a_half():
    rows = tomllib.loads((ROOT / "signoff" / "ursa_sc.toml").read_text())["spec"]
    row = next(row for row in rows if row["figure"] == "syncff_tau.syncff1_tau_gm_ratio")
    assert not row.get("stretch", False)
    assert 1 / 1.5 <= row["min"] <= 0.667
    assert row["max"] == 1.5
    assert row["at"] == {"vdd": [0.5, 0.35]}


def trip_curve(path, zeros):
    """A forcing current through the given zeros, falling through the outer ones."""
    lines = []
    for index in range(101):
        level = 0.5 * index / 100
        current = -1e-7 * math.prod(level - zero for zero in zeros) * 1e3
        lines.append(f"{level:.6e} {level:.6e} {level:.6e} {0.5 - level:.6e} {level:.6e} {current:.6e}")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_trip_point_is_the_unstable_zero(tmp_path):
    first, second = bench.trip_point(trip_curve(tmp_path / "trip.txt", (0.0101, 0.2602, 0.4903)))
    assert first == pytest.approx(0.2602, abs=1e-4)
    assert second == pytest.approx(0.5 - 0.2602, abs=1e-4)


def test_two_unstable_points_fail(tmp_path):
    path = trip_curve(tmp_path / "trip.txt", (0.0101, 0.2002, 0.3003, 0.4004, 0.4705))
    with pytest.raises(BenchError, match="2 unstable points"):
        bench.trip_point(path)


# NETLISTS

def test_missing_latch_net_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt syncff_1 CLK D VGND VPWR Q\nXA Q D VGND VGND sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35\n.ends\n")
    with pytest.raises(BenchError, match="syncff_1 has no net M1 or M2"):
        bench.Sources(ROOT, netlist).latch("syncff_1")


def test_kit_flop_bodies_go_to_the_rails():
    assert [bench.connection(port) for port in ("CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q")] == \
        ["clk", "d", "0", "0", "vpwr", "vpwr", "q"]


def test_unknown_port_fails():
    with pytest.raises(BenchError, match="port RESET_B has no place"):
        bench.connection("RESET_B")


def test_missing_reference_netlist_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt syncff_1 CLK D VGND VPWR Q\n.ends\n")
    with pytest.raises(BenchError, match="no_such_flop.spice is missing"):
        bench.Sources(tmp_path, netlist).ports("no_such_flop")


# REFERENCE FAILURES

@pytest.fixture
def environment(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt syncff_1 CLK D VGND VPWR Q\n.ends\n")
    for name, value in (("SIGNOFF_DIR", tmp_path), ("SIGNOFF_HEADER", tmp_path / "header.spice"),
                        ("SIGNOFF_NETLIST", netlist), ("SIGNOFF_VDD", "0.5")):
        monkeypatch.setenv(name, str(value))


def measured(failures):
    def measure(cell, folder, header, sources, vdd):
        if cell in failures:
            raise failures[cell]
        short = bench.SHORT[cell]
        return {f"{short}_tau_ns": 2.0 if cell == bench.SUBJECT else 4.0, f"{short}_tw_ns": 3.0}
    return measure


def test_both_cells_give_the_ratio(environment, monkeypatch, capsys):
    monkeypatch.setattr(bench, "measure", measured({}))
    bench.main([bench.SUBJECT, bench.REFERENCE])
    assert "syncff1_tau_ratio = 0.5" in capsys.readouterr().out


def test_rates_come_from_the_subject_tau_and_window(environment, monkeypatch, capsys):
    monkeypatch.setattr(bench, "measure", measured({}))
    bench.main([bench.SUBJECT, bench.REFERENCE])
    printed = capsys.readouterr().out
    for stages in (2, 3):
        rate = bench.syncff_rates.highest_rate(2e-9, 3e-9, stages) / 1e3
        assert f"syncff1_rate_{stages}_stages_kbps = {rate:.6g}" in printed


def test_reference_without_figures_leaves_them_out(environment, monkeypatch, capsys):
    monkeypatch.setattr(bench, "measure", measured({bench.REFERENCE: BenchError("never brackets")}))
    assert bench.main([bench.SUBJECT, bench.REFERENCE]) == 0
    printed = capsys.readouterr()
    assert "syncff1_tau_ns = 2" in printed.out
    assert "ratio" not in printed.out
    assert "never brackets" in printed.err


def test_failed_simulation_of_the_reference_fails(environment, monkeypatch):
    monkeypatch.setattr(bench, "measure", measured({bench.REFERENCE: bench.SimulationError("ngspice failed")}))
    with pytest.raises(bench.SimulationError, match="ngspice failed"):
        bench.main([bench.SUBJECT, bench.REFERENCE])


def test_subject_without_figures_fails(environment, monkeypatch):
    monkeypatch.setattr(bench, "measure", measured({bench.SUBJECT: BenchError("never brackets")}))
    with pytest.raises(BenchError, match="never brackets"):
        bench.main([bench.SUBJECT, bench.REFERENCE])


def test_unknown_cell_fails(environment):
    with pytest.raises(BenchError, match="no short name for dfxtp_2"):
        bench.main(["dfxtp_2"])


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(BenchError, match="SIGNOFF_DIR is not set"):
        bench.main([bench.SUBJECT])
