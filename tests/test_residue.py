"""Tests of the reset and clear memory measure."""

import numpy as np
import pytest

from measure import MeasurementError
from residue import memory_pct

def test_known_memory(helpers):
    time, signal, gate = helpers.phase_record(2e-3)
    assert memory_pct(time, signal, gate) == pytest.approx(0.2, rel=1e-3)


def test_negative_memory_reads_its_size(helpers):
    time, signal, gate = helpers.phase_record(-5e-3)
    assert memory_pct(time, signal, gate) == pytest.approx(0.5, rel=1e-3)


@pytest.mark.parametrize("memory", [1e-3, 4e-3])
def test_offset_is_not_memory(helpers, memory):
    first = memory_pct(*helpers.phase_record(memory, offset=0))
    second = memory_pct(*helpers.phase_record(memory, offset=5e-3))
    assert first == pytest.approx(second, rel=1e-6)
    assert first == pytest.approx(100 * memory, rel=1e-3)


def test_too_few_phases_fail(helpers):
    time, signal, gate = helpers.phase_record(1e-3, phases=3)
    with pytest.raises(MeasurementError, match="whole phases"):
        memory_pct(time, signal, gate)


def test_constant_signal_fails(helpers):
    time, _, gate = helpers.phase_record(1e-3)
    with pytest.raises(MeasurementError, match="do not vary"):
        memory_pct(time, np.full_like(time, 0.8), gate)
