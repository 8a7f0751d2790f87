"""Typical curves of the datasheet, drawn from signoff sim runs of the project's benches.

    python3 -m kerbuf.curves [--plots-only]

The runs go to build/curves/ and the plots to doc/. Every amplifier run simulates the
three drawn blocks extracted, their fingers merged, as the sign-off runs do.
"""

import argparse
import os
import re
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/kerbuf.toml"
RUNS = os.path.join(ROOT, "build", "curves")
DOC = os.path.join(ROOT, "doc")
TIMEOUT = 3600
LOOP_CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot")
PROCESS_CORNERS = (("tt", "tt"), ("slow_hot", "ss"), ("fast_cold", "ff"))   # trim curves at 27 C, 3.3 V
SIMULATIONS = (
    ("open_loop", ["open_loop"], LOOP_CORNERS),
    ("model", ["model"], [corner for corner, _ in PROCESS_CORNERS]),
    ("typical", ["step", "startup_fast", "startup_slow"], ["tt"]),
    ("short", ["short"], LOOP_CORNERS),
)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")


class CurveError(RuntimeError):
    pass


# RUNS

def simulate():
    for folder, benches, corners in SIMULATIONS:
        command = ["signoff", "sim", CONFIG, *benches, "--corner", ",".join(corners),
                   "--out", os.path.join(RUNS, folder), "-j", "4"]
        print(" ".join(command), flush=True)
        result = subprocess.run(command, cwd=ROOT, timeout=TIMEOUT)
        if result.returncode != 0:
            raise CurveError(f"signoff sim of {' '.join(benches)} failed")


def run_folder(folder, bench, corner):
    path = os.path.join(RUNS, folder, "spec", bench, corner)
    if not os.path.isdir(path):
        raise CurveError(f"no run of {bench} at {corner} in {os.path.join(RUNS, folder)}")
    return path


# READERS

def printed(path, name):
    """The last value printed as 'name = number' in a run's log."""
    found = None
    with open(path) as handle:
        for line in handle:
            match = FIGURE.match(line)
            if match and match.group(1) == name:
                found = float(match.group(2))
    if found is None:
        raise CurveError(f"{path} prints no {name}")
    return found


def shipped_code(path):
    """The code that the trim procedure picked in a coded bench run (its log prints trim_code)."""
    code = printed(os.path.join(path, "command.log"), "trim_code")
    if code != int(code) or not 0 <= code <= 15:
        raise CurveError(f"trim_code {code} in {path} is not a 4-bit code")
    return int(code)


def wrdata(path, vectors):
    """The x column and each vector of an ngspice wrdata file (x, value pairs side by side)."""
    data = numpy.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * vectors or data.shape[0] < 2:
        raise CurveError(f"{path} has {data.shape[1]} columns, {2 * vectors} expected, and {data.shape[0]} rows")
    x = data[:, 0]
    for column in range(2, 2 * vectors, 2):
        if not numpy.allclose(data[:, column], x):
            raise CurveError(f"{path}: column {column + 1} is not the same sweep as column 1")
    if not numpy.all(numpy.isfinite(data)):
        raise CurveError(f"{path} holds a value that is not finite")
    return x, [data[:, column] for column in range(1, 2 * vectors, 2)]


def trim_curve(path):
    """Codes and M1's gm from the model bench's trim_curve.csv."""
    with open(path) as handle:
        lines = [line for line in handle if line.strip() and not line.startswith("#")]
    if not lines or lines[0].strip() != "code,monitor_gm,m1_gm":
        raise CurveError(f"{path} needs the header code,monitor_gm,m1_gm")
    data = numpy.loadtxt(lines[1:], delimiter=",", ndmin=2)
    if data.shape != (16, 3) or not numpy.array_equal(data[:, 0], numpy.arange(16)):
        raise CurveError(f"{path} needs codes 0 to 15 with monitor and M1 gm")
    return data[:, 0], data[:, 2]


# PLOTS

def save(figure, name):
    figure.tight_layout()
    figure.savefig(os.path.join(DOC, name), dpi=90)
    plt.close(figure)


def plot_open_loop():
    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 5.2))
    for corner in LOOP_CORNERS:
        path = run_folder("open_loop", "open_loop", corner)
        code = shipped_code(path)
        frequency, (gain, phase) = wrdata(os.path.join(path, f"code{code}_curve_open_loop.txt"), 2)
        gain_axis.semilogx(frequency, gain, label=f"{corner} (code {code})")
        phase_axis.semilogx(frequency, phase)
    gain_axis.axhline(0, color="grey", linewidth=0.6)
    gain_axis.set_ylabel("loop gain (dB)")
    gain_axis.legend(fontsize=8)
    gain_axis.set_title("Open-loop gain, mid-supply input, 50 pF || 2 kOhm")
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    for axis in (gain_axis, phase_axis):
        axis.grid(True, which="both", linewidth=0.3)
    save(figure, "curve_open_loop.png")


def plot_noise():
    path = run_folder("model", "model", "tt")
    frequency, (density,) = wrdata(os.path.join(path, "noise_spectrum.txt"), 1)
    model_point = printed(os.path.join(path, "command.log"), "vn_100k_nv_model")
    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    axis.loglog(frequency, density * 1e9, label="transistors (.noise)")
    axis.loglog([1e5], [model_point], "o", label="model at 100 kHz")
    axis.axhline(18, color="grey", linestyle="--", linewidth=0.8, label="limit at 100 kHz")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (nV/rtHz)")
    axis.set_title("Input noise, tt, mid-supply, code 8, 1 kOhm source")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    save(figure, "curve_input_noise.png")


def plot_step():
    path = run_folder("typical", "step", "tt")
    code = shipped_code(path)
    time, (source, out) = wrdata(os.path.join(path, f"code{code}_step.dat"), 2)
    figure, (whole, edge) = plt.subplots(1, 2, figsize=(8.0, 3.6))
    for axis in (whole, edge):
        axis.plot(time * 1e6, source, label="source", linewidth=0.8)
        axis.plot(time * 1e6, out, label="out")
        axis.set_xlabel("time (us)")
        axis.grid(True, linewidth=0.3)
    rising = numpy.flatnonzero(source > source[0] + 0.5)
    if rising.size == 0:
        raise CurveError("the step run holds no rising edge")
    start = time[rising[0]] * 1e6
    edge.set_xlim(start - 0.2, start + 1.3)
    whole.set_ylabel("voltage (V)")
    whole.set_title(f"Steps in unity gain, tt, code {code}")
    edge.set_title("first rising edge, 1 V")
    whole.legend(fontsize=8)
    save(figure, "curve_step.png")


def plot_trim():
    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    for corner, process in PROCESS_CORNERS:
        codes, gm = trim_curve(os.path.join(run_folder("model", "model", corner), "trim_curve.csv"))
        axis.plot(codes, gm * 1e6, "o-", markersize=3, label=process)
    axis.axhline(100, color="grey", linestyle="--", linewidth=0.8, label="target")
    axis.set_xlabel("trim code")
    axis.set_ylabel("M1 gm (uS)")
    axis.set_title("Reference gm against trim code, 27 C, 3.3 V")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    save(figure, "curve_trim.png")


def plot_startup():
    figure, axes = plt.subplots(1, 2, figsize=(8.0, 3.6))
    for axis, bench, scale, unit in zip(axes, ("startup_fast", "startup_slow"), (1e6, 1e3), ("us", "ms")):
        path = run_folder("typical", bench, "tt")
        code = shipped_code(path)
        time, (vdd, current) = wrdata(os.path.join(path, f"code{code}_startup.dat"), 2)
        axis.plot(time * scale, numpy.abs(current) * 1e6)
        supply = axis.twinx()
        supply.plot(time * scale, vdd, color="grey", linewidth=0.8)
        supply.set_ylabel("vdd (V)")
        axis.set_xlabel(f"time ({unit})")
        axis.set_ylabel("bias current (uA)")
        axis.set_title("1 us ramp" if bench == "startup_fast" else "1 ms ramp")
        if bench == "startup_fast":
            axis.set_xlim(0, 30)
        axis.grid(True, linewidth=0.3)
    save(figure, "curve_startup.png")


def plot_short():
    figure, axes = plt.subplots(1, 2, sharey=True, figsize=(8.0, 3.6))
    for corner in LOOP_CORNERS:
        path = run_folder("short", "short", corner)
        code = shipped_code(path)
        for axis, name, sign in zip(axes, ("source", "sink"), (1, -1)):
            _, (out, current) = wrdata(os.path.join(path, f"code{code}_curve_short_{name}.txt"), 2)
            axis.plot(out, sign * current * 1e3, label=f"{corner} (code {code})")
    for axis, title in zip(axes, ("input at vdd - 0.3 V, sourcing", "input at 0.3 V, sinking")):
        axis.axhline(15, color="grey", linestyle="--", linewidth=0.8)
        axis.axhline(2.5, color="grey", linestyle="--", linewidth=0.8)
        axis.set_xlabel("out (V)")
        axis.set_title(title)
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("output current (mA)")
    axes[0].set_ylim(-2, 17)
    axes[1].legend(fontsize=7)
    save(figure, "curve_short.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--plots-only", action="store_true", help="draw from the runs already in build/curves")
    args = parser.parse_args(argv)
    try:
        if not args.plots_only:
            simulate()
        plot_open_loop()
        plot_noise()
        plot_step()
        plot_trim()
        plot_startup()
        plot_short()
    except (OSError, ValueError, subprocess.TimeoutExpired, CurveError) as error:
        print(f"curves: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
