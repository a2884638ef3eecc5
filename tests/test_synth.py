"""Synthesis of the ladder and the committed generated files."""

import filecmp
import os
import subprocess
import sys

import numpy as np
import pytest

from aal import hs, synth

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def run(module, *args):
    subprocess.run([sys.executable, "-m", module, *args], cwd=ROOT, check=True)


def test_ladder_table_regenerates(tmp_path):
    table = tmp_path / "ladder.csv"
    spice = tmp_path / "ladder_sizes.spice"
    run("aal.synth", "--table-out", str(table), "--spice-out", str(spice))
    assert filecmp.cmp(table, os.path.join(ROOT, "tables/ladder.csv"), shallow=False)
    assert filecmp.cmp(spice, os.path.join(ROOT, "cells/ladder_sizes.spice"), shallow=False)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_device_tables_regenerate(tmp_path, corner):
    run("aal.tables", "--out", str(tmp_path), "--corner", corner)
    for name in (f"triode_lvt_{corner}.csv", f"triode_length_lvt_{corner}.csv",
                 f"gate_cap_lvt_{corner}.csv", f"gmid_{corner}.csv"):
        assert filecmp.cmp(tmp_path / name, os.path.join(ROOT, "tables", name), shallow=False), name


def test_full_ladder_is_exact():
    t = np.linspace(0.0, synth.T_END, synth.T_STEPS)
    a, b, c = synth.orthonormal_ladder()
    # observability-normal: A + A' = -c' c with the output on x6 alone
    damping = np.zeros((6, 6))
    damping[5, 5] = 2 * a[5, 5]
    assert np.allclose(a + a.T, damping, atol=1e-9)
    assert np.allclose(np.triu(a, 2), 0, atol=1e-9) and np.allclose(np.tril(a, -2), 0, atol=1e-9)
    h = synth.target_response(t)
    y = synth.impulse(a, b, c, t)
    assert np.linalg.norm(y - h) / np.linalg.norm(h) < 1e-6


def test_sparse_ladder_fits_and_is_normalised():
    theta, error, _ = synth.fit_sparse()
    assert error < 0.025
    w_peak, magnitude = synth.peak(theta)
    assert w_peak == pytest.approx(hs.W_PEAK, rel=2e-3)
    assert magnitude == pytest.approx(1.0, rel=1e-3)
    assert all(theta[:6] > 0)
    # the output follows +H(s), so a sign slip in the input cells shows here
    t = np.linspace(0.0, synth.T_END, synth.T_STEPS)
    assert synth.impulse(*synth.ladder(theta), t) @ synth.target_response(t) > 0


def sized_filter():
    theta, _, _ = synth.fit_sparse()
    return synth.size_filter(theta, os.path.join(ROOT, "tables"))


def test_cell_sizes_meet_their_coefficients():
    k, cells, nodes = sized_filter()
    assert k == pytest.approx(2 * np.pi * synth.FC_DESIGN_HZ / hs.W_PEAK)
    replica = next(c for c in cells if c["name"] == "replica")
    assert replica["g"] == pytest.approx(1 / (synth.REPLICA_N_30 * synth.R1_SHARE * synth.R1_OHM), rel=0.002)
    design = {n["node"]: n["cn_design"] for n in nodes}
    for cell in cells:
        assert synth.SEGMENT_MIN_UM <= cell["length"] <= synth.SEGMENT_MAX_UM, cell["name"]
        if cell is replica:
            continue
        assert cell["g_target"] == pytest.approx(cell["coefficient"] * k * design[cell["writes"]])
        # one 0.01 um step of the segment length is under 0.06 % of G
        assert cell["g"] == pytest.approx(cell["g_target"], rel=0.002), cell["name"]
    for node in nodes:
        assert node["mim_share"] >= 0.5, node["node"]
        assert node["cn"] == pytest.approx(node["cn_design"] * synth.SPEED_FACTOR)


def test_unit_strings_make_delta_exact():
    _, cells, _ = sized_filter()
    for cell in cells:
        if cell["name"] in synth.SMALL_DELTA:
            assert (cell["segments_a"], cell["segments_c"]) == synth.SMALL_DELTA_SEGMENTS
            assert cell["delta"] == pytest.approx(1 / 7)
        else:
            assert cell["segments_a"] == cell["segments_c"], cell["name"]
            assert cell["delta"] == 1.0


def test_nodes_rise_only_as_far_as_the_least_cell_needs():
    k, cells, nodes = sized_filter()
    for index, node in enumerate(nodes):
        writers = [c for c in cells if c["writes"] == node["node"]]
        longest = [c for c in writers if c["length"] == synth.SEGMENT_MAX_UM and c["strings"] <= 2
                   and c["segments_c"] in (synth.UNIT_SEGMENTS, synth.SMALL_DELTA_SEGMENTS[1])]
        if node["cn_design"] > synth.CN_F[index] * (1 + 1e-9):
            assert longest, node["node"]


def test_unit_string_gm_scales_with_its_length():
    model = synth.Strings(os.path.join(ROOT, "tables"))
    unit = model.gm(8, 20.0)
    # twice the segments is half the gm, and 16 um segments are within 0.3 % of 20 um ones
    assert model.gm(16, 20.0) == pytest.approx(unit / 2)
    assert model.gm(10, 16.0) == pytest.approx(unit, rel=0.003)
    assert unit == pytest.approx(3.61e-9, rel=0.01)


def test_segments_outside_their_range_fail():
    model = synth.Strings(os.path.join(ROOT, "tables"))
    least = model.g(1, 8, 8, synth.SEGMENT_MAX_UM)
    with pytest.raises(ValueError):
        model.fit(0.5 * least, 1, 8, 8)
    with pytest.raises(ValueError):
        model.gm(8, 25.0)


def test_replica_cell_strings_are_unit_strings():
    with open(os.path.join(ROOT, "cells", "replica_cell.spice")) as handle:
        strings = [line.split() for line in handle if "pfet_01v8_lvt" in line]
    assert strings
    for line in strings:
        assert line[6] == f"w={synth.W_UNIT_UM:.3f}", line
        assert synth.SEGMENT_MIN_UM <= float(line[7][2:]) <= synth.SEGMENT_MAX_UM, line


def test_cell_netlist_strings():
    text = synth.cell_netlist("probe", 2, 7, 4, 18.5)
    strings_part = text[:text.index(".ends strings_probe")]
    devices = [line.split() for line in strings_part.splitlines() if "sky130_fd_pr__" in line]
    assert len(devices) == 2 * (2 * 2 * 7 + 2 * 4) and "{" not in text
    assert {line[6] for line in devices} == {"w=0.420"}
    assert {line[7] for line in devices} == {"l=18.50"}
    # A and C end on drain p, B and D on drain n; C reads inn, D reads inp
    ends = {line[0][1:].rsplit("_", 1)[0]: (line[1], line[2]) for line in devices
            if line[1] in ("p", "n")}
    assert ends == {"a1": ("p", "inp"), "a2": ("p", "inp"), "a3": ("p", "inp"), "a4": ("p", "inp"),
                    "c1": ("p", "inn"), "c2": ("p", "inn"),
                    "b1": ("n", "inn"), "b2": ("n", "inn"), "b3": ("n", "inn"), "b4": ("n", "inn"),
                    "d1": ("n", "inp"), "d2": ("n", "inp")}
    # each segment's source is the drain of the one before, from vdd
    chain = [(line[1], line[3]) for line in devices if line[0].startswith("xc1_")]
    assert len(chain) == 4
    assert chain[0][1] == "vdd" and all(chain[k][1] == chain[k - 1][0] for k in range(1, 4))
    # the cell joins its strings to the drain block and ties M4's gates to gp and gn
    assert "xstrings inp inn p n vdd strings_probe\n" in text
    assert "xdrains p n outp outn gp gn gp gn vc vbp vbn vbnc vcmfb vdd vddr vss deltagm\n" in text
    assert ".subckt string_probe drain gate vdd\n" in text
