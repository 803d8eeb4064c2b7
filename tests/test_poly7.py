import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "poly7"
sys.path.insert(0, str(ROOT / "layout"))

from poly7 import Poly7Error, check, kit_deck, main, read_report, switched_deck  # noqa: E402


def cells():
    with open(ROOT / "signoff" / "ursa_sc.toml", "rb") as file:
        return tomllib.load(file)["library"]["cells"]


def jog(tmp_path, extension):
    output = tmp_path / f"jog_{extension}.gds"
    subprocess.run(["klayout", "-b", "-r", str(CASES / "jog.py"), "-rd", f"extension={extension}",
                    "-rd", f"output={output}"], check=True, capture_output=True)
    return output


# THE LIBRARY
@pytest.mark.parametrize("cell", cells())
def test_every_cell_keeps_its_diffusion_past_each_gate(cell):
    assert check(ROOT / "build" / "gds" / f"{cell}.gds") == []


def test_the_planted_step_in_the_flop_plan_is_caught(tmp_path):
    for folder in ("layout", "cells/syncff_1"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    for folder in ("template", "gds", "lef"):
        (tmp_path / "build" / folder).mkdir(parents=True)
    shutil.copy(ROOT / "build" / "template" / "rules.tcl", tmp_path / "build" / "template")
    subprocess.run(["patch", "-s", "-p1", "-i", str(ROOT / "tests" / "faults" / "poly7_step.patch")],
                   cwd=tmp_path, check=True)
    magicrc = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), "layout/run.tcl"],
                   cwd=tmp_path, env={**os.environ, "GENERATOR": "cells/syncff_1/syncff_1.tcl"},
                   check=True, capture_output=True)
    places = check(tmp_path / "build" / "gds" / "syncff_1.gds")
    assert [(round(x, 3), round(y, 3)) for x, y in places] == [(13.15, 0.785)]


# LIMIT
def test_diffusion_just_short_of_the_limit_fails(tmp_path):
    assert check(jog(tmp_path, 0.245)) == [(0.15, 0.0)]


def test_diffusion_at_the_limit_passes(tmp_path):
    assert check(jog(tmp_path, 0.25)) == []


def test_the_command_fails_on_one_bad_layout_among_good(tmp_path, capsys):
    good = str(jog(tmp_path, 0.25))
    bad = str(jog(tmp_path, 0.245))
    assert main([good, bad]) == 1
    assert main([bad, good]) == 1
    assert capsys.readouterr().out.count("FAIL") == 2


# INPUTS THAT CAN'T BE READ
def test_a_missing_layout_fails(tmp_path):
    with pytest.raises(Poly7Error, match="no layout"):
        check(tmp_path / "absent.gds")


def test_a_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("not a layout\n")
    with pytest.raises(Poly7Error, match="klayout stopped"):
        check(path)
    assert main([str(path)]) == 1


def test_a_deck_without_the_rule_fails(tmp_path):
    text = kit_deck().read_text()
    lines = [line for line in text.splitlines() if '"poly.7"' not in line]
    assert len(lines) == len(text.splitlines()) - 1
    deck = tmp_path / "without.lydrc"
    deck.write_text("\n".join(lines) + "\n")
    with pytest.raises(Poly7Error, match="no poly.7 category"):
        check(jog(tmp_path, 0.245), deck=deck)


def test_a_deck_whose_switches_moved_fails():
    text = kit_deck().read_text()
    with pytest.raises(Poly7Error, match="FEOL"):
        switched_deck(text.replace("FEOL    = false", "feol = false"))
    with pytest.raises(Poly7Error, match="threads"):
        switched_deck(text.replace("threads(4)", "threads(4)\nthreads(2)"))


def test_the_switched_deck_runs_only_the_front_end():
    text = switched_deck(kit_deck().read_text())
    assert "\nFEOL = true" in text and "\nBEOL = false" in text and "\nOFFGRID = false" in text
    assert "\nthreads(1)" in text


def test_a_garbled_or_missing_report_fails(tmp_path):
    path = tmp_path / "report.lyrdb"
    with pytest.raises(Poly7Error, match="no report"):
        read_report(path)
    path.write_text("<report-database><categories><category>")
    with pytest.raises(Poly7Error, match="not XML"):
        read_report(path)


def test_an_item_without_a_place_fails(tmp_path):
    path = tmp_path / "report.lyrdb"
    path.write_text("<report-database><categories><category><name>poly.7</name></category>"
                    "</categories><items><item><category>'poly.7'</category><values><value>"
                    "text: none</value></values></item></items></report-database>")
    with pytest.raises(Poly7Error, match="has no place"):
        read_report(path)


def test_no_klayout_fails(monkeypatch, tmp_path):
    layout = jog(tmp_path, 0.25)
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(Poly7Error, match="klayout is not on the path"):
        check(layout)


def test_no_kit_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(Poly7Error, match="PDK_ROOT"):
        kit_deck()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(Poly7Error, match="no deck"):
        kit_deck()
