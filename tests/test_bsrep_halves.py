import re
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
SWITCHED = ("bsrep_boost", "bsrep_diode", "bsrep_isi", "bsrep_skew", "bsrep_standby", "bsrep_stress")
DECKS = SWITCHED + ("bsrep_held",)


def instances(name):
    """Cell instances of a deck as (name, nodes, cell)."""
    found = []
    for line in (BENCHES / f"{name}.sp").read_text().splitlines():
        if line.startswith(".control"):
            break
        if re.match(r"^X", line):
            words = line.split()
            found.append((words[0], words[1:-1], words[-1]))
    return found


def sources(name):
    """Every independent source of a deck with its continuation lines joined."""
    joined = []
    for line in (BENCHES / f"{name}.sp").read_text().split(".control")[0].splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif not line.startswith("*"):
            joined.append(line)
    return [line for line in joined if re.match(r"^V(in|low|high)[14] ", line)]


@pytest.mark.parametrize("name", SWITCHED)
def test_each_source_follows_its_own_switch(name):
    found = sources(name)
    assert found
    for line in found:
        cell = re.match(r"^V\w*?([14]) ", line).group(1)
        other = "4" if cell == "1" else "1"
        assert f"on{cell}" in line and f"on{other}" not in line, line
        # Every level the source moves to is gated. A held-high source starts at {vdd} and stays there.
        moves = line.split("(", 1)[1]
        if moves.startswith("{vdd} "):
            moves = moves[len("{vdd} "):]
        assert "{vdd}" not in moves, line


@pytest.mark.parametrize("name", SWITCHED)
def test_control_runs_both_halves_with_their_own_calibration(name):
    control = (BENCHES / f"{name}.sp").read_text().split(".control", 1)[1]
    assert len(re.findall(r"(?m)^tran 1u 9m 0 1u$", control)) == 2
    for cell, other in (("1", "4"), ("4", "1")):
        assert re.search(rf"(?m)^alterparam on{cell} = 1$", control), f"{name}: bsrep_{cell} is never switched on"
        assert re.search(rf"(?m)^alterparam on{other} = 0$", control)
        assert re.search(rf"(?m)^meas tran cal_a_rise when v\(a{cell}(_low)?\)=half rise=(2|1 from=\$from_rise)$",
                         control)


@pytest.mark.parametrize("name", DECKS)
def test_every_bsrep4_carries_its_wells_and_drives_a_segment(name):
    found = instances(name)
    wells = {nodes[1].split(".")[0] for _, nodes, cell in found if cell == "bsrep_4_wells"}
    segments = {nodes[0] for _, nodes, cell in found if cell == "segment_500um"}
    cells = [(instance, nodes) for instance, nodes, cell in found if cell == "bsrep_4"]
    assert cells
    for instance, nodes in cells:
        assert instance.lower() in wells, f"{name}: {instance} has no bsrep_4_wells"
        assert nodes[3] in segments, f"{name}: X of {instance} drives no segment"


@pytest.mark.parametrize("name", DECKS)
def test_bsrep1_keeps_its_30_ff_load(name):
    text = (BENCHES / f"{name}.sp").read_text()
    for instance, nodes, cell in instances(name):
        if cell == "bsrep_1":
            assert re.search(rf"(?m)^C\w+ {re.escape(nodes[3])} 0 30f$", text), f"{name}: {instance}"
