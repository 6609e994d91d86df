# ============================================================================
# conftest.py    shared synthetic waveforms
# ============================================================================
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def uneven_time(stop, step, seed=1):
    """Time points with a jittered step, as a variable-step simulator writes them."""
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.5, 1.0, int(2 * stop / step) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


@pytest.fixture
def cases():
    return CASES
