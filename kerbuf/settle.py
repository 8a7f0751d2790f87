"""Settling time of the step bench: last exit from a band around the source's level in each segment."""

import os
import sys

import numpy as np

BAND = 0.010           # V, 1% of the 1 V step
FINAL_ERROR = 0.010    # V, largest distance of a segment's final output from the source's level
FINAL_SHARE = 0.2      # last part of each segment averaged for the final values
EDGE = 10e-9           # s, rise and fall time of the source
FLAT = 0.001           # V, the source holds its level this closely after its edge
COLUMNS = 4            # time, v(source), time, v(out)


class SettleError(ValueError):
    pass


def settle_time(time, source, output, edge, end, band=BAND):
    """Seconds from edge to the last exit of output from +-band around the source's level before end."""
    time = np.asarray(time, dtype=float)
    source = np.asarray(source, dtype=float)
    output = np.asarray(output, dtype=float)
    where = f"the segment from {edge * 1e6:.3f} to {end * 1e6:.3f} us"
    if time.size == 0 or time[0] > edge or time[-1] < end:
        raise SettleError(f"the run does not cover {where}")

    inside = (time >= edge) & (time <= end)
    segment_time, segment_source, segment = time[inside], source[inside], output[inside]
    tail_start = end - FINAL_SHARE * (end - edge)
    tail = segment_time >= tail_start
    held = segment_time >= edge + EDGE
    if segment.size < 3 or np.count_nonzero(tail) == 0 or np.count_nonzero(held) == 0:
        raise SettleError(f"too few points in {where}")

    # SOURCE LEVEL
    # The source must be flat from the end of its edge on. A slow 'source' usually means
    # that the source and out columns were swapped, and the figure would then time the wrong trace.
    level = float(np.mean(segment_source[tail]))
    drift = float(np.max(np.abs(segment_source[held] - level)))
    if drift > FLAT:
        raise SettleError(f"the source moves {drift * 1e3:.1f} mV after its edge in {where} "
                          "(source and out columns swapped?)")

    # FINAL VALUE
    final = float(np.mean(segment[tail]))
    if abs(final - level) > FINAL_ERROR:
        raise SettleError(f"the output ends at {final:.4f} V, {(final - level) * 1e3:+.1f} mV from the "
                          f"source's {level:.4f} V in {where}")

    # LAST EXIT
    excess = np.abs(segment - level) - band
    outside = np.nonzero(excess > 0)[0]
    if outside.size == 0:
        return 0.0
    k = outside[-1]
    if k == segment.size - 1 or segment_time[k] >= tail_start:
        raise SettleError(f"the output is still outside the band at the end of {where}")
    fraction = excess[k] / (excess[k] - excess[k + 1])
    return float(segment_time[k] + fraction * (segment_time[k + 1] - segment_time[k]) - edge)


def worst_settle(time, source, output, segments):
    """Largest settling time over (edge, end) segments."""
    if not segments:
        raise SettleError("no segment to judge")
    return max(settle_time(time, source, output, edge, end) for edge, end in segments)


def read_record(folder):
    """Time, source and output from step.dat and the (edge, end) pairs from step.edges."""
    data = np.loadtxt(os.path.join(folder, "step.dat"), ndmin=2)
    marks = np.loadtxt(os.path.join(folder, "step.edges"), ndmin=1).ravel()
    if data.shape[1] != COLUMNS:
        raise SettleError(f"step.dat has {data.shape[1]} columns, not time, source, time, out")
    if marks.size == 0 or marks.size % 2:
        raise SettleError("step.edges needs pairs of edge and end")
    if not np.all(np.isfinite(data)) or not np.all(np.isfinite(marks)):
        raise SettleError("step.dat or step.edges holds a value that is not a number")
    if not np.array_equal(data[:, 0], data[:, 2]) or np.any(np.diff(data[:, 0]) < 0):
        raise SettleError("the two time columns of step.dat disagree or run backwards")
    return data[:, 0], data[:, 1], data[:, 3], [tuple(pair) for pair in marks.reshape(-1, 2)]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        time, source, output, segments = read_record(folder)
        result = worst_settle(time, source, output, segments)
    except (OSError, ValueError) as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1
    print(f"settle_us = {result * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
