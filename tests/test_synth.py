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


def test_cell_sizes_meet_their_coefficients():
    theta, _, _ = synth.fit_sparse()
    k, cells, nodes = synth.size_filter(theta, os.path.join(ROOT, "tables"))
    assert k == pytest.approx(2 * np.pi * synth.FC_DESIGN_HZ / hs.W_PEAK)
    replica = next(c for c in cells if c["name"] == "replica")
    assert replica["g"] == pytest.approx(1 / (synth.REPLICA_N_30 * synth.R1_OHM), rel=0.02)
    for cell in cells:
        if cell is replica:
            continue
        cn = synth.CN_F[int(cell["writes"][1]) - 1]
        assert cell["g_target"] == pytest.approx(cell["coefficient"] * k * cn)
        # one drawing-grid step of (wa - wc) is about 0.03 nA/V
        assert abs(cell["g"] - cell["g_target"]) < 0.02e-9, cell["name"]
        assert 0.1 < cell["delta"] <= 1.0
        low, high = next(b for b in synth.USABLE_UM if b[0] <= cell["wc"] <= b[1])
        assert low <= cell["wa"] <= high, cell["name"]
    for node in nodes:
        assert node["mim_share"] >= 0.5, node["node"]
