"""The datasheet's curves from the benches' own run folders (make plots).

python3 benches/plots.py build/plots doc
"""

import argparse
import pathlib
import re
import sys

import numpy as np

import bench
import measure

CORNERS = ("tt", "ss", "ff")
COLOURS = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}
SPECTRUM_TOP = 50e6
SIZE = (6.0, 4.0)
DPI = 100
NETLIST = "transistors, array extracted"


class PlotError(RuntimeError):
    pass


# RUN FOLDERS

def run_file(runs, bench_name, corner, name):
    """A file that `signoff sim ... BENCH --corner C --out RUNS/BENCH_C` left in its run folder."""
    path = pathlib.Path(runs) / f"{bench_name}_{corner}" / "spec" / bench_name / corner / name
    if not path.is_file():
        raise PlotError(f"{path} is missing: run make plots")
    return path


def read_figures(path, names):
    """Figures printed as `name = value`, by an ngspice deck or a command bench."""
    try:
        text = pathlib.Path(path).read_text(errors="replace")
    except OSError as error:
        raise PlotError(f"{path}: {error}") from error
    found = {}
    for name, value in re.findall(r"^\s*(\w+)\s*=\s*(\S+)\s*$", text, re.M):
        if name in names:
            try:
                found[name] = float(value)
            except ValueError as error:
                raise PlotError(f"{path}: {name} is not a number: {value}") from error
    missing = [name for name in names if name not in found]
    if missing:
        raise PlotError(f"{path}: no {', '.join(missing)}")
    if not all(np.isfinite(value) for value in found.values()):
        raise PlotError(f"{path}: a figure is not finite")
    return found


def read_table(path, columns, rows):
    """A table of finite numbers with this many columns and at least this many rows."""
    try:
        raw = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise PlotError(f"{path}: {error}") from error
    if raw.shape[1] != columns or raw.shape[0] < rows:
        raise PlotError(f"{path}: expected {columns} columns and {rows} rows at least, got {raw.shape}")
    if not np.all(np.isfinite(raw)):
        raise PlotError(f"{path}: a value is not finite")
    return raw


# LOOP GAIN

def read_loop_gain(path):
    """Frequency, loop gain (dB) and loop phase (deg) from the loop deck's wrdata of tdb and tph.

    The phase is shifted by whole turns so that it lies within half a turn of 0 at 1 kHz, as the
    deck does before it takes the phase margin.
    """
    raw = read_table(path, columns=4, rows=20)
    frequency = raw[:, 0]
    if not np.array_equal(frequency, raw[:, 2]) or np.any(np.diff(frequency) <= 0):
        raise PlotError(f"{path}: the two frequency columns differ or do not rise")
    if frequency[0] > 1e3:
        raise PlotError(f"{path}: the sweep starts above 1 kHz")
    phase = raw[:, 3]
    turns = np.floor(np.interp(1e3, frequency, phase) / 360 + 0.5)
    return frequency, raw[:, 1], phase - 360 * turns


def crossover(frequency, gain_db, phase):
    """Frequency of the gain's first fall through 0 dB and the phase margin there.

    Both are interpolated linearly in frequency between the two points around the crossing, as
    ngspice's meas does.
    """
    falls = np.nonzero((gain_db[:-1] >= 0) & (gain_db[1:] < 0))[0]
    if falls.size == 0:
        raise PlotError("the loop gain never falls through 0 dB")
    index = falls[0]
    fraction = gain_db[index] / (gain_db[index] - gain_db[index + 1])
    where = frequency[index] + fraction * (frequency[index + 1] - frequency[index])
    at = phase[index] + fraction * (phase[index + 1] - phase[index])
    return where, 180 + at


def loop_curves(runs):
    curves = {}
    for corner in CORNERS:
        frequency, gain_db, phase = read_loop_gain(run_file(runs, "loop", corner, "loop_gain.txt"))
        unity, margin = crossover(frequency, gain_db, phase)

        # the curve must be the deck's own pass with the load
        log = run_file(runs, "loop", corner, "run.log")
        printed = read_figures(log, ["pm_maxload_deg"])["pm_maxload_deg"]
        if abs(margin - printed) > 0.05:
            raise PlotError(f"loop {corner}: phase margin {margin:.3f} deg from loop_gain.txt, "
                            f"{printed:.3f} deg printed by the deck")
        curves[corner] = (frequency, gain_db, phase, unity, margin)
    return curves


# STEP

def read_step(path):
    """Time after the edge (s), output and ideal response (V) as the settle bench writes them."""
    raw = read_table(path, columns=3, rows=100)
    if np.any(np.diff(raw[:, 0]) <= 0):
        raise PlotError(f"{path}: the time does not rise")
    return raw[:, 0], raw[:, 1], raw[:, 2]


# SPECTRUM

BIN_NAMES = ["window_start_s", "window_periods", "tone_bin", "alone_re", "alone_im", "together_re",
             "together_im"]


def read_bins(path):
    """The cancel bench's window and its tone bins alone (from .ac) and with the replica."""
    figures = read_figures(path, BIN_NAMES)
    if figures["window_periods"] != bench.WINDOW or figures["tone_bin"] != bench.TONE_BIN:
        raise PlotError(f"{path}: window of {figures['window_periods']:g} periods and tone bin "
                        f"{figures['tone_bin']:g}, not the bench's {bench.WINDOW} and {bench.TONE_BIN}")
    alone = complex(figures["alone_re"], figures["alone_im"])
    together = complex(figures["together_re"], figures["together_im"])
    if alone == 0:
        raise PlotError(f"{path}: the tone alone is zero")
    return figures["window_start_s"], alone, together


def spectrum(time, value, start, top=SPECTRUM_TOP):
    """Bins 1 up to `top` of the cancel bench's window, integrated as its tone bin is."""
    spacing = 1 / (bench.WINDOW * bench.PERIOD)
    indices = np.arange(1, int(top / spacing) + 1)
    bins = np.array([measure.tone_bin(time, value, start=start, period=bench.PERIOD,
                                      periods=bench.WINDOW, bin_index=index) for index in indices])
    return indices * spacing, bins


def cancel_curves(runs):
    start, alone, together = read_bins(run_file(runs, "cancel", "tt", "bins.txt"))
    try:
        time, columns = measure.read_wrdata(run_file(runs, "cancel", "tt", "out.txt"), ["p", "n"])
        frequency, bins = spectrum(time, columns["p"] - columns["n"], start)
    except measure.MeasureError as error:
        raise PlotError(str(error)) from error

    # the tone bin read here must be the bench's own
    tone = bins[bench.TONE_BIN - 1]
    if abs(tone - together) > 1e-6 * abs(together):
        raise PlotError(f"cancel tt: tone bin {abs(tone):.6e} from out.txt, {abs(together):.6e} in bins.txt")
    return frequency, bins, alone


# FIGURES

def save(figure, path, origin):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Software": "benches/plots.py",
                                            "Description": f"Generated by benches/plots.py from {origin}"})


def draw_loop(plt, curves, png):
    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for corner, (frequency, gain_db, phase, unity, margin) in curves.items():
        colour = COLOURS[corner]
        gain_axis.semilogx(frequency, gain_db, color=colour, lw=1,
                           label=f"{corner}: {unity / 1e6:.0f} MHz, {margin:.1f} deg")
        phase_axis.semilogx(frequency, phase, color=colour, lw=1)
        phase_axis.plot(unity, margin - 180, "o", color=colour, ms=3)
    gain_axis.axhline(0, color="0.3", lw=0.5)
    phase_axis.axhline(-180, color="0.3", lw=0.5)
    gain_axis.set_ylabel("loop gain (dB)")
    phase_axis.set_ylabel("loop phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    phase_axis.set_xlim(1e3, 1e10)
    gain_axis.legend(loc="upper right", fontsize=7, title="unity gain, phase margin", title_fontsize=7)
    gain_axis.set_title(f"TIA loop, 2 pF and 20 kOhm per output (loop bench, {NETLIST})", fontsize=8)
    for axis in (gain_axis, phase_axis):
        axis.grid(True, lw=0.3)
    save(figure, png, "build/plots/loop_{tt,ss,ff}")
    plt.close(figure)


def draw_step(plt, time, output, ideal, settled_ns, png):
    step = ideal[np.argmax(np.abs(ideal))]
    figure, (value_axis, error_axis) = plt.subplots(2, 1, figsize=SIZE, sharex=True,
                                                    gridspec_kw={"height_ratios": [3, 2]})
    nanoseconds = time * 1e9
    value_axis.plot(nanoseconds, ideal * 1e3, color="0.5", lw=1.5,
                    label="ideal: Rf and Cf driven by the held-node current")
    value_axis.plot(nanoseconds, output * 1e3, color="tab:blue", lw=0.8, label="output")
    value_axis.set_ylabel("differential output (mV)")
    value_axis.legend(loc="lower right", fontsize=7)
    value_axis.set_title(f"128-LSB step at tt (settle bench, {NETLIST})", fontsize=8)

    error_axis.plot(nanoseconds, (output - ideal) / abs(step) * 100, color="tab:blue", lw=0.8)
    for edge in (-0.1, 0.1):
        error_axis.axhline(edge, color="tab:red", lw=0.6)
    error_axis.axvline(settled_ns, color="tab:red", lw=0.6, ls="--")
    error_axis.text(settled_ns + 0.5, 0.6, f"within 0.1% from {settled_ns:.1f} ns", fontsize=7)
    error_axis.set_ylim(-1, 1)
    error_axis.set_ylabel("error (% of step)")
    error_axis.set_xlabel("time after the clock edge (ns)")
    error_axis.set_xlim(nanoseconds[0], nanoseconds[-1])
    for axis in (value_axis, error_axis):
        axis.grid(True, lw=0.3)
    save(figure, png, "build/plots/settle_tt")
    plt.close(figure)


def draw_spectrum(plt, frequency, bins, alone, png):
    relative = 20 * np.log10(np.maximum(np.abs(bins), 1e-30) / abs(alone))
    floor = min(-140, np.floor(relative.min() / 20) * 20)
    tone = frequency[bench.TONE_BIN - 1]
    figure, axis = plt.subplots(figsize=SIZE)
    axis.vlines([tone], floor, [0], color="0.6", lw=3, label="tone alone (.ac reference)")
    axis.vlines(frequency, floor, relative, color="tab:blue", lw=0.8, label="tone and replica (transient)")
    depth = relative[bench.TONE_BIN - 1]
    axis.plot(tone, depth, "o", color="tab:red", ms=3)
    axis.annotate(f"tone bin {depth:.1f} dB", (tone, depth), xytext=(8, 0), textcoords="offset points",
                  fontsize=7, va="center", color="tab:red")
    axis.set_xscale("log")
    axis.set_xlim(frequency[0] * 0.8, frequency[-1] * 1.2)
    axis.set_ylim(floor, 10)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output bin against the tone alone (dB)")
    axis.set_title(f"Output over {bench.WINDOW} clock periods at tt (cancel bench, {NETLIST})", fontsize=8)
    axis.legend(loc="upper right", fontsize=7)
    axis.grid(True, lw=0.3)
    save(figure, png, "build/plots/cancel_tt")
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", help="folder of the run folders, e.g. build/plots")
    parser.add_argument("docs", help="folder for the PNGs")
    args = parser.parse_args()
    docs = pathlib.Path(args.docs)

    # read everything first, so that a missing run leaves every picture as it was
    try:
        loops = loop_curves(args.runs)
        step = read_step(run_file(args.runs, "settle", "tt", "step.txt"))
        settled = read_figures(run_file(args.runs, "settle", "tt", "command.log"), ["settle_ns"])["settle_ns"]
        cancel = cancel_curves(args.runs)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)

    # matplotlib is loaded here only, so that the tests of the readers run without it
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    draw_loop(plt, loops, docs / "loop_gain.png")
    draw_step(plt, *step, settled, docs / "settle_step.png")
    draw_spectrum(plt, *cancel, docs / "cancel_spectrum.png")


if __name__ == "__main__":
    main()
