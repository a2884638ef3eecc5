"""Datasheet plots from the records of a sign-off or bench run.

Run as `python3 -m aal.plots RESPONSE_FOLDER IMPULSE_FOLDER`, each a folder
of one corner's run of that bench. It writes doc/response.png,
doc/impulse.png and, from the GDS in build/gds, doc/layout.png.
"""

import argparse
import os
import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from aal import hs, impulse_fit  # noqa: E402

RANGES = ("30", "120")

# layers of the layout plot, (layer, datatype): colour, drawn bottom up
LAYOUT_LAYERS = [((64, 20), "#e8e0a0"), ((65, 20), "#4caf50"), ((66, 20), "#e53935"),
                 ((66, 13), "#8e24aa"), ((68, 20), "#1e88e5"), ((69, 20), "#90a4ae"),
                 ((89, 44), "#ff9800")]


def find(root, name):
    """The one record called name under root, or an error."""
    hits = sorted(Path(root).rglob(name))
    if not hits:
        sys.exit(f"plots: no {name} under {root}")
    return hits[0]


def response_plot(root, out):
    fig, axis = plt.subplots(figsize=(5, 3.2))
    for name in RANGES:
        data = np.loadtxt(find(root, f"response_{name}.txt"))
        axis.semilogx(data[:, 0], 20 * np.log10(data[:, 1]), label=f"{name} Hz range")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain (dB)")
    axis.set_ylim(-40, 5)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    fig.tight_layout()
    fig.savefig(out, dpi=80)


def impulse_plot(root, out):
    fig, axes = plt.subplots(1, 2, figsize=(8, 3.2))
    for axis, name in zip(axes, RANGES):
        t, u, y = impulse_fit.read_record(find(root, f"impulse_{name}.txt"))
        k, gain, error = impulse_fit.fit(t, u, y, impulse_fit.EXPECTED_SCALE[name])
        grid, u, y = impulse_fit.uniform(t, u, y)
        u, y = u - u[0], y - y[0]
        axis.plot(1e3 * grid, 1e3 * y, label="transistors")
        axis.plot(1e3 * grid, 1e3 * gain * hs.response(grid, u, k=k), "--", label="H(s), best fit")
        axis.set_title(f"{name} Hz range, L2 error {error:.1f} %")
        axis.set_xlabel("time (ms)")
        axis.set_ylabel("output (mV)")
        axis.grid(True, alpha=0.3)
        axis.legend()
    fig.tight_layout()
    fig.savefig(out, dpi=80)


def layout_plot(gds_dir, out):
    fig, axes = plt.subplots(1, 2, figsize=(8, 4))
    for axis, name in zip(axes, ("replica_cell", "replica_bias")):
        cell = gdstk.read_gds(os.path.join(gds_dir, f"{name}.gds")).top_level()[0]
        polygons = cell.get_polygons()
        for (layer, datatype), colour in LAYOUT_LAYERS:
            for polygon in polygons:
                if polygon.layer == layer and polygon.datatype == datatype:
                    axis.fill(*polygon.points.T, color=colour, alpha=0.6, linewidth=0)
        (x0, y0), (x1, y1) = cell.bounding_box()
        axis.set_title(f"{name}, {x1 - x0:.0f} x {y1 - y0:.0f} um")
        axis.set_aspect("equal")
        axis.set_xlabel("um")
    fig.tight_layout()
    fig.savefig(out, dpi=80)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("response", help="folder with response_30.txt and response_120.txt")
    parser.add_argument("impulse", help="folder with impulse_30.txt and impulse_120.txt")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)
    response_plot(args.response, os.path.join(args.out, "response.png"))
    impulse_plot(args.impulse, os.path.join(args.out, "impulse.png"))
    layout_plot(args.gds, os.path.join(args.out, "layout.png"))


if __name__ == "__main__":
    main()
