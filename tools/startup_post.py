"""Startup bench figures."""


import numpy as np

from measure import MeasurementError, emit, progress, run
from settling import WINDOW, geometric_fit, integrate_edges, phase_edges, windowed_record
from waveform import value_at

RECORD = "startup.dat"
COLUMNS = 10
RAMP_LEVEL = 0.999
START_LEVEL = 0.01
RELEASE_LIMIT = 0.5e-6
BAND = 20e-3
FIT_SKIP = 2
FIT_WINDOWS = 8
FINAL_TOLERANCE = 5e-3
GATE_SETTLED = 1e-3
FLAT = 0.5e-3
FRAME = 200e-9


def ramp_end(time, supply):
    """Time at which the supply first reaches its final level, and that level."""
    final = supply[-1]
    if not final > 0:
        raise MeasurementError(f"the supply ends at {final:.4g} V")
    if supply[0] > START_LEVEL * final:
        raise MeasurementError(f"the supply starts at {supply[0]:.4g} V, not from zero")
    reached = np.nonzero(supply >= RAMP_LEVEL * final)[0]
    return float(time[reached[0]]), float(final)


def release_time(time, reset, level):
    """First rise of rst_n through level."""
    above = reset >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    if index.size == 0:
        raise MeasurementError("rst_n is never released")
    first = index[0]
    fraction = (level - reset[first]) / (reset[first + 1] - reset[first])
    return float(time[first] + fraction * (time[first + 1] - time[first]))


def sample_instants(edges, lead, start):
    """The read instant of every window after release, and the same grid carried back to the start."""
    first = edges[0] - lead
    back = np.arange(int(np.floor((first - start) / WINDOW)), 0, -1)
    return np.concatenate([first - back * WINDOW, edges - lead])


def final_value(values):
    """Level at which the samples end, from their geometric approach to it."""
    if values.size < FIT_WINDOWS:
        raise MeasurementError(f"{values.size} windows after release, {FIT_WINDOWS} are needed")
    if np.ptp(values) < FLAT:
        return float(np.mean(values))
    ratio, final, misfit = geometric_fit(values, FIT_WINDOWS)
    if misfit > FINAL_TOLERANCE:
        raise MeasurementError(f"the common mode does not settle geometrically ({misfit * 1e3:.3g} mV rms misfit)")
    left = abs(values[-1] - final)
    if left > FINAL_TOLERANCE:
        raise MeasurementError(f"the record ends {left * 1e3:.3g} mV from the final common mode, more than "
                               f"{FINAL_TOLERANCE * 1e3:g} mV")
    progress(f"common mode settles by {ratio:.4f} a window")
    return final


def settle_time(instants, values, final, since):
    """Time from since until values stay within BAND of final."""
    outside = np.nonzero(np.abs(values - final) > BAND)[0]
    if outside.size and outside[-1] == values.size - 1:
        raise MeasurementError(f"the common mode ends {(values[-1] - final) * 1e3:.4g} mV from its final value")
    settled = instants[outside[-1] + 1] if outside.size else instants[0]
    return max(0.0, settled - since)


def gate_error(time, gates, bias, instant):
    """Larger gate error against the bias at instant (V), with its sign."""
    errors = [value_at(time, gate, instant) - value_at(time, bias, instant) for gate in gates]
    return float(max(errors, key=abs))


def mean_over(time, values, start):
    """Time average of values from start to the end of the record."""
    span = time >= start
    return float(np.trapezoid(values[span], time[span]) / (time[-1] - start))


def main():
    lead, time, columns = windowed_record(__doc__, RECORD, COLUMNS)
    supply, reset, phase, out_p, out_m, gate_p, gate_m, bias, current = columns

    # Find the end of the ramp and the release, which must follow within RELEASE_LIMIT
    ramped, level = ramp_end(time, supply)
    released = release_time(time, reset, level / 2)
    if not 0 <= released - ramped <= RELEASE_LIMIT:
        raise MeasurementError(f"rst_n is released {(released - ramped) * 1e9:.4g} ns after the ramp ends")
    progress(f"{RECORD}: ramp ends at {ramped * 1e9:.2f} ns, rst_n released at {released * 1e9:.2f} ns")

    # Check that the sequencer holds its reset state until release, since its bridges drive full levels whatever
    # the supply
    early = [edge for edge in phase_edges(time, phase) if time[0] + WINDOW / 2 < edge < released]
    if early:
        raise MeasurementError(f"the sequencer leaves its reset state at {early[0] * 1e9:.2f} ns, before release")
    edges = integrate_edges(time, phase, after=released)
    if time[-1] - FRAME < released:
        raise MeasurementError("the record ends less than a frame after release")

    # Check that the gm gates have settled. A gate still off its bias moves the common mode for the gates' 5 to 8 us,
    # so no final value could be read.
    left = gate_error(time, (gate_p, gate_m), bias, time[-1])
    if abs(left) > GATE_SETTLED:
        raise MeasurementError(f"a gm gate ends {left * 1e3:.3g} mV from its bias, so the common mode has not settled; "
                               f"{1e3 * gate_error(time, (gate_p, gate_m), bias, released):.3g} mV at release")

    # Read the output common mode at the end of every window, and on the same grid before release
    instants = sample_instants(edges, lead, time[0])
    common = value_at(time, (out_p + out_m) / 2, instants)
    after = np.searchsorted(instants, edges[0] - lead)
    final = final_value(common[after + FIT_SKIP:])
    progress(f"final common mode {final:.5f} V from {edges.size} windows after release")

    # Time the settling from the end of the ramp
    emit("settle_us", 1e6 * settle_time(instants, common, final, ramped))
    emit("gate_error_mv", 1e3 * gate_error(time, (gate_p, gate_m), bias, released))
    emit("idle_ma", 1e3 * mean_over(time, current, time[-1] - FRAME))


if __name__ == "__main__":
    run(main)
