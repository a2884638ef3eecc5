"""Best-fit time scale, gain and L2 error of the impulse-bench records against H(s)."""

import math
import os
import sys
from pathlib import Path

# One BLAS thread: the matrices are 6 x 6, and threads only contend with the simulations running beside us
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402
from scipy import optimize  # noqa: E402

from aal import hs  # noqa: E402

# Record format: ngspice `wrdata FILE v(inp_pin)-v(inn_pin) v(outp)-v(outn)` with wr_vecnames and wr_singlescale unset, so every line holds exactly four numbers (time, input, time, output) and there is no header.
COLUMNS = 4
MIN_POINTS = 50
MIN_GRID = 2000
MAX_GRID = 20000

EXPECTED_SCALE = {
    "30": 2 * math.pi * 30 / hs.W_PEAK,
    "120": 2 * math.pi * 120 / hs.W_PEAK,
}
SEARCH_SPAN = (0.3, 3.0)
GRID_STEPS = 31
REFINE_ITERATIONS = 60


class RecordError(ValueError):
    """A record that cannot be fitted."""


def read_record(path):
    """Time, input and output of one wrdata file, checked."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: file is missing")
    rows = []
    with path.open() as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != COLUMNS:
                raise RecordError(f"{path}:{number}: expected {COLUMNS} columns, found {len(fields)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise RecordError(f"{path}:{number}: non-numeric data (is wr_vecnames set?)") from None
            if not all(math.isfinite(value) for value in values):
                raise RecordError(f"{path}:{number}: non-finite value")
            rows.append(values)
    if not rows:
        raise RecordError(f"{path}: file is empty")
    data = np.array(rows)
    if len(data) < MIN_POINTS:
        raise RecordError(f"{path}: only {len(data)} points, at least {MIN_POINTS} needed")

    t, u, t_out, y = data.T
    if not np.allclose(t, t_out, rtol=1e-9, atol=1e-15):
        raise RecordError(f"{path}: the two time columns differ")
    steps = np.diff(t)
    if np.any(steps < 0):
        raise RecordError(f"{path}: time is not increasing")

    # ngspice can repeat a time point at a breakpoint; keep the later sample
    keep = np.append(steps > 0, True)
    t, u, y = t[keep], u[keep], y[keep]
    if len(t) < MIN_POINTS or t[-1] <= t[0]:
        raise RecordError(f"{path}: record is too short")
    return t, u, y


def uniform(t, u, y):
    """Resample onto an even grid, since lsim needs equal time steps."""
    steps = np.diff(t)
    if np.allclose(steps, steps[0], rtol=1e-6):
        return t - t[0], u, y
    count = int(np.clip((t[-1] - t[0]) / np.median(steps), MIN_GRID, MAX_GRID))
    grid = np.linspace(t[0], t[-1], count + 1)
    return grid - t[0], np.interp(grid, t, u), np.interp(grid, t, y)


def gain_and_residual(t, u, y, k):
    """Gain at time scale k and the residual norm.

    The gain is taken by magnitude, so an inverted output is compared with
    +H(s) and shows as an error near 200 % rather than hiding in the gain.
    """
    unit = hs.response(t, u, k=k)
    energy = float(np.dot(unit, unit))
    if energy == 0.0:
        raise RecordError("the model response is zero, so the input carries no pulse")
    gain = abs(float(np.dot(unit, y))) / energy
    return gain, float(np.linalg.norm(y - gain * unit)), unit


def fit(t, u, y, k_expected):
    """Time scale, gain and normalised L2 error in percent of g * H(s / k)."""
    t, u, y = uniform(np.asarray(t, float), np.asarray(u, float), np.asarray(y, float))
    u = u - u[0]
    y = y - y[0]
    if not np.any(u):
        raise RecordError("the input is flat")

    # coarse grid in log k
    logs = np.linspace(math.log(SEARCH_SPAN[0] * k_expected), math.log(SEARCH_SPAN[1] * k_expected), GRID_STEPS)
    residuals = [gain_and_residual(t, u, y, math.exp(x))[1] for x in logs]
    best = int(np.argmin(residuals))

    # bounded refinement between the neighbours of the best grid point
    low = logs[max(best - 1, 0)]
    high = logs[min(best + 1, GRID_STEPS - 1)]
    result = optimize.minimize_scalar(
        lambda x: gain_and_residual(t, u, y, math.exp(x))[1],
        bounds=(low, high),
        method="bounded",
        options={"maxiter": REFINE_ITERATIONS, "xatol": 1e-6},
    )
    x = result.x if result.fun <= residuals[best] else logs[best]

    k = math.exp(x)
    gain, residual, unit = gain_and_residual(t, u, y, k)
    fitted = np.linalg.norm(gain * unit)
    if fitted == 0.0:
        raise RecordError("the fitted gain is zero, so the output carries no pulse response")
    return k, gain, 100.0 * residual / fitted


def worse(errors):
    """The larger of the per-range errors."""
    return max(errors.values())


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ".")
    try:
        records = {name: read_record(folder / f"impulse_{name}.txt") for name in EXPECTED_SCALE}
    except RecordError as error:
        sys.exit(f"impulse_fit: {error}")

    figures = {}
    for name, record in records.items():
        try:
            figures[name] = fit(*record, EXPECTED_SCALE[name])
        except RecordError as error:
            sys.exit(f"impulse_fit: impulse_{name}.txt: {error}")

    errors = {name: figure[2] for name, figure in figures.items()}
    for name in EXPECTED_SCALE:
        print(f"l2_error_{name}_pct = {errors[name]:.4f}")
    for name in EXPECTED_SCALE:
        print(f"scale_{name}_per_s = {figures[name][0]:.4f}")
    for name in EXPECTED_SCALE:
        print(f"gain_{name} = {figures[name][1]:.6g}")
    print(f"l2_error_pct = {worse(errors):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
