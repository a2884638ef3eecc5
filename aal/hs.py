"""The gauss1 wavelet transfer function H(s) that the filter realises."""

import numpy as np
from scipy import signal

# L2 approximation of the first derivative of a Gaussian, from the
# triode-transconductor wavelet filter paper, Section 3.1, equation (11)
NUM = np.array([0.16, -8.32, 6.64, -139.0, 0.0])
DEN = np.array([1.0, 5.9, 30.5, 83.1, 163.0, 176.0, 93.3])

# H(s) peaks here, so a filter of time scale k has its centre at k * W_PEAK
W_PEAK = 1.449


def peak_frequency(num=NUM, den=DEN):
    """Frequency in rad/s where |H(jw)| is largest."""
    w = np.logspace(-1, 1.5, 20001)
    _, h = signal.freqs(num, den, worN=w)
    i = int(np.argmax(np.abs(h)))
    return float(w[i])


def scaled(k, num=NUM, den=DEN):
    """H(s / k): the same response running k times faster."""
    n = len(den) - 1
    num_k = np.array([c * k ** (n - (len(num) - 1 - i)) for i, c in enumerate(num)])
    den_k = np.array([c * k ** (n - (len(den) - 1 - i)) for i, c in enumerate(den)])
    return num_k / den_k[0], den_k / den_k[0]


def response(t, u, k=1.0, gain=1.0):
    """Output of gain * H(s / k) for input samples u at times t (from rest)."""
    num_k, den_k = scaled(k)
    _, y, _ = signal.lsim((num_k, den_k), u, t)
    return gain * y
