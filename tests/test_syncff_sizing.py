import math
import random
from pathlib import Path

import pytest

import syncff_sizing as sizing
from spice_files import BenchError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "syncff_sizing"
TAU = 2.7e-6
TRIP = (0.3142, 0.3163)
VDD = 0.5
NAMES = [(0, "slave", "x0slave"), (0, "slave", "x0slavem")]
VECTORS = ["v(a0slave)", "v(b0slave)", "v(a0slavem)", "v(b0slavem)"]


# WAVEFORMS

def growth(times, tau=TAU, sign=1, ceiling=0.45):
    """A deviation that grows exactly exponentially from the start offset and is clamped at ceiling."""
    return [sign * min(sizing.OFFSET * math.exp(moment / tau), ceiling) for moment in times]


def uniform(count, span):
    return [span * index / (count - 1) for index in range(count)]


def write_latch(path, times, plus, minus, noise=0.0, seed=1):
    """A regeneration output of one latch, both starts, in ngspice's paired wrdata columns."""
    generator = random.Random(seed)
    one, two = TRIP
    lines = []
    for moment, up, down in zip(times, plus, minus):
        values = [one + up / 2, two - up / 2, one + down / 2, two - down / 2]
        values = [value + generator.gauss(0, noise) for value in values]
        lines.append(" ".join(f"{number:.9e}" for value in values for number in (moment, value)))
    path.write_text("\n".join(lines) + "\n")


def latch_tau(path):
    time, deviations = sizing.read_deviations(path, NAMES, VECTORS, {(0, "slave"): TRIP})
    tau = sizing.latch_taus(time, deviations, [(0, "slave")])[(0, "slave")]
    if isinstance(tau, str):
        raise BenchError(tau)
    return tau


# FIT

def test_noisy_exponential_gives_its_tau(tmp_path):
    times = uniform(4000, 40 * TAU)
    path = tmp_path / "regen.txt"
    write_latch(path, times, growth(times), growth(times, sign=-1), noise=2e-6)
    assert latch_tau(path) == pytest.approx(TAU, rel=0.01)


def test_unequal_sides_average(tmp_path):
    times = uniform(4000, 40 * TAU)
    path = tmp_path / "regen.txt"
    write_latch(path, times, growth(times, tau=TAU), growth(times, tau=1.04 * TAU, sign=-1))
    assert latch_tau(path) == pytest.approx(1.02 * TAU, rel=1e-3)


def test_waveform_that_never_grows_fails(tmp_path):
    times = uniform(4000, 40 * TAU)
    flat = [sizing.OFFSET * math.exp(-moment / TAU) for moment in times]
    path = tmp_path / "regen.txt"
    write_latch(path, times, flat, [-value for value in flat])
    with pytest.raises(BenchError, match=r"never grows to 1 mV"):
        latch_tau(path)


def test_growth_short_of_the_region_fails():
    times = uniform(400, 4 * TAU)
    with pytest.raises(BenchError, match="short of 10 mV"):
        sizing.fit_tau(times, growth(times, ceiling=0.0099))


def test_falling_deviation_fails():
    times = uniform(400, 1.5 * TAU)
    falling = [0.005 * math.exp(-moment / TAU) for moment in times[:-1]] + [0.02]
    with pytest.raises(BenchError, match="does not grow"):
        sizing.fit_tau(times, falling)


def test_garbled_file_fails():
    with pytest.raises(BenchError, match="not a number"):
        latch_tau(CASES / "garbled.txt")


def test_row_cut_short_fails():
    with pytest.raises(BenchError, match="6 columns, expected 8"):
        latch_tau(CASES / "short_row.txt")


def test_missing_file_fails(tmp_path):
    with pytest.raises(BenchError, match="is missing"):
        latch_tau(tmp_path / "regen.txt")


def saturating(step=0.1):
    """Exponential samples up to the last one at or below the region's top, then a sample just past
    it that has saturated, well short of the exponential's next value."""
    times, values = [], []
    moment = 0.0
    while sizing.OFFSET * math.exp(moment / TAU) <= sizing.FIT_HIGH:
        times.append(moment)
        values.append(sizing.OFFSET * math.exp(moment / TAU))
        moment += step * TAU
    last = values[-1]
    for extra in range(1, 20):
        times.append(moment)
        values.append(max(sizing.FIT_HIGH * 1.0001, last) + 1e-7 * extra)
        moment += step * TAU
    return times, values, len(times) - 19


def test_saturation_just_past_the_region_is_not_fitted():
    times, values, first_saturated = saturating()
    tau, start, end = sizing.fit_tau(times, values)
    assert end == times[first_saturated - 1]
    assert tau == pytest.approx(TAU, rel=1e-6)


def test_saturation_inside_the_region_fails():
    times, values, first_saturated = saturating()
    with pytest.raises(BenchError, match="not exponential"):
        sizing.fit_tau(times, values, high=values[first_saturated] * 1.00001)


def test_region_point_count_just_past_the_limit():
    times = uniform(4000, 40 * TAU)
    values = growth(times)
    inside = sum(1 for value in values if sizing.FIT_LOW <= value <= sizing.FIT_HIGH)
    sizing.fit_tau(times, values, least_points=inside)
    with pytest.raises(BenchError, match=f"{inside} samples .* at least {inside + 1}"):
        sizing.fit_tau(times, values, least_points=inside + 1)


def test_misfit_just_past_the_limit():
    times = uniform(4000, 40 * TAU)
    bent = [value * (1 + 0.05 * math.sin(moment / TAU)) for moment, value in zip(times, growth(times))]
    with pytest.raises(BenchError, match=r"departs (\S+) from a straight line") as failure:
        sizing.fit_tau(times, bent, residual=0.0)
    misfit = float(failure.value.args[0].split("departs ")[1].split()[0])
    sizing.fit_tau(times, bent, residual=misfit * 1.01)
    with pytest.raises(BenchError, match="not exponential"):
        sizing.fit_tau(times, bent, residual=misfit * 0.99)


def test_sign_change_inside_the_region_fails():
    times = uniform(4000, 40 * TAU)
    values = growth(times)
    inside = [index for index, value in enumerate(values) if sizing.FIT_LOW <= value <= sizing.FIT_HIGH]
    values[inside[len(inside) // 2]] *= -1
    with pytest.raises(BenchError, match="changes sign"):
        sizing.fit_tau(times, values)


# MIRRORED STARTS

def test_both_starts_resolving_alike_fails():
    times = uniform(4000, 40 * TAU)
    minus = growth(times, sign=-1)
    minus[-1] = 0.45
    with pytest.raises(BenchError, match="same side"):
        sizing.mirrored_tau(times, growth(times), minus)


@pytest.mark.parametrize("scale, fails", [(1 + 0.99 * sizing.START_AGREEMENT, False),
                                          (1 + 1.01 * sizing.START_AGREEMENT, True),
                                          (1 - 1.01 * sizing.START_AGREEMENT, True)])
def test_start_just_past_the_offset_limit(scale, fails):
    times = uniform(4000, 40 * TAU)
    plus = [scale * value for value in growth(times)]
    if fails:
        with pytest.raises(BenchError, match="starts .* from the trip point, not 0.2 mV"):
            sizing.mirrored_tau(times, plus, growth(times, sign=-1))
    else:
        sizing.mirrored_tau(times, plus, growth(times, sign=-1))


@pytest.mark.parametrize("first, second", [(1.0, 1.1), (1.1, 1.0)])
def test_sides_apart_just_past_the_agreement(first, second):
    times = uniform(4000, 40 * TAU)
    plus, minus = growth(times, tau=first * TAU), growth(times, tau=second * TAU, sign=-1)
    half_gap = abs(first - second) / (first + second)
    assert sizing.mirrored_tau(times, plus, minus, agreement=half_gap * 1.01) == pytest.approx(
        (first + second) / 2 * TAU, rel=1e-3)
    with pytest.raises(BenchError, match="from one side"):
        sizing.mirrored_tau(times, plus, minus, agreement=half_gap * 0.99)


# LEVEL CONDITIONS

SS, FF = (next(condition for condition in sizing.CONDITIONS if condition.name == name)
          for name in ("ss_n40C_0v50", "ff_025C_0v35"))
LEVEL_TRIP = (0.2, 0.201)


def test_ff_latch_without_a_fit_keeps_its_levels():
    times = uniform(4000, 40 * TAU)
    result = sizing.latch_result(FF, "ln|deviation| departs 0.03", growth(times, ceiling=0.3),
                                 growth(times, sign=-1, ceiling=0.3), LEVEL_TRIP)
    assert result[0] == "ln|deviation| departs 0.03" and result[1:3] == LEVEL_TRIP
    assert result[3] == pytest.approx((0.3 - 0.001) / 0.35)


def test_ss_latch_without_a_fit_fails():
    times = uniform(4000, 40 * TAU)
    result = sizing.latch_result(SS, "ln|deviation| departs 0.03", growth(times), growth(times, sign=-1), TRIP)
    assert result == "ln|deviation| departs 0.03"


def test_ff_latch_that_does_not_split_fails():
    times = uniform(4000, 40 * TAU)
    result = sizing.latch_result(FF, "both starts resolve to the same side", growth(times, ceiling=0.3),
                                 growth(times, ceiling=0.3), LEVEL_TRIP)
    assert result == "both starts resolve to the same side, so the latch does not split"


@pytest.mark.parametrize("high, low", [(0.3, 0.29), (0.29, 0.3)])
def test_swing_is_the_lesser_start(high, low):
    times = uniform(4000, 40 * TAU)
    plus, minus = growth(times, ceiling=high), growth(times, sign=-1, ceiling=low)
    result = sizing.latch_result(FF, 1e-8, plus, minus, (0.2, 0.2))
    assert result == (1e-8, 0.2, 0.2, pytest.approx(0.29 / 0.35))


# STUDY RUNS

def fake_ngspice(monkeypatch, no_trip=(), stuck=(), garbled=False):
    """An ngspice stand-in: every latch trips at a differential of -1 mV, save those in no_trip,
    whose current never crosses zero, and regenerates with the probe tau to 0.9 VDD, save those in
    stuck, which stop 20 mV from the trip point. Returns the decks run."""
    monkeypatch.setenv("PDK_ROOT", "pdk")
    decks = []

    def run(text, folder, what):
        folder.mkdir(parents=True, exist_ok=True)
        decks.append(text)
        vectors = next(line for line in text.splitlines() if line.startswith("wrdata")).split()[2:]
        rows = []
        if folder.name == "split":
            for step in range(501):
                forced = -sizing.SPLIT_SPAN + step * sizing.SPLIT_STEP
                row = []
                for vector in vectors:
                    key = vector[3:-1]
                    zero = -0.2 if vector.startswith("i(") and key[1:] in no_trip else -1e-3
                    value = (1e-9 * (forced - zero) if vector.startswith("i(") else
                             0.3 + forced / 2 if vector.startswith("v(a") else 0.3 - forced / 2)
                    row += [forced, value]
                rows.append(row)
            name = "split.txt"
        else:
            stop = float(next(line for line in text.splitlines() if line.startswith("tran")).split()[2])
            vdd = float(next(line for line in text.splitlines() if line.startswith("vvpwr")).split()[-1])
            for moment in uniform(sizing.SAMPLES + 1, stop):
                row = []
                for vector in vectors:
                    sign = -1 if vector.endswith("m)") else 1
                    ceiling = 0.02 if vector[3:-1].rstrip("m") in stuck else 0.9 * vdd
                    difference = -1e-3 + sign * min(sizing.OFFSET * math.exp(sizing.FIRST_SPAN * moment / stop),
                                                   ceiling)
                    row += [moment, 0.3 + difference / 2 if vector.startswith("v(a") else 0.3 - difference / 2]
                rows.append(row)
            name = "regen.txt"
        lines = [" ".join(f"{value:.12e}" for value in row) for row in rows]
        if garbled:
            lines[3] = lines[3].replace("e", "x", 1)
        (folder / name).write_text("\n".join(lines) + "\n")
        return ""

    monkeypatch.setattr(sizing, "run_deck", run)
    return decks


def test_latch_without_a_trip_point_fails_alone(monkeypatch, tmp_path):
    decks = fake_ngspice(monkeypatch, no_trip={"0slave"})
    devices = sizing.cell_devices((ROOT / sizing.SCHEMATIC).read_text())
    found = sizing.study(FF, devices, [sizing.Sizing(1.0, 2, 0.42, 1), sizing.Sizing(1.3, 2, 0.42, 1)], tmp_path)
    assert found[(0, "slave")].startswith("no trip point: the current that splits the latch rises through zero 0")
    for key in ((0, "master"), (1, "slave"), (1, "master")):
        assert found[key][0] == pytest.approx(sizing.PROBE_TAU[FF.name], rel=0.01)
        assert found[key][3] == pytest.approx(0.9 - 1e-3 / FF.vdd, rel=1e-6)
    assert "\nx0slave " not in decks[-1] and "\nx0master " in decks[-1]


def test_latch_that_does_not_resolve_fails_alone(monkeypatch, tmp_path):
    decks = fake_ngspice(monkeypatch, stuck={"1master"})
    devices = sizing.cell_devices((ROOT / sizing.SCHEMATIC).read_text())
    found = sizing.study(FF, devices, [sizing.Sizing(1.0, 2, 0.42, 1), sizing.Sizing(1.3, 2, 0.42, 1)], tmp_path)
    longest = sizing.FIRST_SPAN * sizing.PROBE_TAU[FF.name] * sizing.LENGTHEN ** (sizing.TRIES - 1)
    assert found[(1, "master")] == f"does not resolve within {longest:g} s"
    for key in ((0, "slave"), (0, "master"), (1, "slave")):
        assert found[key][0] == pytest.approx(sizing.PROBE_TAU[FF.name], rel=0.01)
    assert len(decks) == 1 + sizing.TRIES
    assert "\nx1master " in decks[-1] and "\nx1slave " not in decks[-1] and "\nx0master " not in decks[-1]


def test_garbled_split_output_fails_its_run(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, garbled=True)
    devices = sizing.cell_devices((ROOT / sizing.SCHEMATIC).read_text())
    found = sizing.study(SS, devices, [sizing.Sizing(1.0, 2, 0.42, 1), sizing.Sizing(1.3, 2, 0.42, 1)], tmp_path)
    assert len(found) == 4 and all("not a number" in value for value in found.values())


@pytest.mark.parametrize("condition, abstol", [(SS, "abstol=1e-17"), (FF, "abstol=1e-16")])
def test_ff_runs_take_their_own_abstol(monkeypatch, condition, abstol):
    monkeypatch.setenv("PDK_ROOT", "pdk")
    options = next(line for line in sizing.header(condition, "probe") if line.startswith(".option"))
    assert f" {abstol} " in options and "reltol=1e-4" in options


# TRIP POINT

def split_sweep(zero=-1.9e-3, glitch=None):
    forced = [round(-0.01 + 1e-4 * index, 6) for index in range(201)]
    first = [0.31 + value / 2 for value in forced]
    second = [0.31 - value / 2 for value in forced]
    current = [6.5e-10 * (value - zero) for value in forced]
    if glitch is not None:
        current[glitch] = -5e-13 if current[glitch] > 0 else 5e-13
    return forced, first, second, current


def test_trip_point_interpolates_the_zero():
    forced, first, second, current = split_sweep(zero=-1.93e-3)
    one, two = sizing.trip_point(first, second, current)
    assert one - two == pytest.approx(-1.93e-3, abs=1e-9)


def test_lone_glitch_away_from_the_zero_is_passed_over():
    forced, first, second, current = split_sweep(glitch=150)
    one, two = sizing.trip_point(first, second, current)
    assert one - two == pytest.approx(-1.9e-3, abs=1e-9)


def test_glitch_at_the_zero_fails():
    forced, first, second, current = split_sweep(zero=-1.95e-3, glitch=81)
    with pytest.raises(BenchError, match="0 times, expected once"):
        sizing.trip_point(first, second, current)


def test_no_zero_in_the_sweep_fails():
    forced, first, second, current = split_sweep(zero=0.02)
    with pytest.raises(BenchError, match="0 times, expected once"):
        sizing.trip_point(first, second, current)


# CHOICE

def rows(taus, trips=None, swings=None):
    trips, swings = trips or {}, swings or {}
    return {label: {name: (tau * scale, trips.get(label, 0.6) * vdd, vdd, swings.get(label, 1.0))
                    for name, vdd, scale in (("ss_n40C_0v50", 0.5, 1.0), ("ss_n40C_0v35", 0.35, 16.0),
                                             ("tt_025C_0v50", 0.5, 0.007), ("tt_025C_0v35", 0.35, 0.05),
                                             ("ff_025C_0v50", 0.5, 0.002), ("ff_025C_0v35", 0.35, 0.013))}
            for label, tau in taus.items()}


@pytest.mark.parametrize("first, second, wanted", [(2.7e-6, 2.9e-6, "a"), (2.9e-6, 2.7e-6, "b")])
def test_least_tau_is_chosen_in_either_order(first, second, wanted):
    assert sizing.choose(rows({"a": first, "b": second})) == wanted


def test_trip_point_just_outside_the_band_is_not_chosen():
    edge = 0.5 + sizing.TRIP_BAND
    assert sizing.choose(rows({"a": 2.7e-6, "b": 2.9e-6}, {"a": edge + 1e-4})) == "b"
    assert sizing.choose(rows({"a": 2.7e-6, "b": 2.9e-6}, {"a": edge - 1e-4})) == "a"


def test_swing_just_short_of_the_least_is_not_chosen():
    least = sizing.SWING_LEAST
    assert sizing.choose(rows({"a": 2.7e-6, "b": 2.9e-6}, swings={"a": least - 1e-4})) == "b"
    assert sizing.choose(rows({"a": 2.7e-6, "b": 2.9e-6}, swings={"a": least + 1e-4})) == "a"


def test_no_sizing_in_the_band_fails():
    with pytest.raises(BenchError, match="no sizing keeps its trip point"):
        sizing.choose(rows({"a": 2.7e-6}, {"a": 0.95}))


@pytest.mark.parametrize("condition", ["ss_n40C_0v35", "tt_025C_0v50", "ff_025C_0v35"])
def test_missing_condition_fails(condition):
    table = rows({"a": 2.7e-6})
    del table["a"][condition]
    with pytest.raises(BenchError, match=f"a has no figure at {condition}"):
        sizing.choose(table)


@pytest.mark.parametrize("condition", sizing.LEVEL_CONDITIONS)
def test_swing_at_ff_just_short_of_the_least_is_not_chosen(condition):
    for swing, wanted in ((sizing.SWING_LEAST - 1e-4, "b"), (sizing.SWING_LEAST + 1e-4, "a")):
        table = rows({"a": 2.7e-6, "b": 2.9e-6})
        tau, trip, vdd, _ = table["a"][condition]
        table["a"][condition] = (tau, trip, vdd, swing)
        assert sizing.choose(table) == wanted


@pytest.mark.parametrize("first, second, wanted", [(2.7e-6, 2.9e-6, "a"), (2.9e-6, 2.7e-6, "b")])
def test_tau_at_ff_takes_no_part_in_the_choice(first, second, wanted):
    table = rows({"a": first, "b": second})
    table["a"]["ff_025C_0v50"] = (10 * second, *table["a"]["ff_025C_0v50"][1:])
    table["b"]["ff_025C_0v50"] = (10 * first, *table["b"]["ff_025C_0v50"][1:])
    unfitted = ("ln|deviation| departs 0.03 from a straight line", *table[wanted]["ff_025C_0v35"][1:])
    table[wanted]["ff_025C_0v35"] = unfitted
    assert sizing.choose(table) == wanted


def test_trip_point_at_0v35_does_not_exclude():
    table = rows({"a": 2.7e-6, "b": 2.9e-6})
    for condition in ("ss_n40C_0v35", "tt_025C_0v35"):
        tau, _, vdd, _ = table["a"][condition]
        table["a"][condition] = (tau, 0.95 * vdd, vdd, 1.0)
    assert sizing.choose(table) == "a"


# NETLIST

def test_schematic_holds_every_latch_device():
    devices = sizing.cell_devices((ROOT / sizing.SCHEMATIC).read_text())
    names = {name for name, _, _, _ in devices}
    for latch in sizing.LATCHES.values():
        assert set(latch["forward"] + latch["feedback"] + latch["clocks"]) <= names


def test_schematic_without_a_latch_device_fails():
    text = (ROOT / sizing.SCHEMATIC).read_text()
    text = "\n".join(line for line in text.splitlines() if not line.startswith("XMNS2 "))
    with pytest.raises(BenchError, match="has no device XMNS2"):
        sizing.cell_devices(text)


def test_garbled_device_line_fails():
    text = ".subckt syncff_1 CLK D VGND VPWR Q\nXMPS1 S2 S1 VPWR\n.ends\n"
    with pytest.raises(BenchError, match="not a device line"):
        sizing.cell_devices(text)


def test_fingers_share_their_inner_strips():
    one = sizing.junctions(1.0, 1)
    two = sizing.junctions(1.0, 2)
    assert float(one["ad"]) == pytest.approx(0.29) and float(one["as"]) == pytest.approx(0.29)
    # Two fingers: one shared drain strip and two source strips, over two instances
    assert float(two["ad"]) == pytest.approx(0.145) and float(two["as"]) == pytest.approx(0.29)


def test_sizing_reaches_both_latches_and_nothing_else():
    devices = sizing.cell_devices((ROOT / sizing.SCHEMATIC).read_text())
    text = sizing.variant(devices, sizing.Sizing(0.65, 3, 0.42, 2), "probe")
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}
    for name in ("XMNS1", "XMNS2", "XMNS3", "XMNM1", "XMNM2", "XMNM3"):
        assert " w=0.65 " in lines[name] and " m=3 " in lines[name]
    for name in ("XMPS1", "XMPM3"):
        assert " w=0.42 " in lines[name] and " m=2 " in lines[name]
    assert " m=3 " not in lines["XMNQ"] and " m=3 " not in lines["XMNT"]


def test_length_grid_holds_the_ff_mend_and_its_neighbours():
    sizings = sizing.length_grid()
    labels = [entry.label for entry in sizings]
    assert len(set(labels)) == len(labels)
    for wanted in (sizing.Sizing(1.0, 2, 0.42, 1, n_length=0.55), sizing.Sizing(1.3, 2, 0.42, 1, n_length=0.55),
                   sizing.Sizing(1.0, 2, 0.42, 1, n_length=0.55, p_length=0.4)):
        assert wanted in sizings
    assert "n2x1_p1x0p42_nl0p55_pl0p4" in labels


def test_gate_form_joins_the_feedback_through_a_gate():
    devices = sizing.cell_devices((ROOT / sizing.SCHEMATIC).read_text())
    text = sizing.variant(devices, sizing.Sizing(1.3, 1, 0.42, 1, feedback="gate"), "probe")
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}
    assert lines["XMNS2"][1:5] == ["Fslave", "S2", "VGND", "VGND"]
    assert lines["XMNS3"][1:5] == ["S1", "CLKN", "Fslave", "VGND"]
    assert lines["XMPS3"][1:5] == ["S1", "CLKP", "Fslave", "VPWR"]


# WHOLE FLOP

def flop_waves(late=None, wrong=None):
    """Clock, data and a Q that follows D 20 ns after each rising edge, at a 500 ns period."""
    period, step = 500e-9, 1e-9
    bits = sizing.FLOP_BITS
    times = [index * step for index in range(int((len(bits) + 1) * period / step))]
    clock, data, output = [], [], []
    for moment in times:
        cycle = moment / period
        clock.append(VDD if (cycle % 1) >= 0.5 else 0.0)
        data.append(VDD * bits[min(int(cycle), len(bits) - 1)])
        edges = int(cycle - 0.5 - 20e-9 / period) + 1 if cycle >= 0.5 + 20e-9 / period else 0
        level = bits[min(edges, len(bits)) - 1] if edges else 0
        if wrong is not None and edges - 1 == wrong:
            level = 1 - level
        if late is not None and edges - 1 == late and 0.1 <= (cycle % 1) < 0.5:
            level = 1 - level
        output.append(VDD * level)
    return times, clock, data, output


def test_every_condition_has_a_probe_tau_and_every_flop_condition_a_half_period():
    names = {condition.name: condition for condition in sizing.CONDITIONS}
    assert set(sizing.PROBE_TAU) == set(names)
    assert all(names[name].process in sizing.FLOP_HALF_PERIOD for name in sizing.FLOP_CONDITIONS)
    assert set(sizing.LEVEL_CONDITIONS) <= set(names)
    assert not set(sizing.LEVEL_CONDITIONS) & set(sizing.SELECT_CONDITIONS)


def test_flop_following_d_passes():
    times, clock, data, output = flop_waves()
    edges, delay = sizing.flop_check(times, clock, data, output, VDD)
    assert edges == len(sizing.FLOP_BITS) + 1 and delay == pytest.approx(20e-9, abs=2e-9)


def test_flop_with_a_wrong_bit_fails():
    times, clock, data, output = flop_waves(wrong=3)
    with pytest.raises(BenchError, match="after rising edge 4"):
        sizing.flop_check(times, clock, data, output, VDD)


def test_flop_changing_at_a_falling_edge_fails():
    times, clock, data, output = flop_waves(late=2)
    with pytest.raises(BenchError, match="away from a rising clock edge"):
        sizing.flop_check(times, clock, data, output, VDD)


def test_flop_failure_names_its_condition(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", "pdk")
    times, clock, data, output = flop_waves(wrong=3)

    def run(text, folder, what):
        folder.mkdir(parents=True, exist_ok=True)
        rows = [f"{moment:.9e} {a:.6e} {moment:.9e} {b:.6e} {moment:.9e} {c:.6e}"
                for moment, a, b, c in zip(times, clock, data, output)]
        (folder / "flop.txt").write_text("\n".join(rows) + "\n")

    monkeypatch.setattr(sizing, "run_deck", run)
    condition = next(condition for condition in sizing.CONDITIONS if condition.name == "ff_025C_0v50")
    with pytest.raises(BenchError, match="whole flop at ff_025C_0v50: Q is .* after rising edge 4"):
        sizing.flop_run(condition, Path("syncff_1.spice"), tmp_path)


# REPORT

def test_failed_run_is_listed_and_shown():
    results = {condition.name: {(0, "slave"): (2.7e-6, 0.31, 0.32, 0.99), (0, "master"): (3e-6, 0.31, 0.32, 0.98),
                                (1, "slave"): "the deviation never grows to 1 mV",
                                (1, "master"): "the deviation never grows to 1 mV"}
               for condition in sizing.CONDITIONS}
    names = ["n1x1p3_p1x0p42", "n2x1p3_p1x0p42"]
    lines = sizing.table(names, results).splitlines()
    assert "fails" not in lines[2] and lines[2].endswith("| 0.980 VDD |")
    assert lines[3].count("fails") == 4 * len(sizing.CONDITIONS)
    missed = sizing.failures(names, results)
    assert len(missed) == 2 * len(sizing.CONDITIONS)
    assert missed[0].startswith("n2x1p3_p1x0p42 master at ss_n40C_0v50: the deviation never grows")


@pytest.mark.parametrize("slave, master", [(0.99, 0.82), (0.82, 0.99)])
def test_ff_latch_without_a_fit_is_shown_and_listed(slave, master):
    results = {condition.name: {(0, "slave"): (2.7e-6, 0.31, 0.32, 0.99), (0, "master"): (3e-6, 0.31, 0.32, 0.99)}
               for condition in sizing.CONDITIONS}
    results["ff_025C_0v35"] = {(0, "slave"): ("tau is 1e-08 s from one side", 0.3, 0.301, slave),
                               (0, "master"): (6e-8, 0.3, 0.301, master)}
    lines = sizing.table(["n2x1_p1x0p42_nl0p5"], results).splitlines()
    cells = [cell.strip() for cell in lines[2].strip("|").split("|")]
    assert cells.count("no fit") == 1 and cells[-1] == "0.820 VDD" and cells[-2] == "0.990 VDD"
    assert "fails" not in lines[2] and sizing.failures(["n2x1_p1x0p42_nl0p5"], results) == []
    assert sizing.unfitted(["n2x1_p1x0p42_nl0p5"], results) == [
        "n2x1_p1x0p42_nl0p5 slave at ff_025C_0v35, levels only: tau is 1e-08 s from one side"]


# RUNS OF SEVERAL SIZINGS

def test_a_failed_run_gives_each_sizing_a_run_of_its_own(monkeypatch, tmp_path):
    bad = sizing.Sizing(0.42, 1, 0.42, 4)
    good = [sizing.Sizing(1.0, 2, 0.42, 1), sizing.Sizing(1.3, 2, 0.42, 1)]
    calls = []

    def part(condition, devices, sizings, folder):
        calls.append(len(sizings))
        if bad in sizings:
            raise sizing.BenchError("the held state does not converge")
        return {(index, latch): (1e-6 * (index + 1), 0.1, 0.1, 0.9)
                for index in range(len(sizings)) for latch in sizing.LATCHES}

    monkeypatch.setattr(sizing, "study_part", part)
    found = sizing.study(sizing.CONDITIONS[0], [], [good[0], bad, good[1]], tmp_path)
    assert calls == [3, 1, 1, 1]
    assert found[(0, "slave")][0] == 1e-6 and found[(2, "master")][0] == 1e-6
    assert found[(1, "slave")] == "the held state does not converge"


def test_a_failed_run_of_one_sizing_is_not_run_again(monkeypatch, tmp_path):
    calls = []

    def part(condition, devices, sizings, folder):
        calls.append(len(sizings))
        raise sizing.BenchError("the held state does not converge")

    monkeypatch.setattr(sizing, "study_part", part)
    found = sizing.study(sizing.CONDITIONS[0], [], [sizing.Sizing(1.0, 2, 0.42, 1)], tmp_path)
    assert calls == [1]
    assert set(found.values()) == {"the held state does not converge"}
