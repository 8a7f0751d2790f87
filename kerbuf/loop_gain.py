"""Open-loop figures of the open_loop bench, worst over its common-mode points.

The deck writes loop_N.dat for each point (frequency with the real and imaginary loop
gain and the common-mode voltage, as ngspice's wrdata pairs) and then loop_points.dat
with the number of points. The phase is read against its value at 1 Hz: a loop of the
right sign starts near 0 deg, an inverted one near 180 deg. Where the 1 Hz phase lies more
than 45 deg from 0, no gain, UGF or phase margin is given and the step fails. Otherwise
the phase is unwrapped continuously from its 1 Hz value and PM = 180 + phase at the UGF.
"""

import math
import os
import sys
from collections import namedtuple

import numpy as np

START = 1.0                # Hz, first point of the sweep and the phase reference
PHASE_LIMIT = 45.0         # deg from 0 at 1 Hz
POINTS = "loop_points.dat"
CURVE = "loop_{}.dat"

Point = namedtuple("Point", "common phase_1hz gain_db ugf pm")


class LoopError(ValueError):
    pass


def read_curve(path):
    """Frequency, complex loop gain and common-mode voltage of one point."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise LoopError(f"{path}: {error}") from error
    if data.shape[1] != 6 or data.shape[0] < 2:
        raise LoopError(f"{path} has {data.shape[1]} columns and {data.shape[0]} rows, 6 columns expected")
    if not np.all(np.isfinite(data)):
        raise LoopError(f"{path} holds a value that is not finite")
    frequency = data[:, 0]
    if not (np.array_equal(data[:, 2], frequency) and np.array_equal(data[:, 4], frequency)):
        raise LoopError(f"{path}: the columns are not one sweep")
    if np.any(np.diff(frequency) <= 0):
        raise LoopError(f"{path}: the frequency does not rise")
    if np.ptp(data[:, 5]) != 0:
        raise LoopError(f"{path}: the common-mode column is not one value")
    return frequency, data[:, 1] + 1j * data[:, 3], float(data[0, 5])


def wrapped(phase):
    """An angle in deg, brought into [-180, 180)."""
    return phase - 360 * math.floor((phase + 180) / 360)


def measure(frequency, loop, common=0.0):
    """The point's figures; gain, UGF and PM are None where the 1 Hz phase is more than PHASE_LIMIT from 0."""
    frequency, loop = np.asarray(frequency, dtype=float), np.asarray(loop, dtype=complex)
    if abs(frequency[0] / START - 1) > 1e-6:
        raise LoopError(f"the sweep at {common:.4g} V starts at {frequency[0]:.6g} Hz, not at {START:g} Hz")
    if np.any(loop == 0):
        raise LoopError(f"the loop gain at {common:.4g} V is zero at some frequency")

    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase += wrapped(phase[0]) - phase[0]
    phase_1hz = abs(float(phase[0]))
    if phase_1hz > PHASE_LIMIT:
        return Point(common, phase_1hz, None, None, None)

    # linear in frequency between the points either side, as ngspice's meas does
    gain = 20 * np.log10(np.abs(loop))
    falls = np.nonzero((gain[:-1] >= 0) & (gain[1:] < 0))[0]
    if falls.size == 0:
        raise LoopError(f"the loop gain at {common:.4g} V never falls through 0 dB")
    k = falls[0]
    fraction = gain[k] / (gain[k] - gain[k + 1])
    ugf = frequency[k] + fraction * (frequency[k + 1] - frequency[k])
    phase_ugf = phase[k] + fraction * (phase[k + 1] - phase[k])
    return Point(common, phase_1hz, float(gain[0]), float(ugf), float(180 + phase_ugf))


def worst(points):
    """The worst figures over the points, and the reason for giving no gain, UGF or PM (None if they are given)."""
    if not points:
        raise LoopError("no common-mode point")
    figures = {"phase_1hz_deg": max(point.phase_1hz for point in points)}
    inverted = [point for point in points if point.phase_1hz > PHASE_LIMIT]
    if inverted:
        where = ", ".join(f"{point.phase_1hz:.1f} deg at {point.common:.4g} V" for point in inverted)
        return figures, (f"the loop phase at 1 Hz lies more than {PHASE_LIMIT:g} deg from 0 ({where}): "
                         "the loop has the wrong sign, so no gain, UGF or phase margin is given")
    figures["gain_db"] = min(point.gain_db for point in points)
    figures["ugf_mhz"] = min(point.ugf for point in points) / 1e6
    figures["pm_deg"] = min(point.pm for point in points)
    return figures, None


def read_points(folder):
    """Every point's figures from the files of one run."""
    path = os.path.join(folder, POINTS)
    with open(path) as handle:
        words = handle.read().split()
    if len(words) != 1 or not words[0].isdigit() or int(words[0]) < 1:
        raise LoopError(f"{path} does not hold the number of points")
    return [measure(*read_curve(os.path.join(folder, CURVE.format(index))))
            for index in range(1, int(words[0]) + 1)]


def describe(point):
    if point.gain_db is None:
        return f"loop at {point.common:.4f} V: phase at 1 Hz {point.phase_1hz:.2f} deg from 0"
    return (f"loop at {point.common:.4f} V: phase at 1 Hz {point.phase_1hz:.2f} deg from 0, "
            f"gain {point.gain_db:.3f} dB, UGF {point.ugf / 1e6:.4f} MHz, PM {point.pm:.3f} deg")


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        points = read_points(folder)
        figures, reason = worst(points)
    except (OSError, LoopError) as error:
        print(f"loop gain: {error}", file=sys.stderr)
        return 1
    for point in points:
        print(describe(point))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if reason:
        print(f"loop gain: {reason}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
