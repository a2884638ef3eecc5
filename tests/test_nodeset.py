"""Operating-point guesses read from an ngspice raw file."""

import os

import pytest

from aal import nodeset

CASE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "op_small_raw.txt")


def test_raw_values_and_chain_nodes():
    names, values = nodeset.read_raw(CASE)
    assert names[1] == "v(xdut.xcore.x1p)" and values[1] == pytest.approx(1.0596)
    lines = nodeset.nodesets(names, values)
    assert ".nodeset v(vcm)=1.059" in lines
    assert ".nodeset v(xdut.xcore.x1p)=1.0596" in lines
    # branch currents and inner string nodes are left out
    assert not any("branch" in line or "a1_3" in line for line in lines)


def test_core_names_drop_the_fixture_level():
    lines = nodeset.nodesets(*nodeset.read_raw(CASE), "xdut.", "xdut.xcore.")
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
        nodeset.nodesets(["vdd#branch"], [1e-7])


def test_range_moves_get_both_values():
    names = ["v(xdut.xcore.vc)", "v(vcm)"]
    lines = nodeset.nodesets(names, [1.05, 1.059], values_120=[0.936, 1.05905])
    assert lines[0] == ".nodeset v(xdut.xcore.vc)={1.05+range_sel*(-0.114)}"
    # a move within 0.1 mV keeps one value
    assert lines[1] == ".nodeset v(vcm)=1.059"
