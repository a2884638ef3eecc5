"""Parameter extraction of the Verilog-A model from synthetic simulation records."""

import math
import os
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402
import pytest  # noqa: E402

from aal import model  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")

# the known answers of tests/cases/model_cells.log and model_dc_*.txt
VL = {"30": 1.5, "120": 1.2}
VL_B4 = -0.6


def case_sweeps(folder=CASES):
    return {name: model.read_sweep(os.path.join(folder, f"model_dc_{index}.txt"))
            for index, name in enumerate(model.RANGES)}


def case_values():
    with open(os.path.join(CASES, "model_cells.log")) as handle:
        return model.values(handle.read())


# one cell's linear range

@pytest.mark.parametrize("vl", [0.4, 0.8, 2.0])
def test_tanh_limit_is_recovered(vl):
    v = np.linspace(0, 0.5, 11)
    current = 3e-9 * vl * np.tanh(v / vl)
    fitted, slope = model.fit_limit(v, current)
    assert fitted == pytest.approx(vl, rel=1e-3)
    assert slope == pytest.approx(3e-9, rel=1e-4)


def test_expanding_cell_gets_a_negative_limit():
    v = np.linspace(0, 0.5, 11)
    fitted, slope = model.fit_limit(v, 5e-10 * 0.6 * np.sinh(v / 0.6))
    assert fitted == pytest.approx(-0.6, rel=1e-3)
    assert slope == pytest.approx(5e-10, rel=1e-4)


def test_inverted_cell_keeps_its_limit_and_sign():
    v = np.linspace(0, 0.5, 11)
    fitted, slope = model.fit_limit(v, -2e-9 * 0.8 * np.tanh(v / 0.8))
    assert fitted == pytest.approx(0.8, rel=1e-3)
    assert slope == pytest.approx(-2e-9, rel=1e-4)


def test_output_offset_leaves_the_limit():
    v = np.linspace(0, 0.5, 11)
    fitted, slope = model.fit_limit(v, -0.5e-9 + 1.5e-9 * 0.7 * np.tanh(v / 0.7))
    assert fitted == pytest.approx(0.7, rel=1e-3)
    assert slope == pytest.approx(1.5e-9, rel=1e-4)


def test_sweep_without_its_zero_point_is_refused():
    v = np.linspace(0.05, 0.5, 10)
    with pytest.raises(model.ModelError, match="zero"):
        model.fit_limit(v, 1e-9 * v)


def test_straight_cell_stands_at_the_top_of_the_search():
    v = np.linspace(0, 0.5, 11)
    fitted, slope = model.fit_limit(v, 2e-9 * v)
    assert fitted == model.VL_SEARCH[1]
    assert slope == pytest.approx(2e-9)


def test_flat_transfer_is_refused():
    with pytest.raises(model.ModelError):
        model.fit_limit(np.linspace(0, 0.5, 11), np.zeros(11))


# every cell from the records of the cells deck

def test_cell_parameters_of_the_case():
    cells = model.cell_parameters(case_values(), case_sweeps())
    assert set(cells) == set(model.CELLS)
    for k, cell in enumerate(model.CELLS):
        for name, factor in (("30", 1), ("120", 4)):
            g = (1 + k / 10) * 1e-9 * factor
            assert cells[cell][name]["g"] == pytest.approx(g, rel=1e-5)
            assert cells[cell][name]["cx"] == pytest.approx(g * 60e-6, rel=1e-5)
            assert cells[cell][name]["go"] == pytest.approx(1e-14 * factor, rel=1e-5)
            expected = VL_B4 if cell == "b4" else VL[name]
            assert cells[cell][name]["vl"] == pytest.approx(expected, rel=2e-3)


def test_missing_figure_fails():
    found = case_values()
    del found["g_alpha3b_1"]
    with pytest.raises(model.ModelError, match="g_alpha3b_1"):
        model.cell_parameters(found, case_sweeps())


def test_garbled_figure_fails():
    with open(os.path.join(CASES, "model_cells.log")) as handle:
        text = handle.read().replace("g_d_0 = ", "g_d_0 = x")
    with pytest.raises(model.ModelError, match="g_d_0"):
        model.cell_parameters(model.values(text), case_sweeps())


def test_negative_g_fails():
    found = case_values()
    found["g_b2_0"] = -found["g_b2_0"]
    with pytest.raises(model.ModelError, match="b2"):
        model.cell_parameters(found, case_sweeps())


def test_sweep_missing_or_garbled_fails(tmp_path):
    with pytest.raises(model.ModelError, match="missing"):
        model.read_sweep(tmp_path / "model_dc_0.txt")

    garbled = tmp_path / "garbled.txt"
    garbled.write_text("vd id\n0.0 1.0\n")
    with pytest.raises(model.ModelError):
        model.read_sweep(garbled)

    # a sweep cut short by a failed run
    short = tmp_path / "short.txt"
    lines = open(os.path.join(CASES, "model_dc_0.txt")).read().splitlines()[:3]
    short.write_text("\n".join(lines) + "\n")
    with pytest.raises(model.ModelError, match="rows"):
        model.read_sweep(short)

    # one column too few
    narrow = tmp_path / "narrow.txt"
    data = np.loadtxt(os.path.join(CASES, "model_dc_0.txt"))
    np.savetxt(narrow, data[:, :-1])
    with pytest.raises(model.ModelError, match="columns"):
        model.read_sweep(narrow)


# node capacitances from the impedance matrix

C_NODES = np.array([12.9, 12.9, 9.5, 8.3, 6.7, 5.7]) * 1e-12
G_FORWARD = np.array([1.8, 1.8, 1.9, 1.8, 2.8]) * 1e-9
G_BACKWARD = np.array([1.8, 2.5, 2.2, 2.3, 3.0]) * 1e-9
G_D, CX_D = 4.05e-9, 0.23e-12


def ladder_impedance(frequency, capacitance=C_NODES, forward=G_FORWARD, backward=G_BACKWARD):
    """Z of the ladder as the filter wires it, with the d cell's feedthrough on x6."""
    s = 2j * math.pi * frequency
    y = np.diag(s * capacitance)
    for k in range(5):
        y[k + 1, k] -= forward[k]
        y[k, k + 1] += backward[k]
    y[5, 5] += G_D - s * CX_D
    return np.linalg.inv(y)


def write_impedance(folder, index, z, frequency):
    for column in range(6):
        row = [value for j in range(6) for value in (frequency, z[j, column].real, z[j, column].imag)]
        np.savetxt(folder / f"model_z_{index}_{column + 1}.txt", [row], fmt="%.10e")


def test_node_capacitances_recovered(tmp_path):
    z = ladder_impedance(28.5)
    write_impedance(tmp_path, 0, z, 28.5)
    found = model.node_capacitances(model.read_impedances(tmp_path, 0), 28.5, CX_D)
    assert [found[node] for node in model.NODES] == pytest.approx(list(C_NODES), rel=1e-6)


def test_in_situ_couplings_against_the_cells():
    z = ladder_impedance(114.0)
    cells = {}
    for k in range(5):
        cells[f"alpha{k + 1}f"] = {"120": {"g": G_FORWARD[k]}}
        cells[f"alpha{k + 1}b"] = {"120": {"g": G_BACKWARD[k]}}
    assert model.in_situ_error_pct(z, 114.0, cells, "120") == pytest.approx(0, abs=1e-6)
    cells["alpha3b"]["120"]["g"] = G_BACKWARD[2] / 1.03
    assert model.in_situ_error_pct(z, 114.0, cells, "120") == pytest.approx(3.0, rel=1e-6)


def test_reversed_injection_fails():
    with pytest.raises(model.ModelError, match="not positive"):
        model.node_capacitances(-ladder_impedance(28.5), 28.5, CX_D)


def test_impedance_record_missing_or_garbled_fails(tmp_path):
    write_impedance(tmp_path, 1, ladder_impedance(114.0), 114.0)
    (tmp_path / "model_z_1_4.txt").unlink()
    with pytest.raises(model.ModelError, match="missing"):
        model.read_impedances(tmp_path, 1)
    (tmp_path / "model_z_1_4.txt").write_text("1.14e2 nan\n")
    with pytest.raises(model.ModelError):
        model.read_impedances(tmp_path, 1)


# centre-frequency error

def test_fc_error_takes_the_worse_range():
    transistor = {"30": 28.0, "120": 112.0}
    errors, worse = model.fc_error({"30": 28.0 * 1.02, "120": 112.0 * 0.97}, transistor)
    assert worse == "120"
    assert errors["30"] == pytest.approx(2.0)
    assert errors["120"] == pytest.approx(3.0)

    errors, worse = model.fc_error({"30": 28.0 * 0.96, "120": 112.0 * 1.01}, transistor)
    assert worse == "30"
    assert errors[worse] == pytest.approx(4.0)


def test_fc_error_needs_a_transistor_figure():
    with pytest.raises(model.ModelError):
        model.fc_error({"30": 28.0, "120": 112.0}, {"30": 0.0, "120": 112.0})


# simulation logs and decks

def test_failed_simulation_is_caught():
    with pytest.raises(model.ModelError, match="code 1"):
        model.check_log("", "deck", 1)
    for line in ("Error: Transient op failed, timestep too small", "doAnalyses: TRAN:  Timestep too small",
                 "Error on line 8 or its substitute:"):
        with pytest.raises(model.ModelError):
            model.check_log(f"Note: x\n{line}\n", "deck")
    text = "Warning : Nodeset on non-existent node - xbias.vbp_mid, ignored\nfc = 1\n"
    assert model.check_log(text, "deck") == text


def test_nodesets_only_of_nodes_that_exist():
    netlist = "\n".join([
        ".subckt cell a b", "xm1 a g b b sky130_fd_pr__nfet_01v8 w=1 l=1", "c1 g 0 1f", ".ends cell",
        "xtop n1 n2 cell",
    ])
    scopes = model.netlist_scopes(netlist)
    nodesets = "\n".join([
        ".nodeset v(xdut.xcore.xtop.g)={0.5+range_sel*(0.1)}",
        ".nodeset v(xdut.xcore.xtop.gone)=0.3",
        ".nodeset v(xdut.xcore.xtop.xm1.inner)=0.2",
        ".nodeset v(xdut.xcore.xmissing.g)=0.1",
        ".nodeset v(xdut.xcore.n1)=1.0",
    ])
    kept = model.kept_nodesets(nodesets, scopes, "xdut.xcore.")
    assert kept.split("\n")[:-1] == [
        ".nodeset v(xtop.g)={0.5+range_sel*(0.1)}",
        ".nodeset v(xtop.xm1.inner)=0.2",
        ".nodeset v(n1)=1.0",
    ]


def test_first_definition_of_a_subcircuit_counts():
    scopes = model.netlist_scopes(".subckt cell a b\nc1 a inner 1f\n.ends\n.subckt cell a b\nc1 a other 1f\n.ends\n")
    assert "inner" in scopes["cell"]["nodes"] and "other" not in scopes["cell"]["nodes"]


def test_model_deck_replaces_the_fixture(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text(f"some bench\n.include {model.FIXTURE}\nvdd vdd 0 {{vdd}}\n.end\n")
    text = model.model_deck(deck, "aalwaveletfilter.osdi", "model_parameters.spice", 1.8)
    lines = text.split("\n")
    assert lines[0] == "some bench, Verilog-A model"
    assert f".include {model.FIXTURE}" not in lines
    assert f".include {model.ROOT / model.MODEL_FIXTURE}" in lines and "pre_osdi aalwaveletfilter.osdi" in lines
    assert lines.index(".param vdd=1.8") < lines.index("vdd vdd 0 {vdd}")


# the model itself

def test_verilog_a_compiles(tmp_path):
    assert model.compile_model(tmp_path).stat().st_size > 0


def test_nodesets_keep_their_parameters_at_the_run_temperature():
    scopes = model.netlist_scopes("xtop n1 n2 cell\n.subckt cell a b\nc1 a b 1f\n.ends cell")
    nodesets = "\n".join([
        ".param guess_temp=27",
        ".param guess_dt={guess_temp-27}",
        ".nodeset v(xdut.xcore.n1)={1.0+(0.001)*guess_dt}",
    ])
    kept = model.kept_nodesets(nodesets, scopes, "xdut.xcore.", 70.0)
    assert kept.split("\n")[:-1] == [
        ".param guess_temp=70",
        ".param guess_dt={guess_temp-27}",
        ".nodeset v(n1)={1.0+(0.001)*guess_dt}",
    ]


def test_model_decks_drop_the_benches_temperature_guesses():
    for deck in ("response.sp", "impulse.sp", "thd.sp"):
        text = model.model_deck(Path(model.ROOT) / "benches" / deck, "aalwaveletfilter.osdi",
                                "model_parameters.spice", 1.8)
        assert "guess_temp" not in text and "$temp" not in text, deck
        assert ".control" in text
