import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from merge_fingers import JUNCTIONS, MergeError, main, merge
from spice_files import crossings, read_paired_waves

CASES = Path(__file__).parent / "cases" / "merge_fingers"


def devices(text):
    found = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X"):
            values = dict(field.split("=") for field in fields[6:])
            found.append((fields[1:6], {key: float(value) for key, value in values.items()}))
    return found


def merged(name):
    path = CASES / name
    return merge(path.read_text(), str(path))


# MERGING

def test_swapped_drain_and_source_merge_with_their_junctions():
    result = devices(merged("swapped.spice"))
    assert len(result) == 1
    nets, values = result[0]
    assert nets == ["VGND", "A", "Y", "VGND", "sky130_fd_pr__nfet_01v8_lvt"]
    assert values["m"] == 2
    assert values["ad"] == pytest.approx((0.3 + 0.5) / 2)
    assert values["as"] == pytest.approx((0.1 + 0.2) / 2)
    assert values["pd"] == pytest.approx((3.0 + 5.0) / 2)
    assert values["ps"] == pytest.approx((1.5 + 2.0) / 2)


def test_fingers_that_differ_stay_apart():
    result = devices(merged("apart.spice"))
    assert len(result) == 7
    assert all(values["m"] == 1 for _, values in result)


def test_perimeters_shorter_than_w_merge_only_with_their_kind():
    result = devices(merged("shared_diffusion.spice"))
    assert [values["m"] for _, values in result] == [1, 3]
    nets, values = result[1]
    assert values["pd"] == pytest.approx((0 + 0 + 1.29) / 3)
    assert values["ad"] == pytest.approx((0 + 0 + 0.1) / 3)


def test_an_existing_m_counts_its_fingers():
    nets, values = devices(merged("with_m.spice"))[0]
    assert values["m"] == 4
    assert values["ad"] == pytest.approx((3 * 0.2 + 1.0) / 4)
    assert values["as"] == pytest.approx((3 * 0.2 + 0.6) / 4)


def junction_totals(found):
    totals = {}
    for (drain, gate, source, bulk, model), values in found:
        count = values.get("m", 1)
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            totals[net, "area"] = totals.get((net, "area"), 0) + count * values[area]
            totals[net, "perimeter"] = totals.get((net, "perimeter"), 0) + count * values[perimeter]
        totals[model] = totals.get(model, 0) + count
    return totals


def test_totals_of_area_and_perimeter_are_kept():
    before = junction_totals(devices((CASES / "inverter.spice").read_text().replace("\n+", " ")))
    after = junction_totals(devices(merged("inverter.spice")))
    assert len(devices(merged("inverter.spice"))) == 3
    assert after.keys() == before.keys()
    for key, value in before.items():
        assert after[key] == pytest.approx(value, rel=1e-12), key


def test_capacitors_and_other_lines_are_kept():
    text = merged("inverter.spice")
    assert "Cw0 A Y 5e-16" in text
    assert "Cw1 Y VGND 1e-15" in text
    assert "* inverter drawn as fingers, unequal junctions" in text
    assert text.rstrip().endswith(".ends inv")


# FAILURES

@pytest.mark.parametrize("case, message", [
    ("missing_ps.spice", "without ps"),
    ("garbled_value.spice", "not a number"),
    ("garbled_field.spice", "cannot read 'as'"),
    ("fractional_m.spice", "not a whole count"),
    ("no_ends.spice", "no .ends"),
    ("orphan_continuation.spice", "continuation"),
    ("stray_ends.spice", ".ends with no .subckt"),
    ("continuation_after_comment.spice", "continuation"),
])
def test_garbled_netlist_fails(case, message):
    with pytest.raises(MergeError, match=re.escape(message)):
        merged(case)


def test_missing_file_fails(tmp_path, capsys):
    assert main(["merge_fingers.py", str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1
    assert "missing" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()


# SIMULATION

DECK = """merged fingers against the drawn ones
.param mc_mm_switch=0 mc_pr_switch=0
{models}
.include {netlist}
Vdd vpwr 0 0.5
Vin a 0 pwl(0 0 1n 0 1.2n 0.5 6n 0.5 6.2n 0)
Xdut a 0 vpwr y inv
Cload y 0 5f
.control
set num_threads=1
set numdgt=12
alter Vin dc 0.25
op
let idd_mid = -i(vdd)
print idd_mid
tran 1p 12n 0 1p
linearize v(y) i(vdd)
wrdata waves.txt v(y) i(vdd)
.endc
.end
"""

MODEL_FILES = [
    f"sky130_fd_pr__{device}_01v8_lvt__{part}.corner.spice"
    for device in ("nfet", "pfet") for part in ("tt", "mismatch")
]


def simulate(tmp_path, netlist, name):
    folder = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_pr/spice"
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    missing = [model for model in MODEL_FILES + ["../../../libs.tech/ngspice/all.spice"] if not (folder / model).is_file()]
    if missing:
        pytest.fail(f"{folder} lacks {missing}")
    run_folder = tmp_path / name
    run_folder.mkdir()
    deck = run_folder / "deck.sp"
    shared = folder.parents[2] / "libs.tech/ngspice/all.spice"
    models = "\n".join(f".include {path}" for path in [shared] + [folder / model for model in MODEL_FILES])
    deck.write_text(DECK.format(models=models, netlist=netlist))
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=run_folder)
    assert run.returncode == 0, run.stderr[-2000:]
    current = re.findall(r"^idd_mid = (\S+)$", run.stdout, re.MULTILINE)
    assert len(current) == 1, run.stdout[-2000:]
    time, waves = read_paired_waves(run_folder / "waves.txt", ["y", "idd"])
    return float(current[0]), time, waves


def delays(time, output):
    edges = crossings(time, output, 0.25)
    assert [direction for _, direction in edges] == [-1, 1]
    return [edges[0][0] - 1.1e-9, edges[1][0] - 6.1e-9]


def test_merged_inverter_simulates_as_drawn(tmp_path):
    merged_path = tmp_path / "inverter_merged.spice"
    merged_path.write_text(merged("inverter.spice"))
    drawn_current, drawn_time, drawn = simulate(tmp_path, CASES / "inverter.spice", "drawn")
    joined_current, joined_time, joined = simulate(tmp_path, merged_path, "merged")

    assert drawn_current > 1e-10
    assert joined_current == pytest.approx(drawn_current, rel=1e-6)

    drawn_delays = delays(drawn_time, drawn["y"])
    joined_delays = delays(joined_time, joined["y"])
    assert len(drawn_delays) == 2 and len(joined_delays) == 2
    for drawn_delay, joined_delay in zip(drawn_delays, joined_delays):
        assert drawn_delay > 1e-11
        assert joined_delay == pytest.approx(drawn_delay, rel=1e-6)

    def charge(time, current):
        return sum((t1 - t0) * (i0 + i1) / 2 for t0, t1, i0, i1 in zip(time, time[1:], current, current[1:]))

    drawn_charge = charge(drawn_time, drawn["idd"])
    assert abs(drawn_charge) > 1e-15
    assert charge(joined_time, joined["idd"]) == pytest.approx(drawn_charge, rel=1e-6)
