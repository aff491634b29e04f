"""Memory of a reset or clear phase."""

import numpy as np

from measure import MeasurementError
from waveform import falling_crossings, rising_crossings, value_at

LEAD = 1e-9
SETTLE = 1e-9
FEWEST = 4


def memory_pct(time, signal, gate, lead=LEAD, settle=SETTLE):
    """Share of the value held before each phase that is still there after it (%).

    The value is read `lead` before each rise of the gate and `settle` after its next fall; the
    share is the slope of the after values against the before values, so a constant left by
    charge injection does not count.
    """
    rises = rising_crossings(time, gate)
    falls = falling_crossings(time, gate)
    rises = rises[rises - lead >= time[0]]
    pairs = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size and later[0] + settle <= time[-1]:
            pairs.append((rise, later[0]))
    if len(pairs) < FEWEST:
        raise MeasurementError(f"{len(pairs)} whole phases in the record, {FEWEST} are needed")

    rises, falls = np.array(pairs).T
    before = value_at(time, signal, rises - lead)
    after = value_at(time, signal, falls + settle)
    if np.ptp(before) < 1e-4 * max(np.max(np.abs(before)), 1e-3):
        raise MeasurementError("the held values do not vary, so the memory cannot be told from an offset")
    slope = np.polyfit(before, after, 1)[0]
    return 100 * abs(slope)
