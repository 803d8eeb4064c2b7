import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "fixture_wells"
BSREP_CELLS = ("bsrep_1", "bsrep_4")


class WellsError(Exception):
    pass


def fixture_junctions(text):
    """(instance, node, model, parameters) of each junction line in a cell's sign-off fixture."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) < 5 or not words[0].lower().startswith("xsidewall_"):
            raise WellsError(f"fixture line {line!r} is not an island junction")
        ground, node, model = words[1:4]
        if ground != "vgnd" or not node.startswith("xdut."):
            raise WellsError(f"fixture line {line!r} does not join VGND to an inner node of xdut")
        found.append((words[0].lower(), node[len("xdut."):].lower(), model, tuple(words[4:])))
    return sorted(found)


def drawn_junctions(path):
    path = Path(path)
    if not path.is_file():
        raise WellsError(f"{path} is missing: run make layouts")
    found = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower().startswith("xsidewall_"):
            found.append((words[0].lower(), words[2].lower(), words[3], tuple(words[4:])))
    if not found:
        raise WellsError(f"{path} holds no island junction")
    return sorted(found)


def compare(fixture, path):
    given, drawn = fixture_junctions(fixture), drawn_junctions(path)
    if given != drawn:
        raise WellsError(f"the fixture gives {given}, the layout {drawn}")


def fixture_of(cell):
    document = tomllib.loads((ROOT / "signoff" / "ursa_sc.toml").read_text())
    for entry in document.get("cell", []):
        if entry.get("name") == cell and "fixture" in entry:
            return entry["fixture"]
    raise WellsError(f"{cell} has no fixture in signoff/ursa_sc.toml")


@pytest.mark.parametrize("cell", BSREP_CELLS)
def test_fixture_holds_drawn_perimeters(cell):
    compare(fixture_of(cell), ROOT / "build" / "gds" / f"{cell}_wells.spice")


def test_written_case_matches():
    compare(fixture_of("bsrep_1"), CASES / "bsrep_1_wells.spice")


@pytest.mark.parametrize("case", ["longer", "shorter", "one_island"])
def test_other_perimeters_fail(case):
    with pytest.raises(WellsError, match="the fixture gives"):
        compare(fixture_of("bsrep_1"), CASES / f"bsrep_1_wells_{case}.spice")


def test_missing_wells_file_fails(tmp_path):
    with pytest.raises(WellsError, match="is missing"):
        compare(fixture_of("bsrep_1"), tmp_path / "bsrep_1_wells.spice")


def test_garbled_fixture_fails():
    with pytest.raises(WellsError, match="not an island junction"):
        fixture_junctions("R1 vgnd xdut.va 1k")
    with pytest.raises(WellsError, match="inner node"):
        fixture_junctions("Xsidewall_va vpwr xdut.va sky130_fd_pr__model__parasitic__diode_pd2nw perim=1")
