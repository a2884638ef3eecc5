"""Ladder synthesis: from H(s) to the cell and capacitor sizes of the filter.

We realise H(s) as an orthonormal ladder in observability-normal form, keep
the input on x2 and x4 only, refit the eight coefficients to the impulse
response of H(s), and size each Delta-gm cell and node capacitor so that
G = coefficient * k * Cn. Run as `python3 -m aal.synth` from the project
root; it writes tables/ladder.csv and cells/ladder_sizes.spice.
"""

import argparse
import csv
import math
import os

import numpy as np
from scipy import linalg, optimize, signal

from aal import hs

# design point
# G sizing point. Once R1's current came from master units, V_R followed R1
# over the corners and a design point of 28.5 Hz spread the 30 Hz range from
# 19.47 Hz (ss_cold) to 37.56 Hz (ff_hot), below its window of 19.5 to
# 40.5 Hz. 4.5 % more G centres that spread in the window.
FC_DESIGN_HZ = 28.5 * 1.045
# Every node capacitor is this much larger than the G sizing asks, and G stays
# as sized. With a factor of 33.54 / 28.5 the filter peaked at 25.15 Hz
# (bench response at tt, schematic), so the factor was lowered by 25.15 / 28.5.
# With the bias of a copied R1 current the corners then spread the 30 Hz range
# over about 21 to 37 Hz and the 120 Hz range over about 84 to 148 Hz, near
# the middle of the windows of 19.5 to 40.5 Hz and 78 to 162 Hz.
# With unit strings in every cell and in the replica, the process corners at
# 0 C and 70 C and the input common mode at vcm +- 50 mV spread the 30 Hz range
# over 20.92 to 34.45 Hz and the 120 Hz range over 83.96 to 138.1 Hz (whole
# sign-off run of commit 64af63b, schematic with the extracted core). Their
# geometric middles sit 4.5 % below those of the windows (28.10 and
# 112.4 Hz), so the nodes are 4.5 % smaller again.
SPEED_FACTOR = 33.54 / 28.5 * 25.15 / 28.5 / 0.9394 / 1.0455

# least differential node capacitance for the G sizing, gates included; a node
# whose smallest coupling cannot be drawn at the least unit width gets more
CN_F = [6e-12, 6e-12, 6e-12, 6e-12, 6e-12, 6e-12]
LOAD_F = 1e-12               # bench load per output side on x6
CMFB_MIM_F = 2.5e-12         # cmfb lead capacitor per side, a MIM to vcmfb
CMFB_GATE_F = 0.05e-12       # cmfb sense gate per side
WIRE_F = 0.03e-12            # wire-load estimate per side
VDS_30 = 0.025               # VTUNE on the 30 Hz range

# Every input string of every cell, and of the replica, is the same unit:
# pfet_01v8_lvt at the least width, in segments of 16 to 20 um. Strings of
# different widths drifted apart by up to 9 % between ss and ff at 0 C inside
# one model bin, which spread the centre frequency, while gm times length of
# the unit holds within 0.3 % from 16 to 20 um segments at every corner. A
# cell's G is set by its number of parallel strings and segments per string.
W_UNIT_UM = 0.42
SEGMENT_MAX_UM = 20.0
SEGMENT_MIN_UM = 16.0
SEGMENT_GRID_UM = 0.01
UNIT_SEGMENTS = 8            # the least cell: one string of 8 x 20 um per C

# Cells allowed a delta below 1. b4 writes x4, whose offset current has no path
# to the output at DC, so it keeps a small delta rather than raising x4 to a
# unit cell. Its A strings have 7 segments for every 4 of C, so delta is
# exactly 1/7 whatever the process, and two of each keep its matching.
SMALL_DELTA = {"b4"}
SMALL_DELTA_SEGMENTS = (14, 8)
SMALL_DELTA_STRINGS = 2

# replica: its servo sets gm_rep = 1 / (N s R1) per target unit, N = 40 on the
# 30 Hz range. R1 is eight res_high_po_0p35 units of l = 2510 um, 20.1 Mohm at
# tt, and carries the share s of the reference current, which puts 100 mV
# across it. The replica has delta 10 (A and B eleven unit strings, C and D
# one) against five target units, so that its drain-to-drain error weighs
# less on the ratio of the ranges. Its segment length was set in bench
# cell_mismatch for 25 mV of VTUNE at tt, and the synthesis only reports it.
REPLICA_N_30 = 40
R1_OHM = 20.1e6
R1_SHARE = 0.5
REPLICA_UNITS = 5
REPLICA_STRINGS_A = 11
REPLICA_STRINGS_C = 1
REPLICA_SEGMENTS = 12
REPLICA_SEGMENT_UM = 18.75

NAMES = ["alpha1", "alpha2", "alpha3", "alpha4", "alpha5", "d", "b2", "b4"]

# impulse response grid in normalised time
T_END = 40.0
T_STEPS = 4001


def ladder(theta):
    """State-space matrices of the sparse ladder for the eight coefficients."""
    alpha = theta[:5]
    d, b2, b4 = theta[5:]
    a = np.zeros((6, 6))
    for k in range(5):
        a[k + 1, k] = alpha[k]
        a[k, k + 1] = -alpha[k]
    a[5, 5] = -d
    b = np.zeros(6)
    b[1], b[3] = b2, b4
    c = np.zeros(6)
    c[5] = 1.0
    return a, b, c


def impulse(a, b, c, t):
    """c exp(A t) b on the grid t, by eigen-decomposition."""
    values, vectors = np.linalg.eig(a)
    left = c @ vectors
    right = np.linalg.solve(vectors, b)
    return np.real((left * right) @ np.exp(np.outer(values, t)))


def target_response(t):
    _, h = signal.impulse((hs.NUM, hs.DEN), T=t)
    return h


def orthonormal_ladder():
    """Full orthonormal ladder of H(s): tridiagonal A, output on x6, input everywhere."""
    a, b, c, _ = signal.tf2ss(hs.NUM, hs.DEN)
    c = c.ravel()
    b = b.ravel()

    # observability Gramian to identity
    gram = linalg.solve_continuous_lyapunov(a.T, -np.outer(c, c))
    root = linalg.cholesky(gram)
    a = root @ a @ np.linalg.inv(root)
    b = root @ b
    c = c @ np.linalg.inv(root)

    # Lanczos on the skew part, starting from the output direction
    skew = (a - a.T) / 2
    basis = np.zeros((6, 6))
    basis[:, 0] = c / np.linalg.norm(c)
    for k in range(1, 6):
        v = skew @ basis[:, k - 1]
        v -= basis[:, :k] @ (basis[:, :k].T @ v)
        basis[:, k] = v / np.linalg.norm(v)
    # x6 is the output state, so reverse the order
    basis = basis[:, ::-1]
    a = basis.T @ a @ basis
    b = basis.T @ b
    c = c @ basis

    # signs so that every coupling is positive below the diagonal
    signs = np.ones(6)
    for k in range(5):
        if a[k + 1, k] * signs[k] * signs[k + 1] < 0:
            signs[k + 1] = -signs[k + 1]
    flip = np.diag(signs)
    a = flip @ a @ flip
    b = flip @ b
    c = c @ flip
    gain = c[5]
    return a, b * gain, c / gain


def l2_error(theta, t, h):
    """Normalised L2 error of the ladder against H(s) at the best gain."""
    y = impulse(*ladder(theta), t)
    gain = float(y @ h) / float(h @ h)
    return float(np.linalg.norm(y - gain * h) / np.linalg.norm(gain * h))


def peak(theta):
    a, b, c = ladder(theta)
    w = np.logspace(-1, 1.5, 20001)
    s = 1j * w
    response = np.array([c @ np.linalg.solve(x * np.eye(6) - a, b) for x in s])
    i = int(np.argmax(np.abs(response)))
    return float(w[i]), float(np.abs(response[i]))


def fit_sparse():
    """Sparse ladder (input on x2 and x4), normalised to a peak at W_PEAK and 0 dB."""
    t = np.linspace(0.0, T_END, T_STEPS)
    h = target_response(t)
    a, b, _ = orthonormal_ladder()
    start = np.array([a[k + 1, k] for k in range(5)] + [-a[5, 5], b[1], b[3]])

    result = optimize.minimize(l2_error, start, args=(t, h), method="Nelder-Mead",
                               options={"maxiter": 20000, "maxfev": 20000,
                                        "xatol": 1e-7, "fatol": 1e-10})
    theta = result.x
    error = l2_error(theta, t, h)

    # time scale to the peak of H(s), input scale to 0 dB there
    w_peak, _ = peak(theta)
    theta = theta * (hs.W_PEAK / w_peak)
    _, magnitude = peak(theta)
    theta[6:] /= magnitude

    # input signs so that the output is +H(s), not its negative
    t_check = np.linspace(0.0, T_END, T_STEPS)
    if impulse(*ladder(theta), t_check) @ target_response(t_check) < 0:
        theta[6:] = -theta[6:]
    return theta, error, start


def length_table(path, temp=27, vds=VDS_30):
    """gm of the 8-segment unit stack against its segment length."""
    lengths, gms = [], []
    with open(path) as handle:
        rows = csv.DictReader(line for line in handle if not line.startswith("#"))
        for row in rows:
            if float(row["temp_c"]) == temp and float(row["vds_v"]) == vds:
                lengths.append(float(row["l_segment_um"]))
                gms.append(float(row["gm_s"]))
    order = np.argsort(lengths)
    return np.array(lengths)[order], np.array(gms)[order]


def unit_gate_cap(path):
    """Gate capacitance of the 8 x 20 um unit stack."""
    with open(path) as handle:
        rows = csv.DictReader(line for line in handle if not line.startswith("#"))
        for row in rows:
            if float(row["w_um"]) == W_UNIT_UM:
                return float(row["cgate_f"])
    raise ValueError(f"{path}: no {W_UNIT_UM} um row")


class Strings:
    """The unit string's gm and gate capacitance against segments and segment length."""

    def __init__(self, tables):
        self.lengths, self.gms = length_table(os.path.join(tables, "triode_length_lvt_tt.csv"))
        self.cap = unit_gate_cap(os.path.join(tables, "gate_cap_lvt_tt.csv"))

    def gm(self, segments, length):
        if not self.lengths[0] <= length <= self.lengths[-1]:
            raise ValueError(f"segment length {length} um is outside the table")
        return float(np.interp(length, self.lengths, self.gms)) * UNIT_SEGMENTS / segments

    def gate(self, segments, length):
        return self.cap * segments * length / (UNIT_SEGMENTS * SEGMENT_MAX_UM)

    def g(self, strings, segments_a, segments_c, length):
        """G per output side: A is 2 x strings, C strings, both of the given segments."""
        return strings * (2 * self.gm(segments_a, length) - self.gm(segments_c, length)) / 2

    def fit(self, g_target, strings, segments_a, segments_c):
        """Segment length on the grid for a G, or ValueError outside 16 to 20 um."""
        def error(length):
            return self.g(strings, segments_a, segments_c, length) - g_target

        if error(SEGMENT_MIN_UM) * error(SEGMENT_MAX_UM) > 0:
            raise ValueError(f"G = {g_target:.3e} needs segments outside "
                             f"{SEGMENT_MIN_UM:g} to {SEGMENT_MAX_UM:g} um")
        length = optimize.brentq(error, SEGMENT_MIN_UM, SEGMENT_MAX_UM)
        length = round(length / SEGMENT_GRID_UM) * SEGMENT_GRID_UM
        return min(max(length, SEGMENT_MIN_UM), SEGMENT_MAX_UM)


def size_unit(g_target, strings_model):
    """Strings, segments and segment length of a delta = 1 cell."""
    unit = strings_model.g(1, UNIT_SEGMENTS, UNIT_SEGMENTS, SEGMENT_MAX_UM)
    # parallel strings only past twice the unit, to keep the gates' share of each node down
    strings = max(1, int(math.floor(g_target / unit + 1e-9)))
    # total string length at 20 um segments, then the fewest segments that reach it
    length = UNIT_SEGMENTS * SEGMENT_MAX_UM * strings * unit / g_target
    segments = int(math.ceil(length / SEGMENT_MAX_UM - 1e-9))
    return strings, segments, segments, strings_model.fit(g_target, strings, segments, segments)


def size_small_delta(g_target, strings_model):
    segments_a, segments_c = SMALL_DELTA_SEGMENTS
    length = strings_model.fit(g_target, SMALL_DELTA_STRINGS, segments_a, segments_c)
    return SMALL_DELTA_STRINGS, segments_a, segments_c, length


def cells_of(theta):
    """Every cell: name, coefficient, the node it reads and the node it writes."""
    alpha = theta[:5]
    cells = []
    for k in range(5):
        cells.append((f"alpha{k + 1}f", alpha[k], f"x{k + 1}", f"x{k + 2}", +1))
        cells.append((f"alpha{k + 1}b", alpha[k], f"x{k + 2}", f"x{k + 1}", -1))
    cells.append(("d", theta[5], "x6", "x6", -1))
    cells.append(("b2", abs(theta[6]), "in", "x2", int(np.sign(theta[6]))))
    cells.append(("b4", abs(theta[7]), "in", "x4", int(np.sign(theta[7]))))
    return cells


def node_capacitance(theta, k, g_unit_min, g_small_min, cn=CN_F):
    """Design Cn of each node: the base value, raised until every cell that
    writes the node can be drawn with its longest strings."""
    design = list(cn)
    for name, coefficient, _, writes, _ in cells_of(theta):
        least = g_small_min if name in SMALL_DELTA else g_unit_min
        n = int(writes[1]) - 1
        design[n] = max(design[n], least / (coefficient * k))
    return design


def size_filter(theta, tables, fc=FC_DESIGN_HZ, cn=CN_F):
    """Cell strings and node capacitors; a cell's G follows the node it writes."""
    model = Strings(tables)
    k = 2 * math.pi * fc / hs.W_PEAK
    g_unit_min = model.g(1, UNIT_SEGMENTS, UNIT_SEGMENTS, SEGMENT_MAX_UM)
    g_small_min = model.g(SMALL_DELTA_STRINGS, *SMALL_DELTA_SEGMENTS, SEGMENT_MAX_UM)
    design = node_capacitance(theta, k, g_unit_min, g_small_min, cn)

    sized = []
    for name, coefficient, reads, writes, sign in cells_of(theta):
        g_target = coefficient * k * design[int(writes[1]) - 1]
        if name in SMALL_DELTA:
            strings, segments_a, segments_c, length = size_small_delta(g_target, model)
        else:
            strings, segments_a, segments_c, length = size_unit(g_target, model)
        gate = strings * (2 * model.gate(segments_a, length) + model.gate(segments_c, length))
        sized.append(dict(name=name, coefficient=coefficient, reads=reads, writes=writes,
                          sign=sign, g_target=g_target,
                          g=model.g(strings, segments_a, segments_c, length),
                          strings=strings, segments_a=segments_a, segments_c=segments_c,
                          length=length, delta=2 * segments_c / segments_a - 1,
                          gate_per_side=gate))

    g_replica = REPLICA_UNITS / (REPLICA_N_30 * R1_SHARE * R1_OHM)
    g_string = model.gm(REPLICA_SEGMENTS, REPLICA_SEGMENT_UM)
    sized.append(dict(name="replica", coefficient=0.0, reads="ibias", writes="servo", sign=+1,
                      g_target=g_replica,
                      g=(REPLICA_STRINGS_A - REPLICA_STRINGS_C) * g_string / 2,
                      strings=REPLICA_STRINGS_C, segments_a=REPLICA_SEGMENTS,
                      segments_c=REPLICA_SEGMENTS, length=REPLICA_SEGMENT_UM,
                      delta=REPLICA_STRINGS_A / REPLICA_STRINGS_C - 1, gate_per_side=0.0))

    nodes = []
    for n in range(1, 7):
        node = f"x{n}"
        gate = sum(c["gate_per_side"] for c in sized if c["reads"] == node)
        load = CMFB_MIM_F + CMFB_GATE_F + WIRE_F + (LOAD_F if n == 6 else 0.0)
        total = design[n - 1] * SPEED_FACTOR
        mim = total - (gate + load) / 2
        side = snap(math.sqrt(mim / 2e-15))
        # the cmfb lead capacitors are MIM too, so they track R1 C like the node's own
        mim_share = (mim + CMFB_MIM_F / 2) / total
        nodes.append(dict(node=node, cn_design=design[n - 1], cn=total, gate_per_side=gate,
                          load_per_side=load, mim=mim, mim_side_um=side,
                          gate_share=(gate + load) / 2 / total, mim_share=mim_share))
    return k, sized, nodes


def snap(w, grid=0.005):
    return round(w / grid) * grid


def string_netlist(name, gate, drain, segments, length):
    """One input string, source at vdd, drain first in the chain's node names."""
    w = W_UNIT_UM
    junctions = f"ad={0.29 * w:.6g} as={0.29 * w:.6g} pd={2 * (w + 0.29):.6g} ps={2 * (w + 0.29):.6g}"
    nodes = ["vdd"] + [f"{name}_{i}" for i in range(1, segments)] + [drain]
    return "".join(f"x{name}_{i + 1} {nodes[i + 1]} {gate} {nodes[i]} vdd sky130_fd_pr__pfet_01v8_lvt "
                   f"w={w:.3f} l={length:.2f} {junctions}\n" for i in range(segments))


def cell_netlist(name, strings, segments_a, segments_c, length):
    """A Delta-gm cell: A and B 2 x strings, C and D strings, on the shared drains.

    The strings are a subcircuit of their own and the cell ties M4's gates to
    the second-stage outputs, so that a bench can build the cell from the same
    two parts with its loop probe between them.
    """
    chains = []
    for i in range(1, 2 * strings + 1):
        chains += [(f"a{i}", "inp", "p", segments_a), (f"b{i}", "inn", "n", segments_a)]
    for i in range(1, strings + 1):
        chains += [(f"c{i}", "inn", "p", segments_c), (f"d{i}", "inp", "n", segments_c)]
    lines = [f"\n.subckt strings_{name} inp inn p n vdd\n"]
    lines += [string_netlist(*chain, length) for chain in chains]
    lines.append(f".ends strings_{name}\n")
    lines.append(f"\n.subckt string_{name} drain gate vdd\n")
    lines.append(string_netlist("c", "gate", "drain", segments_c, length))
    lines.append(f".ends string_{name}\n")
    lines.append(f"\n.subckt deltagm_{name} inp inn outp outn vc vbp vbn vbnc vcmfb vdd vddr vss\n")
    lines.append(f"xstrings inp inn p n vdd strings_{name}\n")
    lines.append("xdrains p n outp outn gp gn gp gn vc vbp vbn vbnc vcmfb vdd vddr vss deltagm\n")
    lines.append(f".ends deltagm_{name}\n")
    return "".join(lines)


def write_outputs(theta, error, k, sized, nodes, table_path, spice_path):
    with open(table_path, "w") as handle:
        handle.write("# generated by aal/synth.py from H(s) and tables/; do not edit\n")
        handle.write(f"# sparse ladder L2 error {100 * error:.2f} %, peak at {hs.W_PEAK} rad/s, "
                     f"k = {k:.2f} 1/s for {FC_DESIGN_HZ} Hz\n")
        handle.write("kind,name,coefficient,reads,writes,sign,g_na_per_v,g_target_na_per_v,"
                     "strings,segments_a,segments_c,segment_um,delta,gate_per_side_pf,cn_pf,mim_pf,mim_side_um,gate_share,"
                     "other_per_side_pf,mim_share\n")
        for c in sized:
            handle.write(f"cell,{c['name']},{c['coefficient']:.4f},{c['reads']},{c['writes']},"
                         f"{c['sign']:+d},{c['g'] * 1e9:.4f},{c['g_target'] * 1e9:.4f},"
                         f"{c['strings']},{c['segments_a']},{c['segments_c']},{c['length']:.2f},{c['delta']:.4f},"
                         f"{c['gate_per_side'] * 1e12:.4f},,,,,,\n")
        for n in nodes:
            handle.write(f"node,{n['node']},,,,,,,,,,{n['gate_per_side'] * 1e12:.4f},"
                         f"{n['cn'] * 1e12:.4f},{n['mim'] * 1e12:.4f},{n['mim_side_um']:.2f},"
                         f"{n['gate_share']:.4f},{n['load_per_side'] * 1e12:.4f},"
                         f"{n['mim_share']:.4f}\n")

    with open(spice_path, "w") as handle:
        handle.write("* generated by aal/synth.py from H(s) and tables/; do not edit\n")
        handle.write(f"* Delta-gm input strings of {W_UNIT_UM:g} um: parallel strings of C, segments of A and C, "
                     "segment length (um); node capacitor sides (um)\n")
        for c in sized:
            handle.write(f".param parallel_{c['name']}={c['strings']} segments_a_{c['name']}={c['segments_a']} "
                         f"segments_c_{c['name']}={c['segments_c']} segment_{c['name']}={c['length']:.2f}\n")
        for n in nodes:
            handle.write(f".param mim_{n['node']}={n['mim_side_um']:.2f}\n")
        for c in sized:
            if c["name"] != "replica":
                handle.write(cell_netlist(c["name"], c["strings"], c["segments_a"],
                                          c["segments_c"], c["length"]))


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--tables", default="tables")
    parser.add_argument("--table-out", default="tables/ladder.csv")
    parser.add_argument("--spice-out", default="cells/ladder_sizes.spice")
    args = parser.parse_args()

    theta, error, _ = fit_sparse()
    k, sized, nodes = size_filter(theta, args.tables)
    write_outputs(theta, error, k, sized, nodes, args.table_out, args.spice_out)
    print(f"L2 error of the sparse ladder: {100 * error:.2f} %")
    print(" ".join(f"{n}={v:.3f}" for n, v in zip(NAMES, theta)))


if __name__ == "__main__":
    main()
