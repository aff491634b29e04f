"""CMFB bench figures."""


import numpy as np

from measure import MeasurementError, emit, progress, run
from settling import first_falling, geometric_fit, integrate_edges, windowed_record
from waveform import value_at

RECORD = "cmfb.dat"
COLUMNS = 11
STEADY_WINDOWS = 3
MIN_RECOVERY_WINDOWS = 8
PEAK_WINDOWS = 3
MIN_RECOVERY_SHARE = 0.1
SETTLED_WINDOWS = 3
FIT_SHARE = 0.03
LEAVE_SEARCH = 2e-9
LEAVE_LEVEL = 0.9
RUNAWAY_FLOOR = 1e-6


def step_time(time, current):
    """Time at which the common-mode step current passes half its final value."""
    final = current[-1]
    if not abs(final) > 0:
        raise MeasurementError("the record holds no common-mode step")
    crossed = np.nonzero(np.abs(current) >= 0.5 * abs(final))[0][0]
    if crossed == 0:
        raise MeasurementError("the common-mode step is already on at the start of the record")
    return time[crossed]


def excursion_pct(values, settled, start):
    """Largest excursion of values past settled, away from start, as a percentage of the move; 0 with no move."""
    move = settled - start
    if move == 0:
        return 0.0
    beyond = np.sign(move) * (values - settled)
    return 100 * max(0.0, float(np.max(beyond))) / abs(move)


def settled_level(values):
    """Asymptote of a geometric decay where the samples are one, else the mean of the last windows."""
    try:
        ratio, settled, misfit = geometric_fit(values, MIN_RECOVERY_WINDOWS)
    except MeasurementError:
        return None, float(np.mean(values[-SETTLED_WINDOWS:]))
    move = values[0] - settled
    if misfit > FIT_SHARE * abs(move):
        return None, float(np.mean(values[-SETTLED_WINDOWS:]))
    return ratio, settled


def growth_ratio(values):
    """Ratio of a geometric fit without bounds, or 0 where the samples do not move."""
    if np.ptp(values) == 0:
        return 0.0
    return geometric_fit(values, 2, bounded=False)[0]


def recovery(common, pcs_gate, after_step):
    """Overshoot, decay ratio and pcs_g overshoot of the window-end samples after the step.

    Every loop gives figures. One that corrects inside the window of the step reads 0%. One
    whose common mode is still heading away PEAK_WINDOWS windows after the step runs away, and
    reads how far past the step's first effect it went, as a percentage of that effect."""
    baseline, gate_baseline = common[after_step - 1], pcs_gate[after_step - 1]
    response = common[after_step:]
    if response.size < MIN_RECOVERY_WINDOWS:
        raise MeasurementError(f"{response.size} windows after the step, {MIN_RECOVERY_WINDOWS} are needed")
    first_effect = response[0] - baseline
    peak = int(np.argmax(np.abs(response - baseline)))
    farthest = response[peak] - baseline

    # Runaway: the furthest window comes late
    if peak >= PEAK_WINDOWS:
        reference = max(abs(first_effect), RUNAWAY_FLOOR)
        overshoot = 100 * (abs(farthest) - abs(first_effect)) / reference
        progress(f"the common mode runs away: {first_effect * 1e3:.4g} mV after the first window, "
                 f"{farthest * 1e3:.4g} mV {peak + 1} windows after the step")
        gate_overshoot = excursion_pct(pcs_gate[after_step:], pcs_gate[-1], gate_baseline)
        return overshoot, growth_ratio(response), gate_overshoot

    # Settled level of the recovery from the peak on
    tail = response[peak:]
    ratio, settled = settled_level(tail)
    recovered = tail[0] - settled
    if not (np.sign(recovered) == np.sign(farthest) and abs(recovered) >= MIN_RECOVERY_SHARE * abs(farthest)):
        progress(f"the loop corrects inside the window: {farthest * 1e3:.4g} mV at the peak, "
                 f"{(settled - baseline) * 1e3:.4g} mV settled")
        return 0.0, 0.0, 0.0
    if ratio is None:
        ratio = growth_ratio(tail)
        progress(f"the recovery is no geometric decay; settled level from the last {SETTLED_WINDOWS} windows")
    left = abs(response[-1] - settled)
    progress(f"step {farthest * 1e3:.4g} mV at the peak, {(settled - baseline) * 1e3:.4g} mV settled, "
             f"{ratio:.4f} a window, {100 * left / abs(recovered):.3g}% of the recovery left at the end")

    # Measure the excursions past the settled values
    overshoot = 100 * max(0.0, float(np.max(np.sign(recovered) * (settled - tail)))) / abs(recovered)
    _, gate_settled = settled_level(pcs_gate[after_step + peak:])
    gate_overshoot = excursion_pct(pcs_gate[after_step:], gate_settled, gate_baseline)
    progress(f"pcs_g from {gate_baseline:.5f} V to {gate_settled:.5f} V")
    return overshoot, ratio, gate_overshoot


def refresh_charge_pct(time, edges, phase, complements, charges, current, lead, stop):
    """Worst differential charge that the refresh takes from a bank in a window before stop, in percent."""
    level = 0.5 * np.max(phase)
    injected = np.concatenate([[0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])
    shares = []
    for window, (join, leave) in enumerate(zip(edges[:-1], edges[1:])):
        if window < STEADY_WINDOWS or leave > stop:
            continue

        # Find the set in the loop, set 1 while cmfb_1 is high, and the fall of the other set's complement as it
        # takes over
        in_loop = 0 if value_at(time, phase, (join + leave) / 2) > level else 1
        line = complements[1 - in_loop]
        handover = first_falling(time, line, LEAVE_LEVEL * np.max(line), leave, leave + LEAVE_SEARCH)
        if handover is None:
            raise MeasurementError(f"no refresh set takes over within {LEAVE_SEARCH * 1e9:g} ns of the integrate "
                                   f"edge at {leave * 1e9:.2f} ns")

        # Read the set's charge at the references before it joins and while it floats after it leaves
        charge = charges[in_loop]
        removed = value_at(time, charge, handover) - value_at(time, charge, join - lead)
        bank = float(np.diff(value_at(time, injected, [join, leave]))[0]) - removed
        if not abs(bank) > 0:
            raise MeasurementError(f"the bank of the window at {join * 1e9:.2f} ns holds no charge")
        shares.append(100 * removed / bank)

    if len(shares) < 2:
        raise MeasurementError(f"{len(shares)} windows with a refresh hand-over, at least 2 are needed")
    shares = np.array(shares)
    progress(f"refresh charge {shares.min():.4f}% to {shares.max():.4f}% of the bank over {shares.size} windows")
    return float(shares[np.argmax(np.abs(shares))])


def main():
    lead, time, columns = windowed_record(__doc__, RECORD, COLUMNS)
    out_p, out_m, pcs_gate, phase, complement_1, complement_2, charge_1, charge_2, diff_current, step_current = columns

    # Sample the output common mode and pcs_g just before each integrate edge
    edges = integrate_edges(time, phase)
    instants = edges - lead
    common = value_at(time, (out_p + out_m) / 2, instants)
    gate = value_at(time, pcs_gate, instants)
    progress(f"{RECORD}: {edges.size} integrate edges from {edges[0] * 1e9:.2f} ns to {edges[-1] * 1e9:.2f} ns")

    # Find the windows that end after the step
    start = step_time(time, step_current)
    after_step = int(np.searchsorted(instants, start))
    if after_step == 0:
        raise MeasurementError(f"no window ends before the step at {start * 1e9:.2f} ns")
    if after_step >= instants.size:
        raise MeasurementError(f"no window ends after the step at {start * 1e9:.2f} ns")

    # Take the refresh charge at the operating common mode, before the step moves it
    refresh = refresh_charge_pct(time, edges, phase, (complement_1, complement_2), (charge_1, charge_2), diff_current,
                                 lead, start)
    emit("refresh_charge_pct", refresh)

    overshoot, ratio, gate_overshoot = recovery(common, gate, after_step)
    emit("overshoot_pct", overshoot)
    emit("decay_ratio", ratio)
    emit("pcs_g_overshoot_pct", gate_overshoot)


if __name__ == "__main__":
    run(main)
