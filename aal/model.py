"""Verilog-A model of the filter: parameters from the netlist at one corner, and its error against the transistors."""

import json
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402
from scipy import optimize  # noqa: E402

from aal import impulse_fit  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
VERILOG_A = ROOT / "model" / "aalwaveletfilter.va"
NODESET = ROOT / "benches" / "nodeset.spice"
CELLS_DECK = ROOT / "benches" / "model_cells.sp"
NODES_DECK = ROOT / "benches" / "model_nodes.sp"
RESPONSE_DECK = ROOT / "benches" / "response.sp"
IMPULSE_DECK = ROOT / "benches" / "impulse.sp"
FIXTURE = "benches/fixture.spice"
MODEL_FIXTURE = "benches/model_fixture.spice"
MODEL_NAME = "aalwaveletfilter_model"

# deck index 0 is the 30 Hz range, 1 the 120 Hz range
RANGES = ("30", "120")
CELLS = ("alpha1f", "alpha1b", "alpha2f", "alpha2b", "alpha3f", "alpha3b", "alpha4f", "alpha4b",
         "alpha5f", "alpha5b", "d", "b2", "b4")
NODES = ("x1", "x2", "x3", "x4", "x5", "x6")
# where benches/model_cells.sp and model_nodes.sp take their ac points
PROBE_HZ = {"30": 28.5, "120": 114.0}
REFERENCE_A = 10e-9

# A cell straighter than this over the sweep is taken as linear; its vl
# stands at the top of the search instead.
LINEAR_CURVATURE = 1e-4
VL_SEARCH = (0.05, 1000.0)

ERROR_LINE = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|^\s*error:|simulation\(s\) aborted|Timestep too small|"
                        r"iteration limit reached|no such vector|Unable to open", re.M)
VALUE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)", re.M)


class ModelError(RuntimeError):
    """A simulation or a record that the model cannot be built from."""


# simulation

def run_deck(text, name, folder):
    """Write and run one ngspice deck in folder; return its log, or raise if the run failed."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as handle:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                              stderr=subprocess.STDOUT, check=False)
    return check_log(log.read_text(errors="replace"), name, done.returncode)


def check_log(text, name, returncode=0):
    if returncode != 0:
        raise ModelError(f"{name}: ngspice ended with code {returncode}")
    found = ERROR_LINE.search(text)
    if found:
        line = text[found.start():].split("\n", 1)[0].strip()
        raise ModelError(f"{name}: {line}")
    return text


def run_solved(text, text_free, name, folder):
    """Run a deck, and run it again without its nodesets if an operating point fell back to a transient.

    The nodesets are the present design's operating points. A netlist that has
    moved far from them (a planted fault, say) can miss its operating point
    from there, and the transient fallback then ends on a state that is not
    one (hundreds of microamperes flowing back into the supply). The second
    run's output files replace the first's.
    """
    found = run_deck(text, name, folder)
    if "Transient op" not in found:
        return found
    return run_deck(text_free, f"{name}_free", folder)


def start_deck(text, name, folder):
    """As run_deck, in the background; finish_deck waits for it."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    handle = open(folder / f"{name}.log", "w")
    process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                               stderr=subprocess.STDOUT)
    return name, folder, process, handle


def finish_deck(started, check=True):
    name, folder, process, handle = started
    returncode = process.wait()
    handle.close()
    text = (folder / f"{name}.log").read_text(errors="replace")
    return check_log(text, name, returncode) if check else text


def values(text):
    """Every 'name = number' line of a log, by name; later lines win."""
    found = {}
    for name, word in VALUE_LINE.findall(text):
        try:
            found[name.lower()] = float(word)
        except ValueError:
            continue
    return found


def need(found, name):
    value = found.get(name)
    if value is None or not math.isfinite(value):
        raise ModelError(f"the simulation printed no number for {name}")
    return value


# decks

def with_includes(deck_path, includes, drop=()):
    """A deck with its title first, then the includes, then the rest less the lines in drop."""
    lines = Path(deck_path).read_text().split("\n")
    body = [line for line in lines[1:] if line.strip() not in drop]
    return "\n".join([lines[0], *includes, *body])


def netlist_scopes(text):
    """Each subcircuit of a SPICE text, and its top level under "", as its nodes and its instances.

    As in ngspice, the first definition of a subcircuit is the one that counts.
    """
    text = re.sub(r"\n\+", " ", text.lower())
    scopes = {"": {"nodes": set(), "instances": {}}}
    scope = scopes[""]
    for line in text.split("\n"):
        words = [word for word in line.split() if "=" not in word]
        if not words or words[0][0] in "*$" or words[0][0] == "." and words[0] not in (".subckt", ".ends"):
            continue
        if words[0] == ".subckt":
            scope = {"nodes": set(words[2:]), "instances": {}}
            scopes.setdefault(words[1], scope)
        elif words[0] == ".ends":
            scope = scopes[""]
        elif words[0][0] == "x":
            scope["instances"][words[0]] = words[-1]
            scope["nodes"].update(words[1:-1])
        else:
            scope["nodes"].update(words[1:3])
    return scopes


def node_exists(path, scopes):
    """Whether a flattened node name names a node; inside the kit's devices every name is taken on trust."""
    scope = scopes[""]
    *instances, node = path.lower().split(".")
    for instance in instances:
        cell = scope["instances"].get(instance)
        if cell is None:
            return False
        if cell not in scopes:
            return True
        scope = scopes[cell]
    return node in scope["nodes"]


def kept_nodesets(text, scopes, prefix="", temp=27.0):
    """The nodesets of text for the nodes that scopes hold, with prefix taken off their names,
    after the parameters that they are written in, with the run's temperature.

    ngspice can stop with ".nodeset syntax error" on a node that the deck
    lacks, and the decks here lack the fixture's sources or the cmfb.
    """
    kept = [re.sub(r"^\.param guess_temp=\S+", f".param guess_temp={temp:g}", line)
            for line in text.split("\n") if line.startswith(".param ")]
    for name, value in re.findall(r"(?m)^\.nodeset v\(([^)]+)\)=(.*)$", text):
        if prefix and name.startswith(prefix):
            name = name[len(prefix):]
        if node_exists(name, scopes):
            kept.append(f".nodeset v({name})={value}")
    return "\n".join(kept) + "\n"


# the benches' step to the guesses of their temperature; the model has no guesses
GUESS_TEMP = re.compile(r"^\* guesses for the run's temperature.*\n"
                        r"if \$temp ne 27\n(?:\s+(?:alterparam guess_temp = \$temp|reset)\n)+end\n", re.M)


def model_deck(deck_path, osdi, parameters, vdd):
    """A transistor bench deck with the Verilog-A model in place of the filter."""
    text = GUESS_TEMP.sub("", Path(deck_path).read_text())
    title, *lines = text.split("\n")
    body = [line for line in lines if line.strip() != f".include {FIXTURE}"]
    return "\n".join([f"{title}, Verilog-A model", ".control", f"pre_osdi {osdi}", ".endc",
                      f".param vdd={vdd}", f".include {parameters}", f".include {ROOT / MODEL_FIXTURE}", *body])


# parameter extraction

def load_record(path):
    """A wrdata record as a 2-D array, or ModelError for a missing or garbled file."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path.name} is missing")
    try:
        return np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ModelError(f"{path.name}: {error}") from None


def read_sweep(path, count=len(CELLS)):
    """Differential input and each cell's output current of a wrdata dc sweep."""
    path = Path(path)
    data = load_record(path)
    if data.shape[1] != 2 * (count + 1) or data.shape[0] < 5:
        raise ModelError(f"{path.name}: {data.shape[0]} rows of {data.shape[1]} columns, "
                         f"expected at least 5 of {2 * (count + 1)}")
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path.name}: non-finite value")
    return data[:, 1], data[:, 3::2]


def fit_limit(v, current):
    """vl of the soft limit g * limit(v, vl) that fits a cell's transfer, and its slope g.

    A positive vl is the tanh of a compressing cell, a negative one the sinh
    of an expanding one, as in model/aalwaveletfilter.va.
    """
    v = np.asarray(v, float)
    current = np.asarray(current, float)
    zero = v == 0
    if not np.any(zero) or np.count_nonzero(~zero) < 3:
        raise ModelError("a transfer sweep needs its point at zero and three more")

    # the cell's output offset is no part of its limit
    v, current = v[~zero], current[~zero] - np.mean(current[zero])

    linear, cubic = np.linalg.lstsq(np.column_stack([v, v ** 3]), current, rcond=None)[0]
    if linear == 0:
        raise ModelError("a cell's transfer has no slope")
    curvature = cubic / linear
    if abs(curvature) * np.max(v) ** 2 < LINEAR_CURVATURE:
        return VL_SEARCH[1], linear

    shape = np.tanh if curvature < 0 else np.sinh

    def residual(log_vl):
        vl = math.exp(log_vl)
        basis = vl * shape(v / vl)
        slope = float(basis @ current) / float(basis @ basis)
        return float(np.sum((current - slope * basis) ** 2)), slope

    result = optimize.minimize_scalar(lambda x: residual(x)[0], bounds=tuple(map(math.log, VL_SEARCH)),
                                      method="bounded", options={"xatol": 1e-6})
    vl = math.exp(result.x)
    return (vl if curvature < 0 else -vl), residual(result.x)[1]


def cell_parameters(found, sweeps):
    """G, feedthrough, output conductance and linear range of every cell on each range.

    sweeps holds the (input, currents) of read_sweep for each range.
    """
    cells = {}
    for index, name in enumerate(RANGES):
        v, currents = sweeps[name]
        for column, cell in enumerate(CELLS):
            g = need(found, f"g_{cell}_{index}")
            if g <= 0:
                raise ModelError(f"G of {cell} on the {name} Hz range is {g:.3g}, not positive")
            vl, _ = fit_limit(v, currents[:, column])
            cells.setdefault(cell, {})[name] = {
                "g": g,
                "cx": need(found, f"cx_{cell}_{index}"),
                "go": need(found, f"gout_{cell}_{index}"),
                "vl": vl,
            }
    return cells


def read_impedances(folder, index):
    """The 6 x 6 differential impedance matrix of one range, one file per injected node."""
    z = np.zeros((len(NODES), len(NODES)), complex)
    for column in range(len(NODES)):
        path = Path(folder) / f"model_z_{index}_{column + 1}.txt"
        row = load_record(path)
        if row.shape != (1, 3 * len(NODES)) or not np.all(np.isfinite(row)):
            raise ModelError(f"{path.name}: expected one row of {3 * len(NODES)} numbers")
        z[:, column] = row[0, 1::3] + 1j * row[0, 2::3]
    return z


def node_admittance(z, frequency):
    """Node capacitances and the in-situ couplings from the impedance matrix.

    The d cell's feedthrough sits on the diagonal of x6 with a negative sign;
    node_capacitances adds it back, since the model carries it in the cell.
    """
    if np.linalg.cond(z) > 1e12:
        raise ModelError("the node impedance matrix is singular")
    y = np.linalg.inv(z)
    omega = 2 * math.pi * frequency
    capacitance = np.imag(np.diag(y)) / omega
    forward = -np.real(np.diag(y, -1))
    backward = np.real(np.diag(y, 1))
    return capacitance, forward, backward


def node_capacitances(z, frequency, cx_d):
    capacitance, _, _ = node_admittance(z, frequency)
    capacitance = capacitance.copy()
    capacitance[-1] += cx_d
    if np.any(capacitance <= 0):
        raise ModelError(f"a node capacitance is not positive: {capacitance}")
    return dict(zip(NODES, capacitance))


def in_situ_error_pct(z, frequency, cells, name):
    """Worst difference in % between the couplings in the filter and the cells' G on their own."""
    _, forward, backward = node_admittance(z, frequency)
    worst = 0.0
    for k in range(5):
        for measured, cell in ((forward[k], f"alpha{k + 1}f"), (backward[k], f"alpha{k + 1}b")):
            worst = max(worst, abs(measured / cells[cell][name]["g"] - 1) * 100)
    return worst


def fc_error(model, transistor):
    """Each range's |model - transistor| / transistor in %, and the worse range."""
    errors = {}
    for name in RANGES:
        if transistor[name] <= 0:
            raise ModelError(f"transistor centre frequency of the {name} Hz range is {transistor[name]}")
        errors[name] = abs(model[name] - transistor[name]) / transistor[name] * 100
    worse = max(RANGES, key=lambda name: errors[name])
    return errors, worse


# parameter file

def model_parameters(cells, capacitances, bias):
    parameters = {}
    for name in RANGES:
        for node in NODES:
            parameters[f"c_{node}_{name}"] = capacitances[name][node]
        parameters[f"idd_{name}"] = bias[f"idd_{name}"]
    for cell in CELLS:
        for quantity in ("g", "cx", "vl", "go"):
            for name in RANGES:
                parameters[f"{quantity}_{cell}_{name}"] = cells[cell][name][quantity]
    parameters["vcm_drop"] = bias["vcm_drop"]
    parameters["r_vcm"] = bias["r_vcm"]
    parameters["r_ibias"] = bias["r_ibias"]
    return parameters


def write_parameters(parameters, folder, corner, vdd):
    lines = [f"* {MODEL_NAME} at {corner}, from aal/model.py", f".model {MODEL_NAME} aalwaveletfilter"]
    lines += [f"+ {key}={value:.6e}" for key, value in parameters.items()]
    (Path(folder) / "model_parameters.spice").write_text("\n".join(lines) + "\n")
    facts = {"corner": corner, "vdd": float(vdd), **parameters}
    (Path(folder) / "model_parameters.json").write_text(json.dumps(facts, indent=1) + "\n")


def compile_model(folder):
    osdi = Path(folder) / "aalwaveletfilter.osdi"
    try:
        done = subprocess.run(["openvaf", str(VERILOG_A), "-o", str(osdi)], capture_output=True, text=True, check=False)
    except FileNotFoundError:
        raise ModelError("openvaf is not installed") from None
    if done.returncode != 0 or not osdi.is_file():
        raise ModelError(f"openvaf failed: {(done.stdout + done.stderr).strip()[-400:]}")
    return osdi


# bench

def characterise(folder, header, netlist):
    """Run the three transistor decks; return the cells, node capacitances, bias and transistor centre frequencies."""
    includes = [f".include {header}", f".include {netlist}"]
    cells = [Path(netlist).read_text(), *((ROOT / "cells" / name).read_text() for name in
                                         ("aalwaveletfilter.spice", "filter_core.spice", "ladder_sizes.spice"))]
    scopes = netlist_scopes("\n".join([*cells, CELLS_DECK.read_text()]))
    temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
    (folder / "model_cells_nodeset.spice").write_text(
        kept_nodesets(NODESET.read_text(), scopes, "xdut.xcore.", temp))
    scopes = netlist_scopes("\n".join([*cells, NODES_DECK.read_text()]))
    (folder / "model_nodes_nodeset.spice").write_text(kept_nodesets(NODESET.read_text(), scopes, temp=temp))

    # at most two ngspice processes at a time
    response = start_deck(with_includes(RESPONSE_DECK, includes), "transistor_response", folder)
    try:
        cells_text = run_solved(with_includes(CELLS_DECK, [*includes, ".include model_cells_nodeset.spice"]),
                                with_includes(CELLS_DECK, includes), "model_cells", folder)
        drop = (".include benches/nodeset.spice",)
        nodes_text = run_solved(with_includes(NODES_DECK, [*includes, ".include model_nodes_nodeset.spice"], drop),
                                with_includes(NODES_DECK, includes, drop), "model_nodes", folder)
    except ModelError:
        response[2].kill()
        finish_deck(response, check=False)
        raise
    response_text = finish_deck(response)

    found = values(cells_text)
    sweeps = {name: read_sweep(folder / f"model_dc_{index}.txt") for index, name in enumerate(RANGES)}
    cells = cell_parameters(found, sweeps)

    found_nodes = values(nodes_text)
    capacitances, in_situ = {}, {}
    for index, name in enumerate(RANGES):
        z = read_impedances(folder, index)
        capacitances[name] = node_capacitances(z, PROBE_HZ[name], cells["d"][name]["cx"])
        in_situ[name] = in_situ_error_pct(z, PROBE_HZ[name], cells, name)

    vcm = need(found_nodes, "vcm_0_v")
    vdd = float(os.environ["SIGNOFF_VDD"])
    bias = {
        "idd_30": need(found_nodes, "idd_0_na") * 1e-9,
        "idd_120": need(found_nodes, "idd_1_na") * 1e-9,
        "vcm_drop": vdd - vcm,
        "vcm": vcm,
        "r_vcm": need(found, "rvcm_0"),
        "r_ibias": need(found_nodes, "ibias_0_v") / REFERENCE_A,
        "vtune_30_mv": need(found, "vtune_0_mv"),
        "vtune_120_mv": need(found, "vtune_1_mv"),
    }
    transistor = {name: need(values(response_text), f"fc_{name}_hz") for name in RANGES}
    fallback = any("Transient op" in text for text in (cells_text, nodes_text, response_text))
    return cells, capacitances, bias, transistor, in_situ, fallback


def simulate_model(folder, osdi, vdd):
    """The model's centre frequencies from the response deck and its L2 error from the impulse deck."""
    response = run_deck(model_deck(RESPONSE_DECK, osdi.name, "model_parameters.spice", vdd), "model_response", folder)
    found = values(response)
    fc = {name: need(found, f"fc_{name}_hz") for name in RANGES}

    run_deck(model_deck(IMPULSE_DECK, osdi.name, "model_parameters.spice", vdd), "model_impulse", folder)
    l2 = {}
    for name in RANGES:
        try:
            record = impulse_fit.read_record(folder / f"impulse_{name}.txt")
            l2[name] = impulse_fit.fit(*record, impulse_fit.EXPECTED_SCALE[name])[2]
        except impulse_fit.RecordError as error:
            raise ModelError(f"model impulse record of the {name} Hz range: {error}") from None
    return fc, l2


def report(cells, capacitances, bias, transistor, in_situ, model_fc, model_l2):
    errors, worse = fc_error(model_fc, transistor)
    lines = [f"fc_error_pct = {errors[worse]:.4f}"]
    lines += [f"fc_error_{name}_pct = {errors[name]:.4f}" for name in RANGES]
    lines += [f"fc_{name}_hz = {model_fc[name]:.5g}" for name in RANGES]
    lines += [f"transistor_fc_{name}_hz = {transistor[name]:.5g}" for name in RANGES]
    lines.append(f"fc_ratio = {model_fc['120'] / model_fc['30']:.5g}")
    lines.append(f"l2_error_pct = {max(model_l2.values()):.4f}")
    lines += [f"l2_error_{name}_pct = {model_l2[name]:.4f}" for name in RANGES]
    lines += [f"idd_{name}_na = {bias[f'idd_{name}'] * 1e9:.4g}" for name in RANGES]
    lines += [f"vtune_{name}_mv = {bias[f'vtune_{name}_mv']:.4g}" for name in RANGES]
    lines.append(f"vcm_v = {bias['vcm']:.4g}")
    lines.append(f"in_situ_g_error_pct = {max(in_situ.values()):.4f}")
    for name in RANGES:
        lines += [f"c_{node}_{name}_pf = {capacitances[name][node] * 1e12:.4f}" for node in NODES]
    for name in RANGES:
        lines += [f"g_{cell}_{name}_na_per_v = {cells[cell][name]['g'] * 1e9:.4f}" for cell in CELLS]
    lines.append(f"vl_least_v = {min(abs(cells[c][n]['vl']) for c in CELLS for n in RANGES):.4g}")
    return lines


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        corner, vdd = os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_VDD"]
    except KeyError as error:
        sys.exit(f"model: {error.args[0]} is not set; the sign-off bench 'model' runs this")
    try:
        osdi = compile_model(folder)
        cells, capacitances, bias, transistor, in_situ, fallback = characterise(folder, header, netlist)
        write_parameters(model_parameters(cells, capacitances, bias), folder, corner, vdd)
        model_fc, model_l2 = simulate_model(folder, osdi, vdd)
    except ModelError as error:
        sys.exit(f"model: {error}")

    for line in report(cells, capacitances, bias, transistor, in_situ, model_fc, model_l2):
        print(line)
    if fallback:
        print("note: an operating point needed ngspice's transient fallback; see the logs in", folder)
    for log in sorted(folder.glob("*_free.log")):
        print(f"note: {log.stem} solved its operating points again without nodesets; see {log}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
