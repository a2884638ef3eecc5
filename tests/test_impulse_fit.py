import math
import os
import subprocess
import sys
from pathlib import Path

# one BLAS thread, as in the script itself
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402
import pytest  # noqa: E402
from scipy import signal  # noqa: E402

from aal import hs, impulse_fit  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
K30 = impulse_fit.EXPECTED_SCALE["30"]
K120 = impulse_fit.EXPECTED_SCALE["120"]
RECORD = {"30": (0.1, 40e-6), "120": (0.03, 10e-6)}


def pulse(t, start=1e-3, width=1e-3, edge=10e-6, height=0.1):
    rise = np.clip((t - start) / edge, 0, 1)
    fall = np.clip((t - start - width) / edge, 0, 1)
    return height * (rise - fall)


def record(name, k=None, gain=1.0, shape=None):
    """Pulse record with the output of g * H(s / k), or of another shape."""
    length, step = RECORD[name]
    t = np.arange(0, length + step / 2, step)
    u = pulse(t)
    if shape is None:
        y = hs.response(t, u, k=k or impulse_fit.EXPECTED_SCALE[name], gain=gain)
    else:
        _, y, _ = signal.lsim(shape, u, t)
    return t, u + 1.2, y + 0.01


def write(path, t, u, y):
    rows = np.column_stack([t, u, t, y])
    np.savetxt(path, rows, fmt="%.8e")
    return path


def bandpass(k):
    """Second-order bandpass centred where H(s / k) peaks."""
    w0 = hs.W_PEAK * k
    return [w0 / 2, 0], [1, w0 / 2, w0 * w0]


def run_main(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    impulse_fit.main()
    captured = capsys.readouterr()
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in captured.out.splitlines()}
    return figures, captured.err


# fits of known records

def test_exact_response():
    k, gain, error = impulse_fit.fit(*record("30"), K30)
    assert error < 0.5
    assert k == pytest.approx(K30, rel=5e-3)
    assert gain == pytest.approx(1.0, rel=5e-3)


def test_uneven_time_steps():
    fine = np.arange(0, 0.03, 2e-6)
    y_fine = hs.response(fine, pulse(fine), k=K120)
    rng = np.random.default_rng(7)
    t = np.cumsum(rng.uniform(3e-6, 40e-6, 3000))
    t = np.concatenate([[0.0], t[t < 0.0299]])
    k, gain, error = impulse_fit.fit(t, pulse(t), np.interp(t, fine, y_fine), K120)
    assert error < 0.5
    assert k == pytest.approx(K120, rel=5e-3)


@pytest.mark.parametrize("factor", [1.3, 0.6])
def test_time_scaled(factor):
    k, gain, error = impulse_fit.fit(*record("120", k=factor * K120), K120)
    assert error < 0.5
    assert k == pytest.approx(factor * K120, rel=5e-3)


def test_gain_of_two():
    k, gain, error = impulse_fit.fit(*record("30", gain=2.0), K30)
    assert gain == pytest.approx(2.0, rel=5e-3)
    assert error < 0.5


def test_inverted_output(tmp_path, monkeypatch, capsys):
    write(tmp_path / "impulse_30.txt", *record("30", gain=-1.0))
    write(tmp_path / "impulse_120.txt", *record("120"))
    figures, err = run_main(tmp_path, monkeypatch, capsys)
    assert figures["l2_error_30_pct"] > 150
    assert figures["l2_error_120_pct"] < 0.5
    assert figures["l2_error_pct"] == figures["l2_error_30_pct"]


def test_wrong_shape():
    _, _, error = impulse_fit.fit(*record("30", shape=bandpass(K30)), K30)
    assert error > 15


# worse of the two ranges

@pytest.mark.parametrize("bad", ["30", "120"])
def test_worse_range(bad, tmp_path, monkeypatch, capsys):
    for name in ("30", "120"):
        k = impulse_fit.EXPECTED_SCALE[name]
        shape = bandpass(k) if name == bad else None
        write(tmp_path / f"impulse_{name}.txt", *record(name, shape=shape))
    figures, _ = run_main(tmp_path, monkeypatch, capsys)
    good = "120" if bad == "30" else "30"
    assert figures[f"l2_error_{bad}_pct"] > 15
    assert figures[f"l2_error_{good}_pct"] < 0.5
    assert figures["l2_error_pct"] == figures[f"l2_error_{bad}_pct"]


def test_output_lines(tmp_path, monkeypatch, capsys):
    for name in ("30", "120"):
        write(tmp_path / f"impulse_{name}.txt", *record(name))
    figures, _ = run_main(tmp_path, monkeypatch, capsys)
    assert list(figures) == [
        "l2_error_30_pct", "l2_error_120_pct", "scale_30_per_s", "scale_120_per_s",
        "gain_30", "gain_120", "l2_error_pct",
    ]
    assert figures["scale_30_per_s"] == pytest.approx(130.1, rel=2e-3)
    assert figures["scale_120_per_s"] == pytest.approx(520.3, rel=2e-3)


# broken records

def garbled(path):
    lines = path.read_text().splitlines()
    lines[40] = "time v(inp_pin)-v(inn_pin) time v(outp)-v(outn)"
    path.write_text("\n".join(lines) + "\n")


def truncated(path):
    text = path.read_text()
    path.write_text(text[: len(text) // 3 - 20])


def short(path):
    path.write_text("\n".join(path.read_text().splitlines()[:20]) + "\n")


def with_nan(path):
    lines = path.read_text().splitlines()
    fields = lines[100].split()
    fields[3] = "nan"
    lines[100] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


def three_columns(path):
    rows = np.loadtxt(path)
    np.savetxt(path, rows[:, [0, 1, 3]], fmt="%.8e")


def empty(path):
    path.write_text("")


def missing(path):
    path.unlink()


@pytest.mark.parametrize("damage", [garbled, truncated, short, with_nan, three_columns, empty, missing])
def test_broken_record(damage, tmp_path, monkeypatch, capsys):
    for name in ("30", "120"):
        write(tmp_path / f"impulse_{name}.txt", *record(name))
    damage(tmp_path / "impulse_120.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as exit_info:
        impulse_fit.main()
    assert exit_info.value.code not in (0, None)
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "impulse_fit" in str(exit_info.value.code)


def test_command_line_missing_file(tmp_path):
    result = subprocess.run(
        [sys.executable, "-m", "aal.impulse_fit"],
        cwd=ROOT,
        env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"},
        capture_output=True,
        text=True,
        check=False,
    )
    assert result.returncode != 0
    assert result.stdout == ""
    assert "impulse_30.txt" in result.stderr


def test_flat_output(tmp_path, monkeypatch, capsys):
    t, u, _ = record("120")
    write(tmp_path / "impulse_30.txt", *record("30"))
    write(tmp_path / "impulse_120.txt", t, u, np.full_like(t, 0.9))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as exit_info:
        impulse_fit.main()
    assert "impulse_120.txt" in str(exit_info.value.code)
    assert capsys.readouterr().out == ""


def test_flat_input():
    t = np.linspace(0, 0.1, 1000)
    with pytest.raises(impulse_fit.RecordError):
        impulse_fit.fit(t, np.zeros_like(t), np.zeros_like(t), K30)


def test_expected_scales():
    assert K30 == pytest.approx(130.1, abs=0.1)
    assert K120 == pytest.approx(520.3, abs=0.1)
    assert math.isclose(K120 / K30, 4.0)
