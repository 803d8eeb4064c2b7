#!/usr/bin/env python3
import argparse
import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spice_files import BenchError, crossings, read_paired_waves, subcircuit, supply  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "rep_inv_share"
SCHEMATIC = ROOT / "cells" / "rep_inv_4" / "rep_inv_4.spice"
SEGMENT = ROOT / "build" / "segment" / "segment_500um.spice"

# The bit time holds at least ten stage delays at each condition, from 16 p fingers up to a
# third of the n count.
CONDITIONS = {
    "tt_025C_0v50": dict(process="tt", temp=25, vdd=0.5, ui=800e-9),
    "tt_025C_0v35": dict(process="tt", temp=25, vdd=0.35, ui=4e-6),
    "ss_n40C_0v50": dict(process="ss", temp=-40, vdd=0.5, ui=8e-6),
    "ss_n40C_0v35": dict(process="ss", temp=-40, vdd=0.35, ui=400e-6),
}
FINE_FROM = 16
STAGES = 5
DUT = 3
MAX_PARALLEL = 2
COARSE_STEP = 8

NUMBER = r"[-+]?\d*\.?\d+(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([a-z_0-9]+)\s*=\s*({NUMBER})\s*(?:$|\s)", re.IGNORECASE)
SIZE = re.compile(rf"\b([wlm])\s*=\s*({NUMBER})(?=\s|$)", re.IGNORECASE)


# SCHEMATIC SIZES
def device_sizes(text):
    """W, L and m of the cell's one nfet and one pfet, by model name."""
    found = {}
    for line in subcircuit(text, "rep_inv_4"):
        words = line.split()
        if len(words) < 6 or not words[0].lower().startswith("x"):
            raise BenchError(f"not a device line: {line.strip()!r}")
        model = words[5].lower()
        kind = {"sky130_fd_pr__nfet_01v8_lvt": "n", "sky130_fd_pr__pfet_01v8_lvt": "p"}.get(model)
        if kind is None:
            raise BenchError(f"unexpected model {words[5]}")
        if kind in found:
            raise BenchError(f"more than one {model} line")
        sizes = {key.lower(): float(value) for key, value in SIZE.findall(" ".join(words[6:]))}
        missing = {"w", "l", "m"} - set(sizes)
        if missing:
            raise BenchError(f"{words[0]} lacks {', '.join(sorted(missing))}")
        if sizes["m"] < 1 or sizes["m"] != int(sizes["m"]):
            raise BenchError(f"{words[0]} has m = {sizes['m']:g}")
        found[kind] = dict(name=words[0], w=sizes["w"], l=sizes["l"], m=int(sizes["m"]))
    for kind in ("n", "p"):
        if kind not in found:
            raise BenchError(f"no {kind}-channel lvt device in rep_inv_4")
    return found


# DECKS
# One deck per condition holds a chain for every p finger count, because loading the models
# takes longer than the transient.
def cell_text(sizes, p_fingers):
    n, p = sizes["n"], sizes["p"]
    return "\n".join([
        f".subckt rep_inv_4_p{p_fingers} A VGND VPWR Y",
        f"XMP Y A VPWR VPWR sky130_fd_pr__pfet_01v8_lvt W={p['w']} L={p['l']} m={p_fingers}",
        f"XMN Y A VGND VGND sky130_fd_pr__nfet_01v8_lvt W={n['w']} L={n['l']} m={n['m']}",
        ".ends",
    ])


def header(condition):
    values = CONDITIONS[condition]
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    return [
        f".lib {pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice {values['process']}",
        ".option gmin=1e-15 abstol=1e-15 reltol=1e-4",
        f".temp {values['temp']}",
    ]


def load_lines(near, far, name, load):
    """A segment from a stage's output to the next input, or its stand-in capacitor."""
    if load["kind"] == "segment":
        return [f"Xseg_{name} {near} {far} 0 segment_500um"]
    return [f"Rseg_{name} {near} {far} 1", f"Cseg_{name} {near} 0 {load['farad']:g}"]


def figure_names(counts):
    return [f"{edge}_p{count}" for count in counts for edge in ("delay_rise", "delay_fall")]


# A few p fingers slow the rising edge, and in a chain the falling edge after it, so small
# counts get a longer bit.
def bit_time(condition, count):
    ui = CONDITIONS[condition]["ui"]
    if count < 4:
        return 16 * ui
    if count < FINE_FROM:
        return 4 * ui
    return ui


def chain_deck(condition, sizes, counts, load, ui):
    vdd = CONDITIONS[condition]["vdd"]
    ramp = ui / 100
    lines = [f"* rep_inv_4 chains, {condition}"] + header(condition)
    if load["kind"] == "segment":
        lines.append(f".include {load['path']}")
    lines += [f"Vpwr vpwr 0 {vdd}",
              f"Vin a1 0 pulse(0 {vdd} {ui / 2:g} {ramp:g} {ramp:g} {ui - ramp:g} {2 * ui:g})"]
    for count in counts:
        lines.append(cell_text(sizes, count))
        for index in range(1, STAGES + 1):
            into = "a1" if index == 1 else f"p{count}_a{index}"
            lines.append(f"X{index}_p{count} {into} 0 vpwr p{count}_y{index} rep_inv_4_p{count}")
            lines += load_lines(f"p{count}_y{index}", f"p{count}_a{index + 1}", f"{index}_p{count}", load)

    # The DUT's input rises first, so its output falls first.
    step = ui / 2000
    lines += [".control", "set num_threads=1", f"tran {step:g} {2.5 * ui:g} 0 {step:g}",
              f"let half = {vdd / 2}"]
    for count in counts:
        into, out = f"p{count}_a{DUT}", f"p{count}_a{DUT + 1}"
        lines += [
            f"meas tran in_rise_p{count} when v({into})=half rise=1",
            f"meas tran out_fall_p{count} when v({out})=half fall=1",
            f"meas tran in_fall_p{count} when v({into})=half fall=1",
            f"meas tran out_rise_p{count} when v({out})=half rise=1",
            f"let delay_rise_p{count} = out_rise_p{count} - in_fall_p{count}",
            f"let delay_fall_p{count} = out_fall_p{count} - in_rise_p{count}",
            f"print delay_rise_p{count} delay_fall_p{count}",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# A longer chain at one count, written out and timed here from the waveforms, which labels
# each edge by its direction on its own.
CHECK_STAGES = 7
CHECK_DUT = 5


def check_deck(condition, sizes, count, load, ui):
    vdd = CONDITIONS[condition]["vdd"]
    ramp = ui / 100
    lines = [f"* rep_inv_4 check chain, {condition}, {count} p fingers"] + header(condition)
    if load["kind"] == "segment":
        lines.append(f".include {load['path']}")
    lines += [cell_text(sizes, count), f"Vpwr vpwr 0 {vdd}",
              f"Vin a1 0 pulse(0 {vdd} {ui / 2:g} {ramp:g} {ramp:g} {ui - ramp:g} {2 * ui:g})"]
    for index in range(1, CHECK_STAGES + 1):
        lines.append(f"X{index} a{index} 0 vpwr y{index} rep_inv_4_p{count}")
        lines += load_lines(f"y{index}", f"a{index + 1}", str(index), load)
    step = ui / 8000
    lines += [".control", "set num_threads=1", "set numdgt=12",
              f"tran {step:g} {2.5 * ui:g} 0 {step:g}",
              f"wrdata waves.txt v(vpwr) v(a{CHECK_DUT}) v(a{CHECK_DUT + 1})",
              "let ok = 1", "print ok", ".endc", ".end", ""]
    return "\n".join(lines)


def waveform_delays(path):
    time, columns = read_paired_waves(path, ["vpwr", "into", "out"])
    half = supply(columns) / 2
    into = crossings(time, columns["into"], half)
    out = crossings(time, columns["out"], half)
    found = {}
    for moment, direction in into:
        later = [edge for edge in out if edge[0] > moment]
        if not later:
            continue
        response, sense = later[0]
        if sense != -direction:
            raise BenchError(f"{path}: the output does not invert the input edge at {moment:g} s")
        key = "delay_rise" if sense > 0 else "delay_fall"
        found.setdefault(key, response - moment)
    missing = {"delay_rise", "delay_fall"} - set(found)
    if missing:
        raise BenchError(f"{path}: no {' or '.join(sorted(missing))} edge")
    return found


def agrees(first, second):
    """Two skews in % agree within a quarter of the first and one point."""
    return abs(first - second) <= 0.25 * abs(first) + 1.0


# Current of one finger of each device at Vgs = Vds = fraction of VDD
def current_deck(condition, sizes, fraction):
    bias = fraction * CONDITIONS[condition]["vdd"]
    n, p = sizes["n"], sizes["p"]
    lines = [f"* rep_inv_4 finger currents, {condition}, {fraction:g} VDD"] + header(condition) + [
        f"Vn dn 0 {bias}",
        f"XMN dn dn 0 0 sky130_fd_pr__nfet_01v8_lvt W={n['w']} L={n['l']}",
        f"Vp dp 0 {-bias}",
        f"XMP dp dp 0 0 sky130_fd_pr__pfet_01v8_lvt W={p['w']} L={p['l']}",
        ".control", "set num_threads=1", "op",
        "let i_n = -i(vn)", "let i_p = i(vp)",
        "print i_n i_p",
        ".endc", ".end", "",
    ]
    return "\n".join(lines)


# RUNS
def parse(stdout, names):
    found = {}
    for line in stdout.splitlines():
        match = FIGURE.match(line)
        if match and match[1].lower() not in found:
            found[match[1].lower()] = float(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError("ngspice output lacks " + ", ".join(missing))
    return {name: found[name] for name in names}


def simulate(name, deck, names):
    folder = BUILD / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env,
                            capture_output=True, text=True)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exit {result.returncode}, see {folder}/ngspice.log")
    try:
        return parse(result.stdout, names)
    except BenchError as error:
        raise BenchError(f"{name}: {error}, see {folder}/ngspice.log") from None


def run_all(jobs):
    with ThreadPoolExecutor(max_workers=MAX_PARALLEL) as pool:
        futures = [pool.submit(simulate, *job) for job in jobs]
        return [future.result() for future in futures]


# FIGURES
def skew(condition, delays, ui):
    rise, fall = delays["delay_rise"], delays["delay_fall"]
    for key, value in (("delay_rise", rise), ("delay_fall", fall)):
        if not 0 < value < ui / 10:
            raise BenchError(f"{condition}: {key} = {value:.3g} s does not fit ten times in a bit")
    mean = (rise + fall) / 2
    return 100 * (rise - mean) / mean


def equal_current_count(n_fingers, n_current, p_current):
    """p fingers that carry the current of every n finger."""
    if n_current <= 0 or p_current <= 0:
        raise BenchError(f"finger currents must be positive ({n_current:g}, {p_current:g} A)")
    return n_fingers * n_current / p_current


def least_worst(table):
    """The p finger count whose largest |skew| over the conditions is least, fewer fingers on a tie."""
    if not table:
        raise BenchError("no share was simulated")
    return min(table, key=lambda fingers: (max(abs(value) for value in table[fingers].values()), fingers))


def zero_crossing(table, condition):
    """p finger count at which one condition's skew changes sign, interpolated."""
    counts = sorted(table)
    for low, high in zip(counts, counts[1:]):
        a, b = table[low][condition], table[high][condition]
        if a == 0:
            return float(low)
        if (a > 0) != (b > 0):
            return low + (high - low) * a / (a - b)
    return None


def sweep(counts, sizes, load, table, delays):
    groups = {}
    for count in counts:
        if count in table:
            continue
        for condition in CONDITIONS:
            groups.setdefault((condition, bit_time(condition, count)), []).append(count)
    keys = list(groups)
    jobs = [(f"{condition}_p{groups[key][0]}_to_p{groups[key][-1]}",
             chain_deck(condition, sizes, groups[key], load, ui), figure_names(groups[key]))
            for key in keys for condition, ui in [key]]
    for (condition, ui), figures in zip(keys, run_all(jobs)):
        for count in groups[(condition, ui)]:
            pair = dict(delay_rise=figures[f"delay_rise_p{count}"], delay_fall=figures[f"delay_fall_p{count}"])
            table.setdefault(count, {})[condition] = skew(condition, pair, ui)
            delays.setdefault(count, {})[condition] = pair


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--segment", default=str(SEGMENT), help="netlist with subcircuit segment_500um")
    parser.add_argument("--standin-ff", type=float,
                        help="a lumped capacitor in place of the segment, when its netlist is not built")
    parser.add_argument("--schematic", default=str(SCHEMATIC))
    args = parser.parse_args()

    schematic = Path(args.schematic)
    if not schematic.is_file():
        raise BenchError(f"{schematic} is missing")
    sizes = device_sizes(schematic.read_text())
    if args.standin_ff is not None:
        if args.standin_ff <= 0:
            raise BenchError("the stand-in capacitance must be positive")
        load = dict(kind="standin", farad=args.standin_ff * 1e-15)
    else:
        path = Path(args.segment).resolve()
        if not path.is_file():
            raise BenchError(f"{path} is missing (give --standin-ff to run without it)")
        load = dict(kind="segment", path=str(path), name=(str(path.relative_to(ROOT))
                                                         if path.is_relative_to(ROOT) else path.name))
    BUILD.mkdir(parents=True, exist_ok=True)

    # coarse sweep, then every count around the best
    n_fingers = sizes["n"]["m"]
    table, delays = {}, {}
    coarse = list(range(1, FINE_FROM)) + list(range(FINE_FROM, n_fingers // 3 + 1, COARSE_STEP))
    sweep(coarse, sizes, load, table, delays)
    best = least_worst(table)
    if best >= FINE_FROM:
        sweep(range(best - COARSE_STEP + 1, best + COARSE_STEP), sizes, load, table, delays)
        best = least_worst(table)

    # second simulation of the chosen count
    jobs = [(f"{condition}_check_p{best}", check_deck(condition, sizes, best, load, bit_time(condition, best)),
             ["ok"]) for condition in CONDITIONS]
    run_all(jobs)
    check = {}
    for condition in CONDITIONS:
        pair = waveform_delays(BUILD / f"{condition}_check_p{best}" / "waves.txt")
        value = skew(condition, pair, bit_time(condition, best))
        if not agrees(table[best][condition], value):
            raise BenchError(f"{condition}: the check chain gives {value:.1f}% against {table[best][condition]:.1f}%")
        check[condition] = value

    # equal-current counts at full and half drive, for comparison
    fractions = (1.0, 0.5)
    jobs = [(f"{condition}_currents_{fraction:g}", current_deck(condition, sizes, fraction), ["i_n", "i_p"])
            for condition in CONDITIONS for fraction in fractions]
    results = iter(run_all(jobs))
    equal = {}
    for condition in CONDITIONS:
        for fraction in fractions:
            finger = next(results)
            equal.setdefault(condition, {})[f"{fraction:g} VDD"] = equal_current_count(
                n_fingers, finger["i_n"], finger["i_p"])

    report = dict(
        load=(f"segment_500um from {load['name']}" if load["kind"] == "segment"
              else f"stand-in {args.standin_ff:g} fF"),
        n=sizes["n"], p_width=sizes["p"]["w"], p_length=sizes["p"]["l"],
        best_p_fingers=best, best_share=best / n_fingers,
        best_skews_pct=table[best],
        best_delays_s=delays[best],
        worst_abs_skew_pct=max(abs(value) for value in table[best].values()),
        check_chain_skews_pct=check,
        balanced_p_fingers=({condition: zero_crossing(table, condition) for condition in CONDITIONS}),
        equal_current_p_fingers=equal,
        table={str(count): dict(skew_pct=table[count], delays_s=delays[count]) for count in sorted(table)})
    (BUILD / "table.json").write_text(json.dumps(report, indent=1))

    short = [condition.replace("_", " ") for condition in CONDITIONS]
    lines = ["skew in %, mean stage delay in ns",
             "p_fingers share " + " ".join(f"{name:>13}" for name in short) + "   worst  "
             + " ".join(f"{name:>13}" for name in short)]
    for count in sorted(table):
        row = table[count]
        worst = max(abs(value) for value in row.values())
        means = [1e9 * (delays[count][condition]["delay_rise"] + delays[count][condition]["delay_fall"]) / 2
                 for condition in CONDITIONS]
        mark = "  <" if count == best else ""
        lines.append(f"{count:9d} {count / n_fingers:5.3f} "
                     + " ".join(f"{row[condition]:13.1f}" for condition in CONDITIONS) + f" {worst:7.1f}  "
                     + " ".join(f"{mean:13.4g}" for mean in means) + mark)
    (BUILD / "table.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    print(json.dumps({key: report[key] for key in report if key != "table"}, indent=1))


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"error: {error}")
