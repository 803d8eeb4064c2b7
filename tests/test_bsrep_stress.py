import importlib.util
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "bsrep_stress.py"
DECK = ROOT / "benches" / "bsrep_stress.sp"
CASES = ROOT / "tests" / "cases" / "bsrep_stress"
# made by make test from the drawn layout
EXTRACTED = ROOT / "build" / "extracted" / "bsrep_1.spice"
LIMITS = ROOT / "signoff" / "ursa_sc.limits.toml"

specification = importlib.util.spec_from_file_location("bsrep_stress", SCRIPT)
bsrep_stress = importlib.util.module_from_spec(specification)
specification.loader.exec_module(bsrep_stress)

COLUMNS = ("a", "x", "vpwr", "xdut.va", "xdut.vbp", "xdut.vbn", "xdut.g")
VDD = 0.6


def quiet():
    return {"a": 0.0, "x": 0.0, "vpwr": VDD, "xdut.va": 0.0, "xdut.vbp": VDD, "xdut.vbn": 0.0, "xdut.g": 0.0}


def write_waves(path, samples, columns=COLUMNS):
    """samples: list of (time, {node: volts}); nodes not given sit at their quiet level."""
    lines = [" ".join(["time", *(f"v({node})" for node in columns)])]
    for time, levels in samples:
        values = dict(quiet(), **levels)
        lines.append(" ".join(f"{value:.10e}" for value in [time, *(values[node] for node in columns)]))
    path.write_text("\n".join(lines) + "\n")
    return path


def run(folder, netlist=CASES / "two_devices.spice"):
    if netlist is not None:
        shutil.copy(netlist, folder / "cells.spice")
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment,
                          cwd=ROOT)


def figure(result):
    assert result.returncode == 0, result.stderr
    return float(re.search(r"(?m)^max_oxide_v = (\S+)$", result.stdout).group(1))


def comment(result):
    return re.search(r"(?m)^# largest oxide voltage .*$", result.stdout).group(0)


# WORST DEVICE AND TERMINAL

def test_largest_picked_in_both_orders(tmp_path):
    # MND sees A - VBN, CB2 sees VBN - VA
    mnd_worst = [(0, {}), (1e-6, {"a": VDD, "xdut.vbn": -0.5}), (2e-6, {"xdut.va": 0.9}), (3e-6, {})]
    write_waves(tmp_path / "bsrep_stress.txt", mnd_worst)
    result = run(tmp_path)
    assert figure(result) == pytest.approx(1.1)
    assert "XMND gate to source" in comment(result) and " 1 us " in comment(result)

    cb2_worst = [(0, {}), (1e-6, {"a": VDD, "xdut.vbn": -0.3}), (2e-6, {"xdut.va": 1.2}), (3e-6, {})]
    write_waves(tmp_path / "bsrep_stress.txt", cb2_worst)
    result = run(tmp_path)
    assert figure(result) == pytest.approx(1.2)
    assert "XCB2 gate to drain" in comment(result) and " 2 us " in comment(result)


def test_largest_picked_with_devices_in_the_other_order(tmp_path):
    lines = (CASES / "two_devices.spice").read_text().splitlines()
    swapped = lines[:2] + [lines[3], lines[2]] + lines[4:]
    (tmp_path / "swapped.spice").write_text("\n".join(swapped) + "\n")
    for levels, expected in (({"a": VDD, "xdut.vbn": -0.5, "xdut.va": 0.9}, 1.4),
                             ({"a": VDD, "xdut.vbn": -0.7, "xdut.va": 0.1}, 1.3)):
        write_waves(tmp_path / "bsrep_stress.txt", [(0, {}), (1e-6, levels), (2e-6, {})])
        assert figure(run(tmp_path, tmp_path / "swapped.spice")) == pytest.approx(expected)


def test_gate_to_body_found_where_it_is_worst(tmp_path):
    # VBN above ground and G near A, so MND's gate is farthest from its grounded body
    write_waves(tmp_path / "bsrep_stress.txt",
                [(0, {}), (1e-6, {"a": VDD, "xdut.g": 0.45, "xdut.vbn": 0.15, "xdut.va": 0.1}), (2e-6, {})])
    result = run(tmp_path)
    assert figure(result) == pytest.approx(0.6)
    assert "XMND gate to body" in comment(result)
    assert "XMND gate to source" not in comment(result)


def test_case_just_past_the_row_limit(tmp_path):
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    limit = next(row for row in rows if row["name"] == "bsrep_oxide")["max"]
    for excess in (0.005, -0.005):
        vbn = VDD - (limit + excess)
        write_waves(tmp_path / "bsrep_stress.txt", [(0, {}), (1e-6, {"a": VDD, "xdut.vbn": vbn}), (2e-6, {})])
        value = figure(run(tmp_path))
        assert value == pytest.approx(limit + excess, abs=1e-9)
        assert (value > limit) == (excess > 0)


def test_extracted_netlist_covered_by_the_deck():
    found = bsrep_stress.devices(EXTRACTED.read_text())
    assert len(found) == 97
    written = re.search(r"(?m)^wrdata\s+bsrep_stress\.txt\s+(.*)$", DECK.read_text()).group(1).lower().split()
    nets = {net for _, _, nets in found for net in nets.values()}
    assert nets == {"a", "x", "vpwr", "vgnd", "va", "vbp", "vbn", "g"}
    assert {bsrep_stress.column(net) for net in nets} - {None} == set(written)


# BAD INPUT

def test_missing_waveform_fails(tmp_path):
    result = run(tmp_path)
    assert result.returncode != 0
    assert "bsrep_stress.txt is missing" in result.stderr


def test_garbled_waveform_fails(tmp_path):
    shutil.copy(CASES / "garbled.txt", tmp_path / "bsrep_stress.txt")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "not finite" in result.stderr


def test_short_row_fails(tmp_path):
    path = write_waves(tmp_path / "bsrep_stress.txt", [(0, {}), (1e-6, {})])
    path.write_text(path.read_text() + "2e-06 0.6 0.6\n")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "3 columns, expected 8" in result.stderr


def test_waveform_without_a_device_net_fails(tmp_path):
    write_waves(tmp_path / "bsrep_stress.txt", [(0, {}), (1e-6, {})],
                columns=[node for node in COLUMNS if node != "xdut.va"])
    result = run(tmp_path)
    assert result.returncode != 0
    assert "net va of XCB2 has no waveform" in result.stderr


def test_net_outside_the_deck_fails(tmp_path):
    write_waves(tmp_path / "bsrep_stress.txt", [(0, {}), (1e-6, {})])
    result = run(tmp_path, CASES / "unknown_net.spice")
    assert result.returncode != 0
    assert "net a_120_33# of X9 has no waveform" in result.stderr


def test_missing_netlist_fails(tmp_path):
    write_waves(tmp_path / "bsrep_stress.txt", [(0, {}), (1e-6, {})])
    result = run(tmp_path, None)
    assert result.returncode != 0
    assert "cells.spice is missing" in result.stderr


@pytest.mark.parametrize("case, message", [("three_nodes.spice", "has 3 nodes"),
                                           ("unterminated.spice", "no complete subcircuit bsrep_1")])
def test_garbled_netlist_fails(tmp_path, case, message):
    write_waves(tmp_path / "bsrep_stress.txt", [(0, {}), (1e-6, {})])
    result = run(tmp_path, CASES / case)
    assert result.returncode != 0
    assert message in result.stderr
