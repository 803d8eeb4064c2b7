import pytest

from char import compare
from char.errors import CharError

LIBRARY = """library (case) {{
  cell (inv) {{
    pin (Y) {{
      direction : output ;
      timing () {{
        cell_rise (delay) {{
          values ("{rise}") ;
        }}
        cell_fall (delay) {{
          values ("1.0, 2.0") ;
        }}
      }}
      internal_power () {{
        rise_power (energy) {{
          values ("0.5, 0.5") ;
        }}
      }}
    }}
  }}
}}
"""


def write(folder, name, rise="1.0, 2.0", text=None):
    path = folder / name
    path.write_text(text if text is not None else LIBRARY.format(rise=rise))
    return path


def test_largest_difference_in_either_order(tmp_path):
    first = compare.tables(write(tmp_path, "a.lib", rise="1.0, 2.0"))
    second = compare.tables(write(tmp_path, "b.lib", rise="1.1, 3.0"))
    for left, right in ((first, second), (second, first)):
        share, *_ = compare.differences(left, right)[("inv", "Y", "cell_rise")]
        assert share == pytest.approx(1 / 3)
    assert compare.differences(first, second)[("inv", "Y", "cell_fall")][0] == 0


def test_table_in_one_file_only_fails(tmp_path):
    first = compare.tables(write(tmp_path, "a.lib"))
    second = dict(first)
    del second[("inv", "Y", "rise_power")]
    with pytest.raises(CharError, match="in one file only: inv/Y/rise_power"):
        compare.differences(first, second)


def test_unequal_table_sizes_fail(tmp_path):
    first = compare.tables(write(tmp_path, "a.lib", rise="1.0, 2.0"))
    second = compare.tables(write(tmp_path, "b.lib", rise="1.0, 2.0, 3.0"))
    with pytest.raises(CharError, match="2 values against 3"):
        compare.differences(first, second)


def test_missing_garbled_and_empty_files_fail(tmp_path):
    with pytest.raises(CharError, match="is missing"):
        compare.tables(tmp_path / "none.lib")
    with pytest.raises(CharError):
        compare.tables(write(tmp_path, "garbled.lib", text=LIBRARY.format(rise="1.0, 2.0")[:-4]))
    with pytest.raises(CharError, match="not a list of numbers"):
        compare.tables(write(tmp_path, "words.lib", rise="1.0, fast"))
    with pytest.raises(CharError, match="holds no delay"):
        compare.tables(write(tmp_path, "empty.lib", text="library (none) {\n}\n"))


def test_command_exits_non_zero_on_a_missing_file(tmp_path, capsys):
    assert compare.main([str(write(tmp_path, "a.lib")), str(tmp_path / "none.lib")]) == 1
    assert "is missing" in capsys.readouterr().err
