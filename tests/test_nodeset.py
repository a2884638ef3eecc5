"""Operating-point guesses read from an ngspice raw file."""

import os

import pytest

from aal import nodeset

CASE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "op_small_raw.txt")


def one_corner(values):
    return [("tt", 1.8, 27.0, 0, values), ("tt", 1.8, 27.0, 1, values)]


def test_raw_values_and_chain_nodes():
    names, values = nodeset.read_raw(CASE)
    assert names[1] == "v(xdut.xcore.x1p)" and values[1] == pytest.approx(1.0596)
    lines = nodeset.nodesets(names, one_corner(values))
    assert ".nodeset v(vcm)={guess_on*(1.059)}" in lines
    assert ".nodeset v(xdut.xcore.x1p)={guess_on*(1.0596)}" in lines
    # branch currents and inner string nodes are left out
    assert not any("branch" in line or "a1_3" in line for line in lines)


def test_core_names_drop_the_fixture_level():
    names, values = nodeset.read_raw(CASE)
    lines = nodeset.nodesets(names, one_corner(values), "xdut.", "xdut.xcore.")
    assert ".nodeset v(xcore.x1p)={guess_on*(1.0596)}" in lines
    assert ".nodeset v(xcore.xbias.vbp)={guess_on*(1.04)}" in lines
    assert not any("vcmfb1" in line or "v(vcm)" in line for line in lines)


def test_garbled_raw_fails(tmp_path):
    broken = tmp_path / "broken_raw.txt"
    broken.write_text(open(CASE).read().replace("No. Variables: 6", "No. Variables: 9"))
    with pytest.raises((ValueError, IndexError)):
        nodeset.read_raw(broken)


def test_no_voltages_fails():
    with pytest.raises(RuntimeError):
        nodeset.nodesets(["vdd#branch"], one_corner([1e-7]))


SHIFT = {"tt": 0.0, "ss": 0.015, "ff": -0.015, "sf": -0.027}


def evaluate(expression, process, vdd, temp, range_sel):
    """An expression as ngspice's numparam would read it at one process, supply and temperature."""
    x = max(-1.0, min(1.0, SHIFT[process] / nodeset.PROCESS_STEP))
    names = {"guess_dv": vdd - 1.8, "guess_dt": temp - 27.0, "range_sel": range_sel,
             "guess_tt": 1 - x * x, "guess_ss": x * (x + 1) / 2, "guess_ff": x * (x - 1) / 2}
    return eval(expression.strip("{}"), names)


def node(process, vdd, temp):
    """A made-up node voltage that follows vdd, bends with temperature and moves with the process."""
    offset = {"tt": 0.0, "ss": 0.08, "ff": -0.07}[process]
    return 0.4 + 0.6 * vdd + offset - 1.5e-3 * (temp - 27) + 4e-6 * (temp - 27) ** 2 + 0.02 * (vdd - 1.8) ** 2


def grid():
    points = []
    for condition in nodeset.conditions(nodeset.corners()):
        _, process, vdd, temp, _, _ = condition
        for range_sel in (0, 1):
            points.append((process, vdd, temp, range_sel, node(process, vdd, temp) - 0.05 * range_sel))
    return points


def test_guess_passes_through_every_solve():
    points = grid()
    expression = nodeset.guess(points)
    for process, vdd, temp, range_sel, volts in points:
        assert evaluate(expression, process, vdd, temp, range_sel) == pytest.approx(volts, abs=1e-4)
    # the order of the points does not matter
    assert nodeset.guess(points[::-1]) == expression


def test_guess_tells_the_processes_apart():
    # the ss and ff guesses at the same supply and temperature are a process shift apart, not
    # their mean, and a skewed corner takes the nearer one
    expression = nodeset.guess(grid())
    assert evaluate(expression, "ss", 1.98, 0.0, 0) - evaluate(expression, "ff", 1.98, 0.0, 0) == pytest.approx(
        0.15, abs=1e-3)
    assert evaluate(expression, "sf", 1.98, 0.0, 0) == pytest.approx(evaluate(expression, "ff", 1.98, 0.0, 0))


def test_conditions_reach_both_ends_at_every_corner():
    found = nodeset.conditions(nodeset.corners())
    points = {(c[1], c[2], c[3]) for c in found}
    for process in ("ss", "ff"):
        assert {(v, t) for p, v, t in points if p == process} == {(1.62, 0.0), (1.62, 70.0), (1.98, 0.0), (1.98, 70.0)}
    assert {(v, t) for p, v, t in points if p == "tt"} == {
        (1.8, 27.0), (1.8, 0.0), (1.8, 70.0), (1.62, 27.0), (1.98, 27.0)}


def test_points_that_fix_no_polynomial_fail():
    with pytest.raises(RuntimeError):
        nodeset.basis([(1.62, 0.0), (1.98, 70.0)])


def test_guess_keeps_a_still_node_plain():
    still = [(p, v, t, r, 0.4 + (2e-5 if r else 0)) for p, v, t, r, _ in grid()]
    assert nodeset.guess(still) == "0.4"
    # a node that moves with vdd alone has no range or process term
    supply = [(p, v, t, r, v) for p, v, t, r, _ in grid()]
    expression = nodeset.guess(supply)
    assert "range_sel" not in expression and "guess_ss" not in expression
    assert evaluate(expression, "tt", 1.7, 27.0, 0) == pytest.approx(1.7)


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
    assert lines[0] == nodeset.PARAMETERS
    assert lines[1:] == [".nodeset v(xdut.xcore.xbias.shift)={guess_on*(0.3)}",
                         ".nodeset v(xdut.xcore.xdivider.xr_1.x0.rb)={guess_on*(1.2)}"]


def test_guesses_vanish_for_a_power_up():
    # a uic transient starts every node at its nodeset, so guess_on=0 must zero each one
    names, values = nodeset.read_raw(CASE)
    for line in nodeset.nodesets(names, one_corner(values))[1:]:
        expression = line.split("=", 1)[1]
        assert expression.startswith("{guess_on*(") and expression.endswith(")}")
        assert eval(expression.strip("{}"), {"guess_on": 0.0, "guess_dv": 0.1, "guess_dt": 5.0,
                                            "range_sel": 1, "guess_tt": 1, "guess_ss": 0, "guess_ff": 0}) == 0


def working(vtune_30, vtune_120, v_r=0.1):
    names = ["v(vdd)", "v(xdut.xcore.vtune_sel)", "v(xdut.xcore.r1_top)", "v(xdut.xcore.replica_in)"]
    return [("ff", 1.98, 0.0, r, names, [1.98, 1.98 - vtune, 1.35, 1.35 - v_r])
            for r, vtune in ((0, vtune_30), (1, vtune_120))]


def test_a_second_operating_point_fails():
    nodeset.check("ok", working(0.022, 0.088))
    # R1's top near vdd, or a VTUNE ratio far from four, is not the working state
    with pytest.raises(RuntimeError):
        nodeset.check("latched", working(0.022, 0.088, v_r=0.6))
    with pytest.raises(RuntimeError):
        nodeset.check("ratio", working(0.088, 0.022))
