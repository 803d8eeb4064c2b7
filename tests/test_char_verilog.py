import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from char import liberty_read, run, verilog  # noqa: E402
from char.errors import CharError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "char_verilog"
CONFIG = ROOT / "signoff" / "ursa_sc.toml"


def arc(library, cell):
    found = liberty_read.read(CASES / library).arcs(cell)
    assert len(found) == 1
    return found[0]


# The written libraries hold the combinational cells and the physical ones, so the models are
# written for those alone, from the repository's functional models.
WRITTEN_CELLS = ["bsrep_1", "bsrep_4", "rep_inv_4", "tap_1", "fill_1", "fill_2"]


def write_models(tmp_path, library, capsys):
    out = tmp_path / "verilog"
    (tmp_path / "signoff").mkdir(exist_ok=True)
    config = tmp_path / "signoff" / "cells.toml"
    config.write_text(f"[library]\ncells = {WRITTEN_CELLS!r}\n".replace("'", '"'))
    if not (tmp_path / "cells").exists():
        (tmp_path / "cells").symlink_to(CONFIG.parent.parent / "cells")
    code = run.main(["verilog", "--lib", str(CASES / library), "--out", str(out), "--config", str(config)])
    return code, out, capsys.readouterr()


# READER

def test_reader_gives_tables_in_ns_and_pf():
    library = liberty_read.read(CASES / "rise_slow.lib")
    assert library.name == "case_rise_slow"
    found = library.arcs("rep_inv_4")[0]
    assert (found.related_pin, found.output, found.sense) == ("A", "Y", "negative_unate")
    table = found.tables["cell_rise"]
    assert table.index_1 == (1, 4, 8)
    assert table.index_2 == (0.01, 0.1, 1)
    assert table.values == [[11, 11, 11], [14, 14, 14], [18, 18, 18]]
    assert library.arcs("tap_1") == []


def test_reader_converts_ps_and_ff():
    plain = arc("rise_slow.lib", "bsrep_1")
    scaled = arc("units.lib", "bsrep_1")
    for kind in liberty_read.DELAY_TABLES:
        assert scaled.tables[kind].index_1 == pytest.approx(plain.tables[kind].index_1)
        assert scaled.tables[kind].index_2 == pytest.approx(plain.tables[kind].index_2)
        assert scaled.tables[kind].values == [pytest.approx(row) for row in plain.tables[kind].values]


def test_table_index_overrides_template():
    table = arc("rise_slow.lib", "grid").tables["cell_rise"]
    assert (table.index_1, table.index_2) == ((1, 3), (0.1, 0.5))


def test_small_library_reads():
    assert liberty_read.read(CASES / "valid.lib").name == "case_small"


@pytest.mark.parametrize("name, message", [
    ("empty.lib", "expected a word, found the end of the file"),
    ("unclosed_brace.lib", "line 30: expected '}' to close library from line 1"),
    ("extra_brace.lib", "line 32: expected the end of the file"),
    ("missing_semicolon.lib", "line 3: expected ';', found 'capacitive_load_unit'"),
    ("missing_semicolon_complex.lib", "line 9: expected ';' or '{', found '}'"),
    ("unknown_token.lib", "line 11: unknown token '@'"),
    ("unclosed_comment.lib", "line 10: a comment that is never closed"),
    ("unclosed_string.lib", "line 14: a string runs past the end of its line"),
    ("short_row.lib", "values have 2 rows of 2, 1 numbers, expected 2 rows of 2"),
])
def test_garbled_liberty_fails(name, message):
    with pytest.raises(CharError, match="^" + str(CASES / name).replace("\\", "\\\\")) as error:
        liberty_read.read(CASES / name)
    assert message in str(error.value)


def test_missing_liberty_fails():
    with pytest.raises(CharError, match="the Liberty file is missing"):
        liberty_read.read(CASES / "absent.lib")


def test_missing_cell_fails():
    with pytest.raises(CharError, match="no cell bsrep_4 in library case_fall_slow"):
        liberty_read.read(CASES / "fall_slow.lib").arcs("bsrep_4")


# INTERPOLATION

def test_bilinear_between_grid_points():
    table = arc("rise_slow.lib", "grid").tables["cell_rise"]
    # corners 1, 2 (slew 1 ns) and 3, 5 (slew 3 ns), halfway in slew, a quarter of the way in load
    assert verilog.interpolate(table, 2.0, 0.2, "grid") == pytest.approx(2.375, abs=1e-12)
    assert verilog.interpolate(table, 3.0, 0.5, "grid") == pytest.approx(5.0, abs=1e-12)


@pytest.mark.parametrize("slew, load", [(0.999, 0.2), (3.001, 0.2), (2.0, 0.0999), (2.0, 0.5001)])
def test_interpolation_stops_at_the_table_edge(slew, load):
    table = arc("rise_slow.lib", "grid").tables["cell_rise"]
    with pytest.raises(CharError, match="lies outside the table"):
        verilog.interpolate(table, slew, load, "grid")


# EQUAL STAGES

def test_reference_load_just_inside_the_last_point():
    result = verilog.delays(arc("rise_slow.lib", "bsrep_1"), 1.0 * (1 - 1e-6), "bsrep_1")
    assert (result.rise, result.fall) == (pytest.approx(12.0), pytest.approx(4.0))


@pytest.mark.parametrize("load", [1.0 * (1 + 1e-6), 0.01 * (1 - 1e-6)])
def test_reference_load_past_the_table_fails(load):
    with pytest.raises(CharError, match="reference load .* lies outside the table, 0.01 to 1 pF"):
        verilog.delays(arc("rise_slow.lib", "bsrep_1"), load, "bsrep_1")


def test_slew_past_the_table_fails():
    with pytest.raises(CharError, match="iteration 2 rise_transition: input transition 9 ns lies outside"):
        verilog.delays(arc("rise_slow.lib", "too_slow"), 0.1, "too_slow")


def test_transitions_that_never_settle_fail():
    with pytest.raises(CharError, match="did not settle to 0.1% in 50 iterations"):
        verilog.delays(arc("rise_slow.lib", "swinging"), 0.1, "swinging")


@pytest.mark.parametrize("library, cell, rise, fall", [
    # rise 10 + s and fall 1 + s/2, after 2 ns rising and 6 ns falling inputs
    ("rise_slow.lib", "bsrep_1", 12.0, 4.0),
    ("rise_slow.lib", "rep_inv_4", 16.0, 2.0),
    # rise 1 + s/2 and fall 10 + s
    ("fall_slow.lib", "bsrep_1", 2.0, 16.0),
    ("fall_slow.lib", "rep_inv_4", 4.0, 12.0),
])
def test_rise_and_fall_land_in_place(library, cell, rise, fall):
    result = verilog.delays(arc(library, cell), 0.716, cell)
    assert (result.rise, result.fall) == (pytest.approx(rise), pytest.approx(fall))
    assert (result.input_rise, result.input_fall) == (pytest.approx(2.0), pytest.approx(6.0))
    assert result.iterations == 2


# MODELS

def test_models_get_specify_blocks(tmp_path, capsys):
    code, out, printed = write_models(tmp_path, "rise_slow.lib", capsys)
    assert code == 0, printed.err
    assert sorted(path.name for path in out.iterdir()) == [
        "bsrep_1.v", "bsrep_4.v", "fill_1.v", "fill_2.v", "rep_inv_4.v", "tap_1.v"]

    inverter = (out / "rep_inv_4.v").read_text().splitlines()
    assert inverter[0] == ("// Generated by char/verilog.py from cells/rep_inv_4/rep_inv_4.v and the "
                           "Liberty library case_rise_slow. Do not edit.")
    assert "        (A => Y) = (16.000, 2.000);" in inverter
    assert inverter.index("    endspecify") < inverter.index("endmodule")
    assert "(A => X) = (12.000, 4.000);" in (out / "bsrep_4.v").read_text()

    model = (ROOT / "cells" / "tap_1" / "tap_1.v").read_text()
    tap = (out / "tap_1.v").read_text()
    assert tap.startswith("// Generated by char/verilog.py from cells/tap_1/tap_1.v")
    assert tap.split("\n", 1)[1] == model
    assert "iterations" in printed.out


def test_cell_missing_from_liberty_writes_nothing(tmp_path, capsys):
    code, out, printed = write_models(tmp_path, "fall_slow.lib", capsys)
    assert code == 1
    assert "no cell bsrep_4 in library case_fall_slow" in printed.err
    assert not out.exists()


@pytest.mark.parametrize("library, message", [
    ("absent.lib", "the Liberty file is missing"),
    ("short_row.lib", "values have 2 rows"),
])
def test_bad_liberty_writes_nothing(tmp_path, capsys, library, message):
    code, out, printed = write_models(tmp_path, library, capsys)
    assert code == 1
    assert message in printed.err
    assert not out.exists()
