"""Phase margin of open boost loops."""

import argparse

import numpy as np

from measure import MeasurementError, emit, progress, run, run_folder
from waveform import read_table


def read_loop(path):
    _, data = read_table(path, 3)
    frequency = data[:, 0]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{path.name}: the frequency column is not positive and increasing")
    return frequency, data[:, 1] + 1j * data[:, 2]


def unity_crossings(frequency, gain):
    """Frequency and phase margin (degrees) at every crossing of |T| = 1."""
    level = 20 * np.log10(np.maximum(np.abs(gain), 1e-300))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    position = np.log10(frequency)

    # Interpolate level and phase in log frequency at each crossing
    crossings = []
    above = level >= 0
    for index in np.nonzero(above[:-1] != above[1:])[0]:
        fraction = level[index] / (level[index] - level[index + 1])
        at = position[index] + fraction * (position[index + 1] - position[index])
        angle = phase[index] + fraction * (phase[index + 1] - phase[index])
        crossings.append((10**at, 180 + angle))
    return crossings


def margin(path):
    frequency, gain = read_loop(path)
    if abs(gain[0]) < 1:
        raise MeasurementError(f"{path.name}: |T| is {abs(gain[0]):.4g} at {frequency[0]:g} Hz, below 1")
    if np.all(np.abs(gain) >= 1):
        raise MeasurementError(f"{path.name}: |T| stays above 1 up to {frequency[-1]:g} Hz")

    # Keep the worst of all crossings, since a peaking loop crosses more than once
    crossings = unity_crossings(frequency, gain)
    for at, degrees in crossings:
        progress(f"{path.name}: |T| = 1 at {at / 1e6:.4g} MHz, margin {degrees:.2f} deg")
    return min(crossings, key=lambda crossing: crossing[1])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("loops", nargs="+", help="loop names, read from loop_NAME.dat")
    parser.add_argument("--worst", action="store_true", help="also print pm_worst, the least margin")
    arguments = parser.parse_args()
    folder = run_folder()

    results = {name: margin(folder / f"loop_{name}.dat") for name in arguments.loops}
    for name, (unity, degrees) in results.items():
        emit(f"pm_{name}", degrees)
        emit(f"ugf_{name}_mhz", unity / 1e6)
    if arguments.worst:
        emit("pm_worst", min(degrees for _, degrees in results.values()))


if __name__ == "__main__":
    run(main)
