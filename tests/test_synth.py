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
    for name in (f"triode_lvt_{corner}.csv", f"gate_cap_lvt_{corner}.csv", f"gmid_{corner}.csv"):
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
    assert replica["g"] == pytest.approx(1 / (synth.REPLICA_N_30 * synth.R1_SHARE * synth.R1_OHM), rel=0.02)
    design = {n["node"]: n["cn_design"] for n in nodes}
    for cell in cells:
        if cell is replica:
            continue
        assert cell["g_target"] == pytest.approx(cell["coefficient"] * k * design[cell["writes"]])
        # one drawing-grid step of a unit width is about 0.02 nA/V
        assert abs(cell["g"] - cell["g_target"]) < 0.025e-9, cell["name"]
        assert cell["wa"] >= synth.W_UNIT_MIN_UM and cell["wc"] >= synth.W_UNIT_MIN_UM
        low, high = next(b for b in synth.USABLE_UM if b[0] <= cell["wc"] <= b[1])
        assert low <= cell["wa"] <= high, cell["name"]
    for node in nodes:
        assert node["mim_share"] >= 0.5, node["node"]
        assert node["cn"] == pytest.approx(node["cn_design"] * synth.SPEED_FACTOR)


def test_unit_strings_make_delta_exact():
    _, cells, _ = sized_filter()
    for cell in cells:
        if cell["name"] in synth.SMALL_DELTA:
            assert cell["wa"] == synth.SMALL_DELTA_BIN_UM[0]
            assert 0.05 < cell["delta"] < 1.0, cell["name"]
        else:
            assert cell["wa"] == cell["wc"], cell["name"]
            assert cell["delta"] == 1.0


def test_nodes_rise_only_as_far_as_the_least_cell_needs():
    k, cells, nodes = sized_filter()
    for index, node in enumerate(nodes):
        writers = [c for c in cells if c["writes"] == node["node"]]
        at_least_width = [c for c in writers if c["name"] not in synth.SMALL_DELTA
                          and c["wa"] == synth.W_UNIT_MIN_UM]
        at_least_width += [c for c in writers if c["name"] in synth.SMALL_DELTA
                           and c["wc"] == synth.SMALL_DELTA_BIN_UM[1]]
        if node["cn_design"] > synth.CN_F[index] * (1 + 1e-9):
            assert at_least_width, node["node"]


def test_small_delta_outside_its_bin_fails():
    gm_widths, gm_values = synth.gm_table(os.path.join(ROOT, "tables", "triode_lvt_tt.csv"))
    least = synth.cell_g(*synth.SMALL_DELTA_BIN_UM, gm_widths, gm_values)
    with pytest.raises(ValueError):
        synth.size_small_delta(0.5 * least, gm_widths, gm_values)


def test_replica_cell_strings_have_the_synthesised_width():
    _, cells, _ = sized_filter()
    replica = next(c for c in cells if c["name"] == "replica")
    with open(os.path.join(ROOT, "cells", "replica_cell.spice")) as handle:
        strings = [line for line in handle if "pfet_01v8_lvt" in line]
    assert len(strings) == 6 * 4 * synth.L_UM / 20.0
    for line in strings:
        assert f"w={replica['wa']:g} l=20 " in line, line


def test_cell_netlist_strings():
    text = synth.cell_netlist("probe", 0.5, 0.63)
    devices = [line.split() for line in text.splitlines() if "sky130_fd_pr__" in line]
    assert len(devices) == 6 * 8 and "{" not in text
    widths = {line[0][1:].split("_")[0]: line[6] for line in devices}
    assert widths == {"a1": "w=0.500", "a2": "w=0.500", "c": "w=0.630",
                      "b1": "w=0.500", "b2": "w=0.500", "d": "w=0.630"}
    # A and C end on drain p, B and D on drain n; C reads inn, D reads inp
    ends = {line[0][1:]: (line[1], line[2]) for line in devices if line[0].endswith("_8")}
    assert ends == {"a1_8": ("p", "inp"), "a2_8": ("p", "inp"), "c_8": ("p", "inn"),
                    "b1_8": ("n", "inn"), "b2_8": ("n", "inn"), "d_8": ("n", "inp")}
    # each segment's source is the drain of the one before, from vdd
    chain = [(line[1], line[3]) for line in devices if line[0].startswith("xc_")]
    assert chain[0][1] == "vdd" and all(chain[k][1] == chain[k - 1][0] for k in range(1, 8))
    # the cell joins its strings to the drain block and ties M4's gates to gp and gn
    assert "xstrings inp inn p n vdd strings_probe\n" in text
    assert "xdrains p n outp outn gp gn gp gn vc vbp vbn vbnc vcmfb vdd vddr vss deltagm\n" in text
