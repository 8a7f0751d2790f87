"""Figures of the short bench: currents in each short, the limit loop's overshoot, recovery."""

import os
import sys

import numpy as np

LATE = 1e-6            # s, currents, end values and idle supply are averaged over this much
BAND = 1e-3            # V, recovered once out stays this close to the run with no short
END_BAND = 10e-3       # V, out must end this close to its input after a release
SUPPLY_SHARE = 0.02    # the supply current must end this close to the run with no short
SMALLEST_SWING = 1e-6  # A, a step that moves the current less than this shows no loop
STEP_SPAN = 0.5e-6     # s, a step run must reach this far past its step


class ShortError(ValueError):
    pass


# READING

def read_times(path):
    times = np.loadtxt(path, ndmin=1).ravel()
    if times.size != 7 or not np.all(np.isfinite(times)):
        raise ShortError(f"{path} needs seven times: the shorts, the releases, the end and the step")
    if not np.all(np.diff(times[:6]) > 0) or not 0 < times[6]:
        raise ShortError(f"the times in {path} are out of order")
    return times


def read_record(path, vectors):
    """Columns of a wrdata file: time, then one column a vector, each after its own time column."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * vectors or data.shape[0] < 10:
        raise ShortError(f"{path} needs {vectors} vectors, each after its time column")
    if not np.all(np.isfinite(data)):
        raise ShortError(f"{path} holds a value that is not a number")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0) or any(np.any(data[:, 2 * k] != time) for k in range(1, vectors)):
        raise ShortError(f"the time columns of {path} differ or do not rise")
    return time, [data[:, 2 * k + 1] for k in range(vectors)]


def late_mean(time, values, end, span=LATE):
    window = (time >= end - span) & (time <= end)
    if np.count_nonzero(window) < 3:
        raise ShortError(f"the run has too few points before {end * 1e6:.3f} us")
    return float(np.mean(values[window]))


# FIGURES

def short_currents(time, low, high, times):
    """The current sourced into the short to vss and the current sunk from the short to vdd, late in each."""
    source = late_mean(time, low, times[1])
    sink = -late_mean(time, high, times[4])
    if source <= 0:
        raise ShortError(f"out sources {source * 1e3:.3f} mA into the short to vss, the wrong sign")
    if sink <= 0:
        raise ShortError(f"out sinks {sink * 1e3:.3f} mA from the short to vdd, the wrong sign")
    return source, sink


def recovery(main, reference, release, end):
    """Seconds from a release until out stays within BAND of the run with no short.

    main and reference are (time, input, out, supply). No figure unless out ends within
    END_BAND of its input and the supply current within SUPPLY_SHARE of the run with no short.
    """
    time, source, out, supply = main
    ref_time, _, ref_out, ref_supply = reference
    error = late_mean(time, out, end) - late_mean(time, source, end)
    if abs(error) > END_BAND:
        raise ShortError(f"out ends {error * 1e3:.1f} mV from its input after the release at {release * 1e6:.3f} us")
    idle = late_mean(ref_time, ref_supply, end)
    drawn = late_mean(time, supply, end)
    if abs(drawn - idle) > SUPPLY_SHARE * abs(idle):
        raise ShortError(f"the supply current ends at {drawn * 1e6:.1f} uA against {idle * 1e6:.1f} uA "
                         f"with no short, after the release at {release * 1e6:.3f} us")

    inside = (time >= release) & (time <= end)
    segment_time = time[inside]
    excess = np.abs(out[inside] - np.interp(segment_time, ref_time, ref_out)) - BAND
    outside = np.nonzero(excess > 0)[0]
    if outside.size == 0:
        return 0.0
    k = outside[-1]
    if segment_time[k] >= end - LATE:
        raise ShortError(f"out is still more than 1 mV from the run with no short at {end * 1e6:.3f} us")
    fraction = excess[k] / (excess[k] - excess[k + 1])
    return float(segment_time[k] + fraction * (segment_time[k + 1] - segment_time[k]) - release)


def overshoot(time, current, step, sign):
    """Percent that the current swings back past its value at the end of the run, of its first swing.

    sign is +1 for the short to vss, where out sources, and -1 for the short to vdd.
    """
    if sign * late_mean(time, current, step, span=0.2e-6) <= 0:
        raise ShortError("the current before the step has the wrong sign for its short")
    final = float(current[-1])
    after = current[time >= step] - final
    k = int(np.argmax(np.abs(after)))
    swing = after[k]
    if abs(swing) < SMALLEST_SWING:
        raise ShortError(f"the step at {step * 1e6:.3f} us moved the current by less than 1 uA")
    back = float(np.max(-np.sign(swing) * after[k:]))
    return 100 * back / abs(swing) if back > 0 else 0.0


def measure(folder):
    times = read_times(os.path.join(folder, "short.times"))
    time, (source, out, supply, low, high) = read_record(os.path.join(folder, "short.dat"), 5)
    ref_time, (ref_source, ref_out, ref_supply, _, _) = read_record(os.path.join(folder, "short_reference.dat"), 5)
    if time[-1] < times[5] or ref_time[-1] < times[5]:
        raise ShortError(f"a run ends before {times[5] * 1e6:.3f} us")

    sourced, sunk = short_currents(time, low, high, times)
    main = (time, source, out, supply)
    reference = (ref_time, ref_source, ref_out, ref_supply)
    recoveries = [recovery(main, reference, times[1], times[2]), recovery(main, reference, times[4], times[5])]

    overshoots = []
    for name, sign in (("short_step_low.dat", 1), ("short_step_high.dat", -1)):
        step_time, (current,) = read_record(os.path.join(folder, name), 1)
        if step_time[-1] < times[6] + STEP_SPAN:
            raise ShortError(f"{name} ends at {step_time[-1] * 1e6:.3f} us, before its step has settled")
        overshoots.append(overshoot(step_time, current, times[6], sign))

    return {
        "source_ma": sourced * 1e3,
        "sink_ma": sunk * 1e3,
        "largest_ma": max(sourced, sunk) * 1e3,
        "smallest_ma": min(sourced, sunk) * 1e3,
        "overshoot_source_pct": overshoots[0],
        "overshoot_sink_pct": overshoots[1],
        "overshoot_pct": max(overshoots),
        "recovery_source_us": recoveries[0] * 1e6,
        "recovery_sink_us": recoveries[1] * 1e6,
        "recovery_us": max(recoveries) * 1e6,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        found = measure(folder)
    except (OSError, ValueError) as error:
        print(f"short circuit: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
