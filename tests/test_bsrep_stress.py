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

NETS = ("a", "x", "vpwr", "va", "vbp", "vbn", "g")
VDD = 0.6
HALVES = {"bsrep1": ("stress_bsrep1.txt", "xdut1", "a1", "x1"), "bsrep4": ("stress_bsrep4.txt", "xdut4", "a4", "x4")}
BSREP_4 = CASES / "two_devices_bsrep4.spice"


def quiet():
    return {"a": 0.0, "x": 0.0, "vpwr": VDD, "va": 0.0, "vbp": VDD, "vbn": 0.0, "g": 0.0}


def node(half, net):
    _, instance, a, x = HALVES[half]
    return {"a": a, "x": x, "vpwr": "vpwr"}.get(net, f"{instance}.{net}")


def write_waves(folder, samples, half="bsrep1", nets=NETS):
    """samples: list of (time, {net: volts}); nets not given sit at their quiet level."""
    path = folder / HALVES[half][0]
    lines = [" ".join(["time", *(f"v({node(half, net)})" for net in nets)])]
    for time, levels in samples:
        values = dict(quiet(), **levels)
        lines.append(" ".join(f"{value:.10e}" for value in [time, *(values[net] for net in nets)]))
    path.write_text("\n".join(lines) + "\n")
    return path


def quiet_half(folder, half="bsrep4"):
    return write_waves(folder, [(0, {}), (1e-6, {})], half)


def run(folder, netlist=CASES / "two_devices.spice", second=BSREP_4):
    if netlist is not None:
        text = Path(netlist).read_text() + (Path(second).read_text() if second else "")
        (folder / "cells.spice").write_text(text)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment,
                          cwd=ROOT)


def figure(result, name="max_oxide_v"):
    assert result.returncode == 0, result.stderr
    return float(re.search(rf"(?m)^{name} = (\S+)$", result.stdout).group(1))


def comment(result, cell="bsrep_1"):
    return re.search(rf"(?m)^# {cell}: largest oxide voltage .*$", result.stdout).group(0)


# WORST DEVICE AND TERMINAL

def test_largest_picked_in_both_orders(tmp_path):
    # MND sees A - VBN, CB2 sees VBN - VA
    quiet_half(tmp_path)
    mnd_worst = [(0, {}), (1e-6, {"a": VDD, "vbn": -0.5}), (2e-6, {"va": 0.9}), (3e-6, {})]
    write_waves(tmp_path, mnd_worst)
    result = run(tmp_path)
    assert figure(result) == pytest.approx(1.1)
    assert "XMND gate to source" in comment(result) and " 1 us " in comment(result)

    cb2_worst = [(0, {}), (1e-6, {"a": VDD, "vbn": -0.3}), (2e-6, {"va": 1.2}), (3e-6, {})]
    write_waves(tmp_path, cb2_worst)
    result = run(tmp_path)
    assert figure(result) == pytest.approx(1.2)
    assert "XCB2 gate to drain" in comment(result) and " 2 us " in comment(result)


def test_largest_picked_with_devices_in_the_other_order(tmp_path):
    quiet_half(tmp_path)
    lines = (CASES / "two_devices.spice").read_text().splitlines()
    swapped = lines[:2] + [lines[3], lines[2]] + lines[4:]
    (tmp_path / "swapped.spice").write_text("\n".join(swapped) + "\n")
    for levels, expected in (({"a": VDD, "vbn": -0.5, "va": 0.9}, 1.4),
                             ({"a": VDD, "vbn": -0.7, "va": 0.1}, 1.3)):
        write_waves(tmp_path, [(0, {}), (1e-6, levels), (2e-6, {})])
        assert figure(run(tmp_path, tmp_path / "swapped.spice")) == pytest.approx(expected)


def test_gate_to_body_found_where_it_is_worst(tmp_path):
    # VBN above ground and G near A, so MND's gate is farthest from its grounded body
    quiet_half(tmp_path)
    write_waves(tmp_path, [(0, {}), (1e-6, {"a": VDD, "g": 0.45, "vbn": 0.15, "va": 0.1}), (2e-6, {})])
    result = run(tmp_path)
    assert figure(result) == pytest.approx(0.6)
    assert "XMND gate to body" in comment(result)
    assert "XMND gate to source" not in comment(result)


def test_case_just_past_the_row_limit(tmp_path):
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    limit = next(row for row in rows if row["name"] == "bsrep_oxide")["max"]
    for half, other in (("bsrep1", "bsrep4"), ("bsrep4", "bsrep1")):
        quiet_half(tmp_path, other)
        for excess in (0.005, -0.005):
            vbn = VDD - (limit + excess)
            write_waves(tmp_path, [(0, {}), (1e-6, {"a": VDD, "vbn": vbn}), (2e-6, {})], half)
            value = figure(run(tmp_path))
            assert value == pytest.approx(limit + excess, abs=1e-9)
            assert (value > limit) == (excess > 0)


# BOTH CELLS

@pytest.mark.parametrize("first, second", [(1.1, 1.3), (1.3, 1.1)])
def test_worst_cell_picked_in_both_orders(tmp_path, first, second):
    write_waves(tmp_path, [(0, {}), (1e-6, {"a": VDD, "vbn": VDD - first}), (2e-6, {})], "bsrep1")
    write_waves(tmp_path, [(0, {}), (1e-6, {"a": VDD, "vbn": VDD - second}), (2e-6, {})], "bsrep4")
    result = run(tmp_path)
    assert figure(result, "bsrep1_max_oxide_v") == pytest.approx(first)
    assert figure(result, "bsrep4_max_oxide_v") == pytest.approx(second)
    assert figure(result) == pytest.approx(max(first, second))


def test_each_cell_reads_its_own_waveform(tmp_path):
    # A bsrep_4 waveform written under bsrep_1's node names is not bsrep_4's
    quiet_half(tmp_path, "bsrep1")
    path = quiet_half(tmp_path, "bsrep4")
    path.write_text(path.read_text().replace("xdut4", "xdut1").replace("v(a4)", "v(a1)"))
    result = run(tmp_path)
    assert result.returncode != 0
    assert "bsrep_4: net" in result.stderr and "has no waveform" in result.stderr


def test_worst_of_needs_a_cell():
    with pytest.raises(bsrep_stress.BenchError):
        bsrep_stress.worst_of({})


def test_extracted_netlist_covered_by_the_deck():
    found = bsrep_stress.devices(EXTRACTED.read_text(), "bsrep_1")
    assert len(found) == 97
    written = re.search(r"(?m)^wrdata\s+stress_bsrep1\.txt\s+(.*)$", DECK.read_text()).group(1).lower().split()
    nets = {net for _, _, nets in found for net in nets.values()}
    assert nets == {"a", "x", "vpwr", "vgnd", "va", "vbp", "vbn", "g"}
    ports = dict(zip(("a", "x", "vpwr", "vgnd"), ("a1", "x1", "vpwr", "0")))
    assert {bsrep_stress.column(net, "xdut1", ports) for net in nets} - {None} == set(written)


def test_bsrep4_half_writes_the_same_nets():
    text = DECK.read_text()
    first = re.search(r"(?m)^wrdata\s+stress_bsrep1\.txt\s+(.*)$", text).group(1)
    second = re.search(r"(?m)^wrdata\s+stress_bsrep4\.txt\s+(.*)$", text).group(1)
    assert second == first.replace("xdut1", "xdut4").replace("(a1)", "(a4)").replace("(x1)", "(x4)")


# BAD INPUT

@pytest.mark.parametrize("half, cell", [("bsrep1", "bsrep_4"), ("bsrep4", "bsrep_1")])
def test_missing_waveform_fails(tmp_path, half, cell):
    quiet_half(tmp_path, half)
    result = run(tmp_path)
    assert result.returncode != 0
    assert f"{cell}: " in result.stderr and "is missing" in result.stderr
    assert "max_oxide_v" not in result.stdout


@pytest.mark.parametrize("half", ["bsrep1", "bsrep4"])
def test_garbled_waveform_fails(tmp_path, half):
    quiet_half(tmp_path, "bsrep1")
    quiet_half(tmp_path, "bsrep4")
    shutil.copy(CASES / "garbled.txt", tmp_path / HALVES[half][0])
    result = run(tmp_path)
    assert result.returncode != 0
    assert "not finite" in result.stderr


def test_short_row_fails(tmp_path):
    quiet_half(tmp_path)
    path = write_waves(tmp_path, [(0, {}), (1e-6, {})])
    path.write_text(path.read_text() + "2e-06 0.6 0.6\n")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "3 columns, expected 8" in result.stderr


def test_waveform_without_a_device_net_fails(tmp_path):
    quiet_half(tmp_path)
    write_waves(tmp_path, [(0, {}), (1e-6, {})], nets=[net for net in NETS if net != "va"])
    result = run(tmp_path)
    assert result.returncode != 0
    assert "net va of XCB2 has no waveform" in result.stderr


def test_net_outside_the_deck_fails(tmp_path):
    quiet_half(tmp_path)
    write_waves(tmp_path, [(0, {}), (1e-6, {})])
    result = run(tmp_path, CASES / "unknown_net.spice")
    assert result.returncode != 0
    assert "net a_120_33# of X9 has no waveform" in result.stderr


def test_missing_netlist_fails(tmp_path):
    quiet_half(tmp_path)
    write_waves(tmp_path, [(0, {}), (1e-6, {})])
    result = run(tmp_path, None)
    assert result.returncode != 0
    assert "cells.spice is missing" in result.stderr


def test_missing_bsrep4_netlist_fails(tmp_path):
    quiet_half(tmp_path, "bsrep1")
    quiet_half(tmp_path, "bsrep4")
    result = run(tmp_path, second=None)
    assert result.returncode != 0
    assert "no complete subcircuit bsrep_4" in result.stderr


@pytest.mark.parametrize("case, message", [("three_nodes.spice", "has 3 nodes"),
                                           ("unterminated.spice", "no complete subcircuit bsrep_1")])
def test_garbled_netlist_fails(tmp_path, case, message):
    quiet_half(tmp_path)
    write_waves(tmp_path, [(0, {}), (1e-6, {})])
    result = run(tmp_path, CASES / case, second=None)
    assert result.returncode != 0
    assert message in result.stderr
