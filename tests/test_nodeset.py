"""Operating-point guesses read from an ngspice raw file."""

import os

import pytest

from aal import nodeset

CASE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "op_small_raw.txt")


def one_corner(values):
    return [(1.8, 0, values), (1.8, 1, values)]


def test_raw_values_and_chain_nodes():
    names, values = nodeset.read_raw(CASE)
    assert names[1] == "v(xdut.xcore.x1p)" and values[1] == pytest.approx(1.0596)
    lines = nodeset.nodesets(names, one_corner(values))
    assert ".nodeset v(vcm)=1.059" in lines
    assert ".nodeset v(xdut.xcore.x1p)=1.0596" in lines
    # branch currents and inner string nodes are left out
    assert not any("branch" in line or "a1_3" in line for line in lines)


def test_core_names_drop_the_fixture_level():
    names, values = nodeset.read_raw(CASE)
    lines = nodeset.nodesets(names, one_corner(values), "xdut.", "xdut.xcore.")
    assert ".nodeset v(xcore.x1p)=1.0596" in lines
    assert ".nodeset v(xcore.xbias.vbp)=1.04" in lines
    assert not any("vcmfb1" in line or "v(vcm)" in line for line in lines)


def test_garbled_raw_fails(tmp_path):
    broken = tmp_path / "broken_raw.txt"
    broken.write_text(open(CASE).read().replace("No. Variables: 6", "No. Variables: 9"))
    with pytest.raises((ValueError, IndexError)):
        nodeset.read_raw(broken)


def test_no_voltages_fails():
    with pytest.raises(RuntimeError):
        nodeset.nodesets(["vdd#branch"], one_corner([1e-7]))


def evaluate(expression, vdd, range_sel):
    return eval(expression.strip("{}"), {"vdd": vdd, "range_sel": range_sel})


def test_guess_passes_through_every_corner_and_range():
    # a node that follows vdd, bends, and moves with the range
    points = [(1.62, 0, 0.90), (1.8, 0, 1.05), (1.98, 0, 1.23),
              (1.62, 1, 0.80), (1.8, 1, 0.936), (1.98, 1, 1.10)]
    expression = nodeset.guess(points)
    for vdd, range_sel, volts in points:
        assert evaluate(expression, vdd, range_sel) == pytest.approx(volts, abs=1e-4)
    # the order of the points does not matter
    assert nodeset.guess(points[::-1]) == expression


def test_guess_keeps_a_still_node_plain():
    assert nodeset.guess([(1.62, 0, 0.4), (1.8, 0, 0.40004), (1.98, 0, 0.4),
                          (1.62, 1, 0.4), (1.8, 1, 0.4), (1.98, 1, 0.40002)]) == "0.4"
    # a node that moves with vdd alone has no range term
    expression = nodeset.guess([(1.62, 0, 1.62), (1.8, 0, 1.8), (1.98, 0, 1.98),
                                (1.62, 1, 1.62), (1.8, 1, 1.8), (1.98, 1, 1.98)])
    assert "range_sel" not in expression and evaluate(expression, 1.7, 0) == pytest.approx(1.7)


def test_corners_come_from_the_locked_limits():
    found = {c[0]: c for c in nodeset.corners()}
    assert found["ss_cold"][1:] == ("ss", 1.62, 0.0, "high", "high")
    assert found["ff_hot"][1:] == ("ff", 1.98, 70.0, "low", "low")
    assert found["tt"][4:] == ("nom", "nom")


def test_models_take_the_corner_passives():
    text = nodeset.models("ss", "high", "high")
    assert "parameters_fet_ss.spice" in text and "parameters_res_high.spice" in text
    assert "res_high__cap_high.spice" in text and "res_nom" not in text and "typical" not in text


def test_kit_device_nodes_of_drawn_cells_are_left_out():
    names = ["v(xdut.xcore.xbias.shift)", "v(xdut.xcore.xbias.xr1_1.x0.rb)",
             "v(xdut.xcore.xdivider.xr_1.x0.rb)"]
    lines = nodeset.nodesets(names, one_corner([0.3, 0.9, 1.2]))
    assert lines == [".nodeset v(xdut.xcore.xbias.shift)=0.3",
                     ".nodeset v(xdut.xcore.xdivider.xr_1.x0.rb)=1.2"]
