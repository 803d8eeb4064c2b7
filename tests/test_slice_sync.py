import pytest

import slice_sync as bench
from spice_files import BenchError

VDD = 0.35
BIT = 1e-3
STEP = BIT / 2000
DELAY = 0.01  # the line's delay after a source edge, in bits


# SYNTHETIC LINE
# The line's end follows the source DELAY bits later with a ramp of a thousandth of a bit, and
# sags or rises where a test asks.

def line(bits, sags=(), stop_bits=None):
    """Time and the line's level. sags: (bit time after the start, depth in VDD, width in bits)."""
    stop = (stop_bits or len(bits)) * BIT
    count = int(round(stop / STEP)) + 1
    time = [index * STEP for index in range(count)]
    values = []
    for moment in time:
        position = moment / BIT - DELAY
        bit = bits[min(max(int(position), 0), len(bits) - 1)] if position >= 0 else bits[0]
        level = VDD if bit else 0.0
        previous = bits[int(position) - 1] if 1 <= position < len(bits) + 1 else bits[0]
        into = position - int(position) if position >= 0 else 1.0
        if previous != bit and into < 1e-3:
            level = (VDD if previous else 0.0) + (level - (VDD if previous else 0.0)) * into / 1e-3
        for at, depth, width in sags:
            if abs(moment / BIT - at) < width / 2:
                level += (-depth if bit else depth) * VDD * (1 - abs(moment / BIT - at) / (width / 2))
        values.append(level)
    return time, values


PATTERN = [0] * 4 + [1] * 4 + [0] * 4 + [1, 0, 0]


# PATTERN AND SOURCES

def test_source_edges_start_at_bit_boundaries():
    edges = bench.source_edges([0, 1, 1, 0, 1], BIT)
    assert edges == [(1 * BIT, 1), (3 * BIT, -1), (4 * BIT, 1)]


def test_pattern_holds_long_runs_and_single_bits():
    bits = bench.PATTERN
    assert bits[:bench.LEAD] == [0] * bench.LEAD
    assert [1] * 8 + [0] * 8 in [bits[i:i + 16] for i in range(len(bits))]
    assert [0, 1, 0] in [bits[i:i + 3] for i in range(len(bits))]
    assert bits[-2:] == [0, 0]


def test_clock_rises_at_the_phase_after_each_half_bit():
    points = bench.clock_points(0.7, BIT, 3 * BIT, VDD)
    rises = [time for (time, value), (_, before) in zip(points[1:], points[:-1]) if value == VDD and before == 0.0]
    starts = [points[index][0] for index in range(1, len(points)) if points[index][1] == 0.0 and
              index + 1 < len(points) and points[index + 1][1] == VDD]
    assert starts[:3] == pytest.approx([0.2 * BIT, 0.7 * BIT, 1.2 * BIT])
    assert len(rises) == len(starts)


def test_phases_take_away_the_clock_delay_and_wrap():
    assert bench.phases_for(1.02, 0.30, 0.05) == pytest.approx((0.47, 0.25))


def test_rates_follow_the_corner():
    stated = bench.STATED
    assert bench.rates_for("ss", -40, 0.35) == [stated["ss", 0.35]]
    assert bench.rates_for("tt", 25, 0.5) == [stated["ss", 0.5], stated["tt", 0.5]]
    assert bench.rates_for("ff", 25, 0.35) == [stated["ss", 0.35], stated["tt", 0.35]]


def test_the_tt_rate_is_not_run_at_minus_40():
    assert bench.rates_for("ff", -40, 0.35) == [bench.STATED["ss", 0.35]]
    assert bench.rates_for("tt", -40, 0.5) == [bench.STATED["ss", 0.5]]


def test_unknown_process_or_supply_fails():
    with pytest.raises(BenchError):
        bench.rates_for("fs", 25, 0.35)
    with pytest.raises(BenchError):
        bench.rates_for("tt", 25, 0.4)


# LEVELS

def test_level_of_a_clean_line_is_its_rail():
    time, values = line(PATTERN)
    high, _, low, _ = bench.levels(time, values, PATTERN, BIT, VDD, 0.0)
    assert high == pytest.approx(1.0, abs=1e-9)
    assert low == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("first, second", [(0.2, 0.4), (0.4, 0.2)])
def test_lowest_high_is_the_deeper_sag_in_either_order(first, second):
    time, values = line(PATTERN, sags=[(5.5, first, 0.1), (12.5, second, 0.1)])
    high, at, _, _ = bench.levels(time, values, PATTERN, BIT, VDD, 0.0)
    assert high == pytest.approx(0.6, abs=2e-3)
    deeper = 5.5 if first > second else 12.5
    edge = 4 if deeper == 5.5 else 12
    assert at == pytest.approx(deeper - edge, abs=1e-3)


@pytest.mark.parametrize("first, second", [(0.1, 0.3), (0.3, 0.1)])
def test_highest_low_is_the_taller_rise_in_either_order(first, second):
    time, values = line(PATTERN, sags=[(9.5, first, 0.1), (13.5, second, 0.1)])
    _, _, low, at = bench.levels(time, values, PATTERN, BIT, VDD, 0.0)
    assert low == pytest.approx(0.3, abs=2e-3)
    assert at == pytest.approx(1.5 if first > second else 0.5, abs=1e-3)


def test_a_sag_inside_the_guard_is_passed_over_and_one_just_past_it_is_not():
    guard = 0.5
    inside = 4 + DELAY + guard - 0.06
    time, values = line(PATTERN, sags=[(inside, 0.3, 0.1)])
    high, _, _, _ = bench.levels(time, values, PATTERN, BIT, VDD, guard)
    assert high > 0.99
    outside = 4 + DELAY + guard + 0.06
    time, values = line(PATTERN, sags=[(outside, 0.3, 0.1)])
    high, _, _, _ = bench.levels(time, values, PATTERN, BIT, VDD, guard)
    assert high == pytest.approx(0.7, abs=2e-3)


def test_an_edge_that_never_arrives_fails():
    time, values = line(PATTERN)
    flat = [0.0 if moment < 8.5 * BIT else value for moment, value in zip(time, values)]
    with pytest.raises(BenchError):
        bench.levels(time, flat, PATTERN, BIT, VDD, 0.0)


# READS

def reads(bits, phase, flip=None, latency=2):
    """Columns of one flop clocked at phase bits after each half bit, Q following D two rises on."""
    time, values = line(bits)
    clock = [VDD if ((moment / BIT - phase) % 0.5) < 0.25 and moment / BIT >= phase % 0.5 else 0.0
             for moment in time]
    rises = [time[i] for i in range(1, len(time)) if clock[i] > clock[i - 1]]
    samples = [bench.value_at(time, values, moment) > VDD / 2 for moment in rises]
    q = []
    for moment in time:
        taken = [index for index, rise in enumerate(rises) if rise + 0.01 * BIT <= moment]
        shown = taken[-1] - (latency - 1) if taken and taken[-1] - (latency - 1) >= 0 else None
        level = samples[shown] if shown is not None else False
        if flip is not None and shown == flip:
            level = not level
        q.append(VDD if level else 0.0)
    return time, {"vpwr": [VDD] * len(time), "x4": values, "clka": clock, "qa": q}, rises


def test_a_true_flop_reads_no_bit_wrong():
    time, columns, _ = reads(PATTERN, 0.3)
    wrong, judged = bench.judge(time, columns, PATTERN, BIT, VDD, "clka", "qa", 0.05)
    assert wrong == 0
    assert judged > 10


def test_one_wrong_output_is_one_wrong_read():
    time, columns, rises = reads(PATTERN, 0.3)
    late = next(index for index, rise in enumerate(rises) if rise > bench.LEAD * BIT + BIT)
    time, columns, _ = reads(PATTERN, 0.3, flip=late)
    wrong, _ = bench.judge(time, columns, PATTERN, BIT, VDD, "clka", "qa", 0.05)
    assert wrong == 1


def test_reads_within_the_guard_are_not_judged():
    time, columns, _ = reads(PATTERN, 0.3)
    _, judged_small = bench.judge(time, columns, PATTERN, BIT, VDD, "clka", "qa", 0.05)
    _, judged_wide = bench.judge(time, columns, PATTERN, BIT, VDD, "clka", "qa", 0.35)
    assert judged_wide < judged_small


# CLOCK PATH

def clock_columns(taken=True):
    period = BIT / 2
    time = [index * STEP for index in range(int(bench.CLOCK_PERIODS * period / STEP) + 1)]
    delay = 0.02 * BIT
    clock = [VDD if ((moment - delay - bench.EDGE * BIT / 2) % period) < period / 2 and
             moment >= delay + bench.EDGE * BIT / 2 else 0.0 for moment in time]
    mid = [VDD if taken and moment >= delay + bench.EDGE * BIT / 2 + 0.05 * BIT else 0.0 for moment in time]
    return time, {"vpwr": [VDD] * len(time), "clka": clock, "mid": mid}


def test_clock_path_gives_the_bsrep1_delay_and_the_clock_to_q():
    time, columns = clock_columns()
    delay, clock_to_q = bench.clock_path(time, columns, BIT, VDD)
    assert delay == pytest.approx(0.02, abs=2 * STEP / BIT)
    assert clock_to_q == pytest.approx(0.05, abs=2 * STEP / BIT)


def test_a_flop_that_never_takes_d_fails():
    time, columns = clock_columns(taken=False)
    with pytest.raises(BenchError):
        bench.clock_path(time, columns, BIT, VDD)


class StubSources:
    files = ["cells.spice"]

    @staticmethod
    def instance(name, cell, nodes):
        return f"{name} {' '.join(nodes.values())} 0 vpwr {cell}"


def test_the_clock_run_starts_the_first_flop_low():
    lines = bench.clock_deck("header.spice", StubSources(), BIT, VDD).splitlines()
    start = lines.index(f".ic v(xsync.{bench.SLAVE_NODE})=0")
    assert start < next(index for index, line in enumerate(lines) if line.startswith(".tran"))


def test_a_start_on_no_node_fails():
    bench.check_clock_log("Circuit: slice_sync\nDoing analysis at TEMP = 25\n")
    with pytest.raises(BenchError, match=bench.SLAVE_NODE):
        bench.check_clock_log(f"Warning : IC on non-existent node - xsync.{bench.SLAVE_NODE}, ignored\n")


def test_too_few_clock_rises_fail():
    time, columns = clock_columns()
    short = int(len(time) / bench.CLOCK_PERIODS)
    with pytest.raises(BenchError):
        bench.clock_path(time[:short], {name: values[:short] for name, values in columns.items()}, BIT, VDD)


# THRESHOLD

def test_threshold_is_read_as_a_share_of_vdd():
    assert bench.read_threshold("threshold_v = 0.175\n", VDD) == pytest.approx(0.5)


@pytest.mark.parametrize("log", ["", "threshold_v = nan(ind)\n", "threshold_v = 0.4\n",
                                 "threshold_v = 0.1\nthreshold_v = 0.2\n"])
def test_a_missing_garbled_or_impossible_threshold_fails(log):
    with pytest.raises(BenchError):
        bench.read_threshold(log, VDD)


def test_the_bench_needs_signoff_settings(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_PROCESS",
                 "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(BenchError):
        bench.main([])
