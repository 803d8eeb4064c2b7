import math
from dataclasses import dataclass
from pathlib import Path

from .errors import CharError

# Liberty thresholds, as shares of the swing
DELAY_THRESHOLD = 0.5
SLEW_LOWER = 0.2
SLEW_UPPER = 0.8

# Slew thresholds span this share of a straight ramp
RAMP_SHARE = SLEW_UPPER - SLEW_LOWER

# An output must end this close to its rail, as a share of VDD
SETTLED = 0.02

# Share of an edge's energy (at least of LEAST_ENERGY) that the supply may still draw over the
# last quarter of a run beyond its final power
ENERGY_SETTLED = 0.002
LEAST_ENERGY = 1e-15


@dataclass
class Point:
    delay: float            # s, input 50% to output 50%
    transition: float       # s, output 20% to 80%
    energy: float           # J from VPWR beyond leakage, the load's CV2 not taken off
    charge: float           # C into the input over the run
    static_start: float     # W from every source, before the edge
    static_end: float       # W from every source, at the end
    tail: float             # J from VPWR over the last quarter of the run, beyond its final power


def read_waves(path, names):
    """Time and named columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise CharError(f"{path} is missing: ngspice did not write it")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise CharError(f"{path} is empty")
    header = lines[0].split()
    expected = ["time", *names]
    if header != expected:
        raise CharError(f"{path}: columns {' '.join(header)}, expected {' '.join(expected)}")
    time = []
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(expected):
            raise CharError(f"{path}:{number}: {len(fields)} columns, expected {len(expected)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise CharError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise CharError(f"{path}:{number}: non-finite value")
        if time and values[0] < time[-1]:
            raise CharError(f"{path}:{number}: time runs backwards")
        time.append(values[0])
        for name, value in zip(names, values[1:]):
            columns[name].append(value)
    if len(time) < 3:
        raise CharError(f"{path} holds no waveform")
    return time, columns


def crossing(time, values, level, rising, after=0.0, last=False):
    """Time at which values cross level in the given direction, the first after a moment or the last."""
    found = None
    for index in range(1, len(time)):
        if time[index] < after:
            continue
        before, now = values[index - 1], values[index]
        if (before < level <= now) if rising else (before > level >= now):
            moment = time[index - 1] + (level - before) / (now - before) * (time[index] - time[index - 1])
            if moment < after:
                continue
            found = moment
            if not last:
                break
    return found


def integral(time, values, start, stop):
    total = 0.0
    for index in range(1, len(time)):
        left, right = max(time[index - 1], start), min(time[index], stop)
        if right <= left:
            continue
        span = time[index] - time[index - 1]
        def at(moment):
            return values[index - 1] + (values[index] - values[index - 1]) * (moment - time[index - 1]) / span
        total += (at(left) + at(right)) / 2 * (right - left)
    return total


def measure(time, columns, vdd, input_rising, output_rising, where):
    """Delay, transition, energy and input charge of one edge."""
    names = list(columns)
    a, out, current_a, current_vpwr = (columns[name] for name in names[:4])
    if input_rising == (a[0] > vdd / 2):
        raise CharError(f"{where}: the input starts at the wrong level")
    if output_rising == (out[0] > vdd / 2):
        raise CharError(f"{where}: the output starts at {out[0]:.4g} V, not at the other rail")

    input_mid = crossing(time, a, DELAY_THRESHOLD * vdd, input_rising)
    if input_mid is None:
        raise CharError(f"{where}: the input never crosses {DELAY_THRESHOLD:.0%} of VDD")
    rail = vdd if output_rising else 0.0
    if abs(out[-1] - rail) > SETTLED * vdd:
        raise CharError(f"{where}: the output ends at {out[-1]:.4g} V, not within "
                        f"{SETTLED:.0%} of its rail; the run is too short")
    output_mid = crossing(time, out, DELAY_THRESHOLD * vdd, output_rising, last=True)
    if output_mid is None:
        raise CharError(f"{where}: the output never crosses {DELAY_THRESHOLD:.0%} of VDD")
    if crossing(time, out, DELAY_THRESHOLD * vdd, not output_rising, after=time[1]) is not None:
        raise CharError(f"{where}: the output crosses {DELAY_THRESHOLD:.0%} of VDD both ways")

    first, second = (SLEW_LOWER, SLEW_UPPER) if output_rising else (SLEW_UPPER, SLEW_LOWER)
    start = crossing(time, out, first * vdd, output_rising, last=True)
    stop = crossing(time, out, second * vdd, output_rising, last=True)
    if start is None or stop is None or stop <= start:
        raise CharError(f"{where}: no {SLEW_LOWER:.0%} to {SLEW_UPPER:.0%} transition of the output")

    supply = [-vdd * value for value in current_vpwr]
    every = [supply[index] - a[index] * current_a[index] for index in range(len(time))]
    static_start, static_end = every[0], every[-1]
    supply_leak = supply[0] * (input_mid - time[0]) + supply[-1] * (time[-1] - input_mid)
    energy = integral(time, supply, time[0], time[-1]) - supply_leak
    charge = -integral(time, current_a, time[0], time[-1])
    last_quarter = time[-1] - (time[-1] - time[0]) / 4
    tail = integral(time, supply, last_quarter, time[-1]) - supply[-1] * (time[-1] - last_quarter)
    return Point(delay=output_mid - input_mid, transition=stop - start, energy=energy,
                 charge=charge, static_start=static_start, static_end=static_end, tail=tail)
