import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

import rep_inv4_hand as hand

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "rep_inv4_hand.py"
CASES = ROOT / "tests" / "cases" / "rep_inv4_hand"
LIBERTY = ROOT / hand.LIBERTY
NETLIST = ROOT / hand.NETLIST
RATIOS = {"delay_fall_ratio", "delay_fall_mid_ratio", "delay_rise_ratio", "delay_rise_mid_ratio",
          "energy_ratio"}
VDD = 0.5


# SYNTHETIC LIBERTY

def table(name, template, rows):
    body = ", \\\n          ".join('"' + ", ".join(f"{value:g}" for value in row) + '"' for row in rows)
    return f"      {name} ({template}) {{\n        values ({body}) ;\n      }}\n"


def liberty(tmp_path, slews=(0.5, 1.2), loads=(0.002, 0.25, 0.94), cell="rep_inv_4",
            variables=("input_net_transition", "total_output_net_capacitance"), energy=None, short=False):
    delay = [[1.0 + slew + 2.0 * load for load in loads] for slew in slews]
    if short:
        delay[0] = delay[0][:-1]
    energy = energy or [[0.3 + slew + load for load in loads] for slew in slews]
    index = f'    index_1 ("{", ".join(map(str, slews))}") ;\n    index_2 ("{", ".join(map(str, loads))}") ;\n'
    text = (
        "library (test) {\n"
        '  time_unit : "1ns" ;\n  voltage_unit : "1V" ;\n  capacitive_load_unit (1, pf) ;\n'
        "  nom_voltage : 0.5 ;\n"
        f"  lu_table_template (delay_t) {{\n    variable_1 : {variables[0]} ;\n"
        f"    variable_2 : {variables[1]} ;\n{index}  }}\n"
        f"  power_lut_template (energy_t) {{\n    variable_1 : input_transition_time ;\n"
        f"    variable_2 : total_output_net_capacitance ;\n{index}  }}\n"
        f"  cell ({cell}) {{\n    pin (Y) {{\n"
        + table("cell_rise", "delay_t", [[10 * value for value in row] for row in delay])
        + table("cell_fall", "delay_t", delay)
        + table("rise_power", "energy_t", energy)
        + table("fall_power", "energy_t", [[-0.01 for _ in row] for row in energy])
        + "    }\n  }\n}\n")
    path = tmp_path / "test.lib"
    path.write_text(text)
    return path


# WHOLE SCRIPT

def test_hand_figures_against_the_liberty(tmp_path):
    for path in (LIBERTY, NETLIST):
        assert path.is_file(), f"{path} is missing: make builds it before the tests"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    result = subprocess.run([sys.executable, str(SCRIPT), "--work", str(tmp_path)], cwd=ROOT,
                            capture_output=True, text=True)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    assert result.returncode == 0, result.stderr
    assert RATIOS <= set(figures), f"missing {RATIOS - set(figures)}"
    for name in RATIOS:
        assert 1 / 1.5 <= float(figures[name]) <= 1.5, f"{name} = {figures[name]}"


# NGSPICE OUTPUT

def test_garbled_op_output_fails():
    with pytest.raises(hand.HandError, match=r"i\(vfall2\) = '-2.9551x4e-04' is not a number"):
        hand.read_op((CASES / "op_garbled.txt").read_text(), hand.current_names())


def test_op_output_cut_short_fails():
    with pytest.raises(hand.HandError, match=r"no value for i\(vrise2\), i\(vrise3\), i\(vrise4\)"):
        hand.read_op((CASES / "op_cut_short.txt").read_text(), hand.current_names())


def test_value_printed_twice_fails():
    text = "i(vfall0) = 1e-4\ni(vfall0) = 2e-4\n"
    with pytest.raises(hand.HandError, match="printed twice"):
        hand.read_op(text, ["i(vfall0)"])


def test_current_the_wrong_way_fails():
    values = {name: (-1e-4 if "fall" in name else 1e-5) for name in hand.current_names()}
    hand.edge_currents(values)
    values["i(vfall3)"] = 1e-9
    with pytest.raises(hand.HandError, match="fall holds take current the wrong way"):
        hand.edge_currents(values)


# LIBERTY

def test_liberty_without_the_cell_fails():
    with pytest.raises(hand.HandError, match="has no cell rep_inv_4"):
        hand.read_liberty(CASES / "no_cell.lib")


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(hand.HandError, match="is missing"):
        hand.read_liberty(tmp_path / "absent.lib")


def test_delay_step_between_the_loads(tmp_path):
    _nominal, tables = hand.read_liberty(liberty(tmp_path))
    step = hand.table_delays(tables)
    assert step["fall"] == pytest.approx(2.0 * 0.69e-9)
    assert step["rise"] == pytest.approx(20.0 * 0.69e-9)


def test_missing_load_point_fails(tmp_path):
    _nominal, tables = hand.read_liberty(liberty(tmp_path, loads=(0.002, 0.25, 0.9)))
    with pytest.raises(hand.HandError, match="no load 0.94"):
        hand.table_delays(tables)


def test_template_with_swapped_axes_fails(tmp_path):
    path = liberty(tmp_path, variables=("total_output_net_capacitance", "input_net_transition"))
    with pytest.raises(hand.HandError, match="expected the input transition and the output load"):
        hand.read_liberty(path)


def test_short_table_row_fails(tmp_path):
    path = liberty(tmp_path, short=True)
    with pytest.raises(hand.HandError, match="values are not 2 rows of 3"):
        hand.read_liberty(path)


@pytest.mark.parametrize("values", [[0.5, 1.2, 3.0], [3.0, 1.2, 0.5]])
def test_least_index_in_both_orders(values):
    assert values[hand.least_index(values)] == 0.5


@pytest.mark.parametrize("order", [1, -1])
def test_energy_at_the_least_slew_and_load_in_both_orders(tmp_path, order):
    slews, loads = (0.5, 1.2)[::order], (0.002, 0.25, 0.94)[::order]
    energy = [[0.3 + slew + load for load in loads] for slew in slews]
    _nominal, tables = hand.read_liberty(liberty(tmp_path, slews, loads, energy=energy))
    found = hand.table_energies(tables)
    assert found["rise"] == pytest.approx((0.3 + 0.5 + 0.002) * 1e-12)
    assert found["fall"] == pytest.approx(-0.01e-12)


# LIMITS

@pytest.mark.parametrize("value, fails", [(1.5 * 1.001, True), (1.5 * 0.999, False),
                                          (1 / 1.5 * 0.999, True), (1 / 1.5 * 1.001, False)])
def test_ratio_limits(value, fails):
    figures = {"energy_ratio": value, "energy_hand_pj": 10.0}
    assert hand.out_of_limits(figures) == (["energy_ratio"] if fails else [])


# CURRENT OVER THE SWING

def test_constant_current_gives_the_mid_swing_delay():
    assert hand.swing_seconds_per_farad([2e-4] * 5, VDD) == pytest.approx(VDD / 2 / 2e-4)


def test_swing_average_is_harmonic():
    # 1/I linear in the level, so Simpson's rule is exact
    levels = [VDD - VDD / 8 * index for index in range(5)]
    currents = [1 / (1e3 + 4e3 * level) for level in levels]
    exact = 1e3 * VDD / 2 + 4e3 * (VDD ** 2 - (VDD / 2) ** 2) / 2
    assert hand.swing_seconds_per_farad(currents, VDD) == pytest.approx(exact)


def test_even_level_count_fails():
    with pytest.raises(hand.HandError, match="odd count"):
        hand.swing_seconds_per_farad([1e-4] * 4, VDD)


def test_levels_run_from_the_rail_to_mid_swing():
    assert hand.levels(VDD, "fall")[0] == VDD and hand.levels(VDD, "fall")[-1] == VDD / 2
    assert hand.levels(VDD, "rise")[0] == 0.0 and hand.levels(VDD, "rise")[-1] == VDD / 2


# SWITCHED CAPACITANCE

def test_wire_to_the_input_counts_twice():
    weighted = hand.wire_weights([("Cw2", "A", 1e-15), ("Cw4", "VGND", 2e-15), ("Cw5", "VPWR", 3e-15)])
    assert [weight for _name, _other, weight, _farad in weighted] == [2, 1, 1]


def test_wire_to_an_internal_node_fails():
    with pytest.raises(hand.HandError, match="Cw9 joins Y to N1"):
        hand.wire_weights([("Cw9", "N1", 1e-15)])


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(hand.HandError, match="is missing: run make merged"):
        hand.read_netlist(tmp_path / "absent.spice")


def test_netlist_with_a_resistor_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt rep_inv_4 A VGND VPWR Y\nR1 Y Z 10\n.ends\n")
    with pytest.raises(hand.HandError, match="only capacitors and transistors"):
        hand.read_netlist(path)


def test_netlist_without_the_cell_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt bsrep_1 A VGND VPWR X\n.ends\n")
    with pytest.raises(hand.HandError, match="no complete subcircuit rep_inv_4"):
        hand.read_netlist(path)


def test_output_side_junction_is_read(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt rep_inv_4 A VGND VPWR Y\n"
                    "X0 VGND A Y VGND sky130_fd_pr__nfet_01v8_lvt ad=0.3 pd=3 as=0.1 ps=1.5 w=1 l=0.35 m=4\n"
                    "X1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_lvt ad=0.2 pd=2 as=0.4 ps=4 w=1 l=0.35 m=2\n"
                    ".ends\n")
    _ports, _wires, devices = hand.read_netlist(path)
    assert [(device.terminal, device.area, device.perimeter, device.count) for device in devices] == \
        [("s", 0.1, 1.5, 4), ("d", 0.2, 2.0, 2)]


def test_swing_share_of_a_junction():
    assert hand.swing_share(0.0, 0.7, VDD) == pytest.approx(1.0)
    assert hand.swing_share(1.0, 0.7, VDD) == pytest.approx(0.7 / VDD * 1.0 * math.log(1 + VDD / 0.7))
    assert hand.swing_share(0.8, 0.8, VDD) < hand.swing_share(0.4, 0.8, VDD) < 1.0


# KIT MODEL FILES

CARDS = {"m.1": {"lmin": "1.5e-7", "lmax": "3.5e-7", "wmin": "4.2e-7", "wmax": "7e-6"},
         "m.2": {"lmin": "3.5e-7", "lmax": "5e-7", "wmin": "4.2e-7", "wmax": "7e-6"}}


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("length, expected", [(0.35e-6, "m.2"), (0.3499e-6, "m.1"), (0.5e-6, "m.2")])
def test_bin_edges_in_both_orders(order, length, expected):
    cards = dict(list(CARDS.items())[::order])
    assert hand.select_bin(cards, length, 1e-6, "test")[0] == expected


def test_device_outside_every_bin_fails():
    with pytest.raises(hand.HandError, match="no bin holds"):
        hand.select_bin(CARDS, 0.6e-6, 1e-6, "test")


def test_parameter_expressions():
    text = (".param sw_cj = {0.00135+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.025,1)\n"
            ".param\n+ ratio = {sw_cj/1.35E-03} ; comment\n* note = 5\n+ small = 2u\n"
            ".subckt inner a b\n.param ratio = 7\n.ends inner\n")
    parameters = hand.Parameters([text], {"corner_factor": "1", "process_mc_factor": "1", "MC_PR_SWITCH": "0"})
    assert parameters.value("ratio") == pytest.approx(1.0)
    assert parameters.evaluate("{1.21e-3*ratio}") == pytest.approx(1.21e-3)
    assert parameters.value("small") == pytest.approx(2e-6)
    with pytest.raises(hand.HandError, match="note is not in the kit model files"):
        parameters.value("note")


def test_parameter_that_refers_to_itself_fails():
    parameters = hand.Parameters([".param a = {b+1}\n.param b = {a*2}\n"], {})
    with pytest.raises(hand.HandError, match="depends on itself"):
        parameters.value("a")
