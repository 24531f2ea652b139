import math

import numpy as np
from scipy import signal

from kutla.lf7.size import PAPER_D


def denominator(fc):
    """D(s) of the leap-frog filter paper, Section III, with s scaled by 2 pi fc, highest power first."""
    scale = 2 * math.pi * fc
    return np.array([float(c) / scale**k for k, c in enumerate(PAPER_D)][::-1])


def numerator(output, fc, weights=None, taus=None):
    """N(s) of one output, highest power first.

    lp is 1. out is s^2 - 1 with the ideal weights (weights None), or, for weights
    (w5, w7) of the paths from n5 and n7, w5 tau6 tau7 s^2 + (w5 + w7), which needs
    tau6 and tau7 of the netlisted chain.
    """
    scale = 2 * math.pi * fc
    if output == "lp":
        return np.array([1.0])
    if output != "out":
        raise ValueError(f"reference: no output {output!r}, only lp and out")
    if weights is None:
        return np.array([1 / scale**2, 0.0, -1.0])
    if taus is None:
        raise ValueError("reference: weights of out need tau6 and tau7")
    w5, w7 = weights
    return np.array([w5 * taus[5] * taus[6] / scale**2, 0.0, w5 + w7])


def model(output, fc, weights=None, taus=None):
    return signal.TransferFunction(numerator(output, fc, weights, taus), denominator(fc))


def response(system, frequency):
    """Magnitude in dB and group delay in seconds at the given frequencies in Hz.

    The group delay is the closed form -Re(N'/N - D'/D) at s = j omega.
    """
    frequency = np.asarray(frequency, dtype=float)
    s = 2j * math.pi * frequency
    num, den = np.asarray(system.num, dtype=float), np.asarray(system.den, dtype=float)
    _, values = signal.freqs(num, den, worN=2 * math.pi * frequency)
    delay = -np.real(np.polyval(np.polyder(num), s) / np.polyval(num, s)
                     - np.polyval(np.polyder(den), s) / np.polyval(den, s))
    return 20 * np.log10(np.abs(values)), delay
