import math

import numpy as np
import pytest
from scipy import signal

from kutla.lf7 import reference
from kutla.lf7.size import match_d

FC = 50e6


def test_scaled_to_fc():
    system = reference.model("lp", FC)
    magnitude, _ = reference.response(system, [1.0, FC])
    assert magnitude[0] == pytest.approx(0, abs=1e-9)
    assert magnitude[1] == pytest.approx(-10 * math.log10(2), abs=0.001)


def test_zeros_of_out():
    assert sorted(np.roots(reference.numerator("out", 1 / (2 * math.pi))).real) == pytest.approx([-1, 1])
    netlisted = reference.numerator("out", 1 / (2 * math.pi), (2, -5), match_d())
    assert sorted(np.roots(netlisted).real) == pytest.approx([-0.996899, 0.996899], abs=1e-6)


@pytest.mark.parametrize("output", ["lp", "out"])
def test_group_delay_against_the_phase_slope(output):
    # Second calculation: the slope of scipy's own phase over a 1e-6 relative step.
    system = reference.model(output, FC)
    frequency = np.array([0.1, 0.576, 1.0, 1.5]) * FC
    _, delay = reference.response(system, frequency)
    step = 1e-6
    _, upper = signal.freqs(system.num, system.den, worN=2 * math.pi * frequency * (1 + step))
    _, lower = signal.freqs(system.num, system.den, worN=2 * math.pi * frequency * (1 - step))
    slope = -np.angle(upper / lower) / (2 * math.pi * frequency * 2 * step)
    assert delay == pytest.approx(slope, rel=1e-6)
    assert delay[0] == pytest.approx(3.176156 / (2 * math.pi * FC), rel=0.01)


def test_unknown_output_and_missing_taus_are_refused():
    with pytest.raises(ValueError):
        reference.model("bp", FC)
    with pytest.raises(ValueError):
        reference.model("out", FC, (2, -5))
