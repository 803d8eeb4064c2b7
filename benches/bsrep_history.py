#!/usr/bin/env python3
import argparse
import bisect
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

REPOSITORY = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPOSITORY))

from char import cells, config, indices, measure, run, spice  # noqa: E402
from char.errors import CharError  # noqa: E402

# bsrep_1 drives its stated 30 fF. bsrep_4 and rep_inv_4 drive a 1 mm segment and the next bsrep_4.
LOADS_PF = {"bsrep_1": 0.030, "bsrep_4": 0.716, "rep_inv_4": 0.716}

# Index points of each corner's table, near the output transition of bsrep_1 into its 30 fF
SLEWS_NS = {"tt_025C_0v50": 8.0, "ss_n40C_0v50": 80.0}

# The bit must outlast the charge that the precharge devices draw after an edge, which every bit
# of the run is checked for.
BITS_NS = {"tt_025C_0v50": 2000.0, "ss_n40C_0v50": 30000.0}
EDGES = 8

ALTERNATING = "alternating.txt"

# Share of the last bit by which the written waveform may stop short of the run's end, which
# covers the rounding of the stop time in the deck
END_TOLERANCE = 1e-6

# Settling is judged this share of a bit before the next edge starts. wrdata writes eight digits
# of time, so the first step of the next edge can carry the same time stamp as its start.
GUARD = 1e-3


# STIMULUS

def alternating(vdd, ramp, bit, edges=EDGES):
    """PWL that holds the input low for a bit and then toggles it every bit, the start of each
    edge and the end of the last bit."""
    starts = [bit * (index + 1) for index in range(edges)]
    pwl = [0.0, 0.0]
    level = 0.0
    for start in starts:
        pwl += [start, level, start + ramp, vdd - level]
        level = vdd - level
    pwl += [1e3, level]
    return pwl, starts, starts[-1] + bit


# WAVEFORM

def value_at(time, values, moment):
    index = bisect.bisect_left(time, moment)
    if index <= 0:
        return values[0]
    if index >= len(time):
        return values[-1]
    fraction = (moment - time[index - 1]) / (time[index] - time[index - 1])
    return values[index - 1] + fraction * (values[index] - values[index - 1])


def crossings(time, values, level, start, stop):
    """Every crossing of level after start and up to stop, as (moment, rising)."""
    found = []
    for index in range(1, len(time)):
        if time[index] <= start:
            continue
        if time[index - 1] > stop:
            break
        before, now = values[index - 1], values[index]
        rising = before < level <= now
        if rising or before > level >= now:
            moment = time[index - 1] + (level - before) / (now - before) * (time[index] - time[index - 1])
            if start < moment <= stop:
                found.append((moment, rising))
    return found


def edge_delays(time, columns, vdd, starts, end, positive, where):
    """Output direction (True when rising) and delay of every input edge. Each bit must hold exactly
    one output crossing, and both the output and the supply must have settled by its end."""
    a, out, _, current_vpwr = (columns[name] for name in list(columns)[:4])
    if time[-1] < end - END_TOLERANCE * (end - starts[-1]):
        raise CharError(f"{where}: the waveform stops at {time[-1]:.6g} s, before its last bit ends "
                        f"at {end:.6g} s")
    end = min(end, time[-1])
    supply = [-vdd * value for value in current_vpwr]
    half = measure.DELAY_THRESHOLD * vdd
    found = []
    for index, start in enumerate(starts):
        stop = starts[index + 1] if index + 1 < len(starts) else end
        input_rising = index % 2 == 0
        output_rising = input_rising == positive
        edge = f"{where}: edge {index + 1} ({'rising' if input_rising else 'falling'} input at {start:.4g} s)"

        input_mid = measure.crossing(time, a, half, input_rising, after=start)
        if input_mid is None or input_mid > stop:
            raise CharError(f"{edge}: the input does not cross {measure.DELAY_THRESHOLD:.0%} of VDD "
                            f"within its bit")
        passes = crossings(time, out, half, start, stop)
        if not passes:
            raise CharError(f"{edge}: the output does not cross {measure.DELAY_THRESHOLD:.0%} of VDD "
                            f"within the bit")
        if len(passes) > 1:
            raise CharError(f"{edge}: the output crosses {measure.DELAY_THRESHOLD:.0%} of VDD "
                            f"{len(passes)} times within the bit")
        moment, rising = passes[0]
        if rising != output_rising:
            raise CharError(f"{edge}: the output {'rises' if rising else 'falls'} where it should "
                            f"{'rise' if output_rising else 'fall'}")

        # SETTLING
        guard = GUARD * (stop - start)
        settled = stop - guard
        rail = vdd if output_rising else 0.0
        final = value_at(time, out, settled)
        if abs(final - rail) > measure.SETTLED * vdd:
            raise CharError(f"{edge}: the output is at {final:.4g} V when the bit ends, not within "
                            f"{measure.SETTLED:.0%} of its rail; the bit is too short")
        first_power = value_at(time, supply, start - guard)
        final_power = value_at(time, supply, settled)
        energy = (measure.integral(time, supply, start, settled) - first_power * (input_mid - start)
                  - final_power * (settled - input_mid))
        quarter = (settled - start) / 4
        tail = measure.integral(time, supply, settled - quarter, settled) - final_power * quarter
        if abs(tail) > run.ENERGY_SETTLED * max(abs(energy), run.LEAST_ENERGY):
            raise CharError(f"{edge}: the supply still draws {tail:.3g} J over the last quarter of the "
                            f"bit beyond its final level; the bit is too short")
        found.append((output_rising, moment - input_mid))
    return found


def steady(delays, where):
    """Delays of the last two edges, by output edge."""
    last = {"rise" if output_rising else "fall": delay for output_rising, delay in delays[-2:]}
    if len(last) != 2:
        raise CharError(f"{where}: the last two edges do not go both ways")
    return last


def history(path, cell, vdd, starts, end, where):
    time_values, columns = measure.read_waves(path, spice.columns(cell))
    return edge_delays(time_values, columns, vdd, starts, end, cells.positive_unate(cell), where)


# SIMULATION

def simulate(setup, corner, cell, work, pdk_root):
    """First and steady-state delays of one cell at one corner, from one ngspice run."""
    started = time.monotonic()
    where = f"{cell.name} at {corner.name}"
    slew_ns, load_pf = SLEWS_NS[corner.name], LOADS_PF[cell.name]
    netlist = config.netlist(setup, cell.name)
    table_points = run.points(cell, corner, indices.SETTLE_NS[(cell.name, corner.name)], (slew_ns,), (load_pf,))

    # The alternating run takes the table's step limit, so that its first edge repeats the table's
    # rising point.
    max_step = min(point[4] for point in table_points)
    ramp = slew_ns * 1e-9 / run.RAMP_SHARE
    pwl, starts, end = alternating(corner.vdd, ramp, BITS_NS[corner.name] * 1e-9)
    deck_points = [point[:5] for point in table_points] + [(ALTERNATING, pwl, load_pf * 1e-12, end, max_step)]

    folder = Path(work) / corner.name / cell.name
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.txt"):
        old.unlink()
    deck = folder / "history.sp"
    deck.write_text(spice.table_deck(f"{cell.name} history at {corner.name}", corner, setup.options, pdk_root,
                                     netlist, cell.name, cell, setup.fixtures.get(cell.name, ""), deck_points))
    try:
        run.run_ngspice(deck, folder)
    except CharError as error:
        raise CharError(f"{where}: {error}") from None

    table = run.collect(cell, corner, (slew_ns,), (load_pf,), table_points, folder)
    delays = history(folder / ALTERNATING, cell, corner.vdd, starts, end, f"{where} {ALTERNATING}")
    first = {edge: table.delay[edge][0][0] for edge in ("rise", "fall")}
    return {
        "first": first,
        "steady": steady(delays, where),
        "alternating_first": delays[0],
        "seconds": time.monotonic() - started,
    }


def figures(cell, corner, result):
    prefix = f"{cell}_{corner}"
    output_rising, delay = result["alternating_first"]
    lines = []
    for edge in ("rise", "fall"):
        first, last = result["first"][edge], result["steady"][edge]
        lines.append((f"{prefix}_first_{edge}_ns", 1e9 * first))
        lines.append((f"{prefix}_steady_{edge}_ns", 1e9 * last))
        lines.append((f"{prefix}_{edge}_ratio", last / first))
    lines.append((f"{prefix}_alternating_first_{'rise' if output_rising else 'fall'}_ns", 1e9 * delay))
    lines.append((f"{prefix}_run_s", result["seconds"]))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="delays of the bsrep cells after a long hold and in "
                                     "alternating data")
    parser.add_argument("--cell", nargs="+", choices=list(LOADS_PF), default=list(LOADS_PF))
    parser.add_argument("--corner", nargs="+", choices=list(SLEWS_NS), default=list(SLEWS_NS))
    parser.add_argument("--config", default=str(REPOSITORY / "signoff" / "ursa_sc.toml"))
    parser.add_argument("--work", default=str(REPOSITORY / "build" / "bsrep_history"))
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    args = parser.parse_args(argv)

    try:
        setup, pdk_root = config.for_corners(args.config, args.corner)
    except CharError as error:
        print(f"bsrep_history: {error}", file=sys.stderr)
        return 2

    keys = [(corner, cell) for corner in args.corner for cell in args.cell]
    results, failures = {}, []
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        jobs = {key: pool.submit(simulate, setup, setup.corners[key[0]], cells.find(key[1]), args.work, pdk_root)
                for key in keys}
        for key, job in jobs.items():
            try:
                results[key] = job.result()
            except CharError as error:
                failures.append(str(error))

    for (corner, cell), result in results.items():
        for name, value in figures(cell, corner, result):
            print(f"{name} = {value:.6g}")
    for failure in failures:
        print(f"bsrep_history: {failure}", file=sys.stderr)
    return 2 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
