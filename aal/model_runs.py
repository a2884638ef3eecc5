"""Runs of the Verilog-A model outside CI: distortion, an electrogram-like pulse train and range changes."""

import argparse
import json
import math
import os
import shutil
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from aal import impulse_fit, model  # noqa: E402

ROOT = model.ROOT
EGM_CASE = ROOT / "tests" / "cases" / "egm_pulse_train.txt"
THD_DECK = ROOT / "benches" / "model_thd.sp"
PULSES_DECK = ROOT / "benches" / "model_pulses.sp"
RANGE_CHANGE_DECK = ROOT / "benches" / "model_range_change.sp"

# as in benches/model_thd.sp
AMPLITUDES_VPP = ("0.02", "0.05", "0.1", "0.15", "0.2", "0.3")
TONES_HZ = {"30": 30.0, "120": 120.0}
ANALYSED_PERIODS = 2
HARMONICS = range(2, 11)

# electrogram-like input: every beat an atrial deflection, a biphasic
# ventricular deflection and a slow repolarisation wave, on a wandering baseline
EGM_SEED = 1
EGM_SECONDS = 10.0
EGM_STEP_S = 1e-3
EGM_RR_S = 0.8
EGM_RR_SPREAD = 0.05
EGM_ECTOPIC_BEAT = 7


class RunError(RuntimeError):
    """A model run that gave no usable record."""


# input case

def gaussian(t, centre, width):
    return np.exp(-0.5 * ((t - centre) / width) ** 2)


def derivative_of_gaussian(t, centre, width):
    """Biphasic pulse with a peak of 1."""
    x = (t - centre) / width
    return -x * np.exp(0.5 - 0.5 * x * x)


def electrogram(seed=EGM_SEED, seconds=EGM_SECONDS, step=EGM_STEP_S):
    """Time and differential input (V) of the synthetic pulse train.

    The amplitudes are scaled to the filter's input range: ventricular
    deflections of 120 mVpp, one wider ectopic beat of 200 mVpp.
    """
    rng = np.random.default_rng(seed)
    t = np.arange(0.0, seconds + step / 2, step)
    u = 0.005 * np.sin(2 * math.pi * 0.3 * t)
    beat, number = 0.3, 0
    while beat < seconds - 0.4:
        if number == EGM_ECTOPIC_BEAT:
            u += 0.1 * derivative_of_gaussian(t, beat, 0.012)
            u += 0.012 * gaussian(t, beat + 0.32, 0.05)
        else:
            u += 0.01 * derivative_of_gaussian(t, beat - 0.16, 0.008)
            u += 0.06 * derivative_of_gaussian(t, beat, 0.005)
            u += 0.008 * gaussian(t, beat + 0.3, 0.04)
        beat += EGM_RR_S * (1 + EGM_RR_SPREAD * rng.standard_normal())
        number += 1
    return t, u


def write_electrogram(path=EGM_CASE):
    t, u = electrogram()
    header = (f"electrogram-like pulse train, written by python3 -m aal.model_runs egm (seed {EGM_SEED}); "
              "time (s), input (V)")
    np.savetxt(path, np.column_stack([t, u]), fmt="%.6e", header=header)


# setup

def prepare(out, parameters, osdi):
    """Copy the parameters, the compiled model and the input case into out; return the supply voltage."""
    out.mkdir(parents=True, exist_ok=True)
    parameters = Path(parameters)
    for source in (parameters, Path(osdi), EGM_CASE):
        if not source.is_file():
            raise RunError(f"{source} is missing")
    shutil.copy(parameters, out / "model_parameters.spice")
    shutil.copy(osdi, out / "aalwaveletfilter.osdi")
    shutil.copy(EGM_CASE, out / EGM_CASE.name)
    facts = json.loads(parameters.with_suffix(".json").read_text())
    return facts["corner"], facts["vdd"]


def run(out, deck, name, vdd):
    try:
        model.run_deck(model.model_deck(deck, "aalwaveletfilter.osdi", "model_parameters.spice", vdd), name, out)
    except model.ModelError as error:
        raise RunError(str(error)) from None


def read_columns(path, columns):
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path.name} is missing")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != columns or len(data) < 10 or not np.all(np.isfinite(data)):
        raise RunError(f"{path.name}: not a record of {columns} columns")
    return data


# distortion

def thd_db(t, y, tone):
    """THD of the last analysed periods, harmonics 2 to 10, from an even grid."""
    period = 1 / tone
    keep = t >= t[-1] - ANALYSED_PERIODS * period * (1 + 1e-9)
    t, y = t[keep], y[keep]
    count = int(round(ANALYSED_PERIODS * period / np.median(np.diff(t))))
    t, y = t[-count:], y[-count:]
    spectrum = np.abs(np.fft.rfft(y - y.mean())) / count
    fundamental = spectrum[ANALYSED_PERIODS]
    harmonics = [spectrum[ANALYSED_PERIODS * n] for n in HARMONICS if ANALYSED_PERIODS * n < len(spectrum)]
    if fundamental == 0:
        raise RunError("the output carries no tone")
    return 20 * math.log10(math.sqrt(sum(h * h for h in harmonics)) / fundamental)


def thd_run(out, vdd):
    run(out, THD_DECK, "model_thd", vdd)
    table = {}
    for name, tone in TONES_HZ.items():
        for amplitude in AMPLITUDES_VPP:
            data = read_columns(out / f"model_thd_{name}_{amplitude}.txt", 2)
            table[(name, amplitude)] = thd_db(data[:, 0], data[:, 1], tone)
    return table


def thd_plot(table, corner, path):
    fig, axis = plt.subplots(figsize=(5, 3.2))
    for name in TONES_HZ:
        axis.plot([1e3 * float(a) for a in AMPLITUDES_VPP], [table[(name, a)] for a in AMPLITUDES_VPP], "o-",
                  label=f"{name} Hz range, {TONES_HZ[name]:g} Hz tone")
    axis.set_xlabel("input (mVpp)")
    axis.set_ylabel("THD (dB)")
    axis.set_title(f"Verilog-A model, {corner}, make model_thd", fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(path, dpi=80)


# pulse train

def pulses_run(out, vdd):
    run(out, PULSES_DECK, "model_pulses", vdd)
    figures = {}
    for name in TONES_HZ:
        record = impulse_fit.read_record(out / f"model_pulses_{name}.txt")
        k, gain, error = impulse_fit.fit(*record, impulse_fit.EXPECTED_SCALE[name])
        figures[name] = {"l2_error_pct": error, "scale_per_s": k, "gain": gain,
                         "peak_mv": 1e3 * float(np.max(np.abs(record[2] - record[2][0])))}
    return figures


def pulses_plot(out, figures, corner, path):
    fig, axes = plt.subplots(3, 1, figsize=(8, 6), sharex=True)
    t, u, _ = impulse_fit.read_record(out / "model_pulses_30.txt")
    axes[0].plot(t, 1e3 * u, lw=0.7)
    axes[0].set_ylabel("input (mV)")
    axes[0].set_title(f"Verilog-A model, {corner}, make model_pulses", fontsize=9)
    for axis, name in zip(axes[1:], TONES_HZ):
        t, _, y = impulse_fit.read_record(out / f"model_pulses_{name}.txt")
        axis.plot(t, 1e3 * (y - y[0]), lw=0.7)
        axis.set_ylabel(f"{name} Hz range (mV)")
        axis.text(0.01, 0.9, f"L2 error against H(s) {figures[name]['l2_error_pct']:.1f} %",
                  transform=axis.transAxes, fontsize=8)
    axes[-1].set_xlabel("time (s)")
    for axis in axes:
        axis.grid(True, alpha=0.3)
    fig.tight_layout()
    fig.savefig(path, dpi=80)


# range change

def range_change_run(out, vdd):
    run(out, RANGE_CHANGE_DECK, "model_range_change", vdd)
    data = read_columns(out / "model_range_change.txt", 6)
    t, u, y, level = data[:, 0], data[:, 1], data[:, 3], data[:, 5]
    figures = {}
    for label, start, stop in (("30_before", 0.0, 1.0), ("120", 1.0, 2.0), ("30_after", 2.0, 3.0)):
        window = (t >= start) & (t < stop)
        figures[f"peak_{label}_mv"] = 1e3 * float(np.max(np.abs(y[window] - y[0])))
    figures["range_high_v"] = float(np.max(level))
    return figures, (t, u, y, level)


def range_change_plot(record, corner, path):
    t, u, y, level = record
    fig, axes = plt.subplots(3, 1, figsize=(8, 5), sharex=True)
    axes[0].plot(t, 1e3 * u, lw=0.7)
    axes[0].set_ylabel("input (mV)")
    axes[0].set_title(f"Verilog-A model, {corner}, make model_range_change", fontsize=9)
    axes[1].plot(t, level, lw=0.7)
    axes[1].set_ylabel("range (V)")
    axes[2].plot(t, 1e3 * (y - y[0]), lw=0.7)
    axes[2].set_ylabel("output (mV)")
    axes[2].set_xlabel("time (s)")
    for axis in axes:
        axis.grid(True, alpha=0.3)
    fig.tight_layout()
    fig.savefig(path, dpi=80)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("what", choices=["thd", "pulses", "range_change", "egm"])
    parser.add_argument("--parameters", help="model_parameters.spice of a run of the bench 'model'")
    parser.add_argument("--osdi", default="build/model/aalwaveletfilter.osdi")
    parser.add_argument("--out", default="build/model_runs")
    args = parser.parse_args()

    if args.what == "egm":
        write_electrogram()
        return 0
    if not args.parameters:
        parser.error("--parameters is needed")

    out = Path(args.out) / args.what
    try:
        corner, vdd = prepare(out, args.parameters, args.osdi)
        if args.what == "thd":
            table = thd_run(out, vdd)
            for (name, amplitude), value in table.items():
                print(f"thd_{name}_{1000 * float(amplitude):g}mvpp_db = {value:.2f}")
            thd_plot(table, corner, out / "model_thd.png")
        elif args.what == "pulses":
            figures = pulses_run(out, vdd)
            for name, values in figures.items():
                for key, value in values.items():
                    print(f"pulses_{name}_{key} = {value:.4g}")
            pulses_plot(out, figures, corner, out / "model_pulses.png")
        else:
            figures, record = range_change_run(out, vdd)
            for key, value in figures.items():
                print(f"range_change_{key} = {value:.4g}")
            range_change_plot(record, corner, out / "model_range_change.png")
    except (RunError, impulse_fit.RecordError) as error:
        sys.exit(f"model_runs: {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
