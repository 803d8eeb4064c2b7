import bisect
import math
import re
import subprocess
from pathlib import Path


class BenchError(Exception):
    pass


# WAVEFORMS

def read_paired_waves(path, names):
    """Time and named columns of an ngspice wrdata file, which pairs every vector with its own time column."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    time = []
    columns = {name: [] for name in names}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * len(names):
            raise BenchError(f"{path}:{number}: {len(fields)} columns, expected {2 * len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path}:{number}: non-finite value")
        times = values[0::2]
        if max(times) - min(times) > 1e-9 * max(abs(times[0]), 1e-30):
            raise BenchError(f"{path}:{number}: the time columns disagree")
        if time and times[0] < time[-1]:
            raise BenchError(f"{path}:{number}: time runs backwards")
        time.append(times[0])
        for name, value in zip(names, values[1::2]):
            columns[name].append(value)
    if len(time) < 2:
        raise BenchError(f"{path} holds no waveform")
    return time, columns


def supply(columns):
    levels = columns["vpwr"]
    vdd = levels[0]
    if vdd <= 0 or max(levels) - min(levels) > 1e-3 * vdd:
        raise BenchError(f"vpwr is not a constant positive supply ({min(levels):g} to {max(levels):g} V)")
    return vdd


def value_at(time, values, moment):
    """A waveform at a moment, interpolated, and held at its end values outside the run."""
    index = bisect.bisect_left(time, moment)
    if index <= 0:
        return values[0]
    if index >= len(time):
        return values[-1]
    t0, t1 = time[index - 1], time[index]
    v0, v1 = values[index - 1], values[index]
    return v1 if t1 == t0 else v0 + (v1 - v0) * (moment - t0) / (t1 - t0)


def crossings(time, values, level):
    """Times and directions (+1 rising, -1 falling) at which a waveform crosses a level."""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]
        if (before > level) != (after > level):
            fraction = (level - before) / (after - before)
            moment = time[index - 1] + fraction * (time[index] - time[index - 1])
            found.append((moment, 1 if after > before else -1))
    return found


# NETLISTS

def subcircuit_ports(text, cell):
    """The ports of a subcircuit, or None where the text has no such subcircuit."""
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)", text, re.MULTILINE | re.IGNORECASE)
    return match.group(1).split() if match else None


def subcircuit(text, name):
    """Element lines of one subcircuit, with continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    body = None
    for line in joined:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            body = []
        elif body is not None and keyword.startswith(".ends"):
            return body
        elif body is not None and not keyword.startswith("*"):
            body.append(line)
    raise BenchError(f"no complete subcircuit {name}")


# RUNS

def run_deck(folder, name, text):
    """Writes NAME.sp into folder, runs ngspice on it there and keeps its output in NAME.log.

    A non-zero exit or any line that names an error fails the run; the log is returned."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("ngspice is not on the path") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
    if done.returncode != 0 or errors:
        first = errors[0] if errors else f"exit status {done.returncode}"
        raise BenchError(f"ngspice failed in {folder}: {first}")
    return log
