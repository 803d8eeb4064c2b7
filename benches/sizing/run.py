#!/usr/bin/env python3
import argparse
import json
import os
import re
import string
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

BENCH = Path(__file__).resolve().parent
ROOT = BENCH.parents[1]
BUILD = ROOT / "build" / "sizing"

# Bit times hold at least thirty cell delays at each condition.
CONDITIONS = {
    "tt_025C_0v50": dict(process="tt", temp=25, vdd=0.5, tbit=1e-6),
    "tt_025C_0v35": dict(process="tt", temp=25, vdd=0.35, tbit=8e-6),
    "ss_n40C_0v50": dict(process="ss", temp=-40, vdd=0.5, tbit=8e-6),
    "ss_n40C_0v35": dict(process="ss", temp=-40, vdd=0.35, tbit=400e-6),
}
HOLD_TIME = {"tt": 20e-3, "ss": 2.0}
WORST = "ss_n40C_0v35"

MAX_PARALLEL = 3

NUMBER = r"[-+]?\d*\.?\d+(?:[eE][-+]?\d+)?"
LINE = re.compile(rf"^\s*([a-z_0-9().]+)\s*=\s*({NUMBER})", re.IGNORECASE)


class BenchError(RuntimeError):
    pass


def render(template, values):
    text = (BENCH / template).read_text()
    try:
        return string.Template(text).substitute(values)
    except KeyError as missing:
        raise BenchError(f"{template}: no value for ${missing.args[0]}") from None
    except ValueError as error:
        raise BenchError(f"{template}: {error}") from None


def parse(stdout, names):
    found = {}
    for line in stdout.splitlines():
        match = LINE.match(line)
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


def common(condition):
    values = dict(CONDITIONS[condition])
    values["PDK_ROOT"] = os.environ.get("PDK_ROOT", "")
    if not values["PDK_ROOT"]:
        raise BenchError("PDK_ROOT is not set")
    return values


# EDGES
EDGE_NAMES = ["delay_rise", "delay_fall", "input_slew", "g_low", "g_high", "g_min", "g_max"]


def edges_job(condition):
    values = common(condition)
    tbit, vdd = values["tbit"], values["vdd"]
    values.update(ramp=tbit / 200, width=tbit - tbit / 200, period=2 * tbit,
                  step=tbit / 4000, stop=11 * tbit, t_rise=9 * tbit, t_fall=10 * tbit,
                  v10=0.1 * vdd, v90=0.9 * vdd)
    return f"edges_{condition}", render("edges.sp", values), EDGE_NAMES


def check_edges(condition, figures):
    tbit, vdd = CONDITIONS[condition]["tbit"], CONDITIONS[condition]["vdd"]
    for key in ("delay_rise", "delay_fall"):
        if not 0 < figures[key] < tbit / 10:
            raise BenchError(f"edges_{condition}: {key} = {figures[key]:.3g} s does not fit ten times in a bit")
    rise, fall = figures["delay_rise"], figures["delay_fall"]
    mean = (rise + fall) / 2
    figures["skew_pct"] = 100 * (rise - mean) / mean
    figures["g_high_vdd"] = figures["g_high"] / vdd
    figures["g_low_vdd"] = figures["g_low"] / vdd
    return figures


# BOOST
# The steady-state boost s of each side, read from the simulated levels of G, gives eta by
# inverting s = (2 eta - 1)/(2 - eta).
def eta_of_boost(s):
    return (2 * s + 1) / (s + 2)


def boosts(condition, figures):
    vdd = CONDITIONS[condition]["vdd"]
    high = figures["g_high"] / vdd - 1
    low = -figures["g_low"] / vdd
    return {"high": dict(s=high, eta=eta_of_boost(high)), "low": dict(s=low, eta=eta_of_boost(low))}


def worst_boost(per_condition):
    if not per_condition:
        raise BenchError("no boost levels to compare")
    return min(((condition, side, figures) for condition, sides in per_condition.items()
                for side, figures in sides.items()), key=lambda item: item[2]["eta"])


# IDEAL CHARGE BALANCE
def steady_levels(cb1, cb2, c_g, c_bp, c_bn, vdd):
    # Upper boost: V_hi (CB1 + C_bp + C_g) = 2 CB1 VDD + C_bp VDD + C_g V_lo.
    # Lower boost: V_lo (CB2 + C_bn + C_g) = -CB2 VDD + C_g V_hi.
    a11, a12, b1 = cb1 + c_bp + c_g, -c_g, (2 * cb1 + c_bp) * vdd
    a21, a22, b2 = -c_g, cb2 + c_bn + c_g, -cb2 * vdd
    det = a11 * a22 - a12 * a21
    if det <= 0:
        raise BenchError("charge balance has no solution")
    return (b1 * a22 - a12 * b2) / det, (a11 * b2 - a21 * b1) / det


def ideal_job(vdd, cb1, cb2, cp):
    values = dict(vdd=vdd, vth=vdd / 2, cb1=cb1, cb2=cb2, c_g=cp, c_bp=0, c_bn=0)
    return "ideal", render("ideal.sp", values), ["g_high", "g_low"]


# HELD LEVELS
HELD_NAMES = ["g1", "x1", "g2", "x2", "g3", "x3"]
PROBES = "v(x1.g) v(x1) v(x2.g) v(x2) v(x3.g) v(x3)"


def held_job(condition, level, analysis):
    values = common(condition)
    vdd = values["vdd"]
    held = vdd * level
    if analysis == "op":
        values["source"] = f"dc {held}"
        values["analysis"] = "op\nprint " + PROBES
        names = ["v(x1.g)", "v(x1)", "v(x2.g)", "v(x2)", "v(x3.g)", "v(x3)"]
    else:
        hold = HOLD_TIME[values["process"]]
        edge = values["tbit"]
        values["source"] = f"pwl(0 {vdd - held} {edge} {vdd - held} {edge * 1.01} {held})"
        lines = [f"tran {hold / 2000} {hold} 0 {hold / 2000}"]
        for name, probe in zip(HELD_NAMES, PROBES.split()):
            lines.append(f"meas tran {name} find {probe} at={hold}")
        values["analysis"] = "\n".join(lines)
        names = HELD_NAMES
    name = f"held_{condition}_a{level}_{analysis}"
    return name, render("held.sp", values), names


def run_all(jobs):
    with ThreadPoolExecutor(max_workers=MAX_PARALLEL) as pool:
        futures = [pool.submit(simulate, *job) for job in jobs]
        return [future.result() for future in futures]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("parts", nargs="*", default=["edges", "held"])
    args = parser.parse_args()
    BUILD.mkdir(parents=True, exist_ok=True)
    report = {}

    if "edges" in args.parts:
        runs = run_all([edges_job(condition) for condition in CONDITIONS])
        report["edges"] = {condition: check_edges(condition, figures)
                           for condition, figures in zip(CONDITIONS, runs)}
        per_condition = {condition: boosts(condition, figures)
                         for condition, figures in report["edges"].items()}
        condition, side, worst = worst_boost(per_condition)
        report["boost"] = dict(per_condition, worst=dict(condition=condition, side=side, **worst))

        # cross-check of the charge-balance solution with ideal capacitors at the worst eta
        vdd = CONDITIONS[condition]["vdd"]
        cb = 1e-13
        cp = cb * (1 - worst["eta"]) / worst["eta"]
        ideal = simulate(*ideal_job(vdd, cb, cb, cp))
        solved_high, solved_low = steady_levels(cb, cb, cp, 0, 0, vdd)
        report["ideal"] = dict(cb=cb, cp=cp, vdd=vdd, solved_high=solved_high,
                               solved_low=solved_low, **ideal)

    if "held" in args.parts:
        keys = [(condition, level, analysis) for condition in CONDITIONS
                for level in (1, 0) for analysis in ("op", "tran")]
        runs = run_all([held_job(*key) for key in keys])
        held = {}
        for (condition, level, analysis), figures in zip(keys, runs):
            values = list(figures.values())
            held[f"{condition} A={level} {analysis}"] = dict(zip(HELD_NAMES, values))
        report["held"] = held

    out = BUILD / ("results_" + "_".join(args.parts) + ".json")
    out.write_text(json.dumps(report, indent=1))
    print(json.dumps(report, indent=1))


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"error: {error}")
