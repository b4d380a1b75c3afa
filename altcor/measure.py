"""Figures that need more than ngspice's own measures, computed from what a testbench wrote.

Run as a testbench's post script, from the project root, with SIGNOFF_DIR set to the run folder:
    python3 -m altcor.measure channel tests/cases/pattern40.csv
Each figure is printed as 'name = value'. A figure that cannot be computed is not printed, and a
missing or garbled input stops the script with an error.
"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from altcor.pattern import read_pixels, sample_times

PIXEL_TOLERANCE = 2e-3       # volts off the best-fit line
GAIN_RANGE = (1.0, 2.0)      # fitted CDS gain outside this fails every pixel
WAKE_TOLERANCE = 1e-3        # volts against the run without power-down
START_FRACTION = 0.9
ALIVE_RANGE = (0.5, 2.0)     # final current as a share of its design value
MID_SCALE = 0.15             # volts of signal for the pedestal row
FULL_SCALE = 0.30


class MeasureError(RuntimeError):
    pass


# READING

def read_table(path, columns):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: too few lines")
    header, rows = lines[0], lines[1:]
    if len(header) != len(columns):
        raise MeasureError(f"{path}: header {header} does not have the columns {columns}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: a line is not numeric ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(columns) or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: ragged or non-finite data")
    return {name: data[:, index] for index, name in enumerate(columns)}


def sample(time, values, instants):
    """Values at the given instants, by linear interpolation; every instant must lie inside the run."""
    time, instants = np.asarray(time), np.asarray(instants, dtype=float)
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time is not increasing")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasureError(f"a sample at {instants.max():g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    return np.interp(instants, time, values)


# LINE FITS

def fit_line(inputs, outputs):
    inputs, outputs = np.asarray(inputs, dtype=float), np.asarray(outputs, dtype=float)
    if inputs.size != outputs.size or inputs.size < 3 or np.ptp(inputs) == 0:
        raise MeasureError("a line needs three or more points over a range of inputs")
    slope, intercept = np.polyfit(inputs, outputs, 1)
    return slope, intercept, outputs - (slope * inputs + intercept)


def pixel_errors(signals, outputs, tolerance=PIXEL_TOLERANCE, gains=GAIN_RANGE):
    """Pixels off the best-fit line, and the CDS gain. out falls as the signal grows, so the gain is minus the slope."""
    slope, _, residuals = fit_line(signals, outputs)
    gain = -slope
    if not gains[0] <= gain <= gains[1]:
        return len(residuals), gain
    return int(np.count_nonzero(np.abs(residuals) > tolerance)), gain


def plane_residual_mv(signals, resets, outputs):
    """Largest pixel residual, in mV, off a plane fitted in signal and reset level.

    The reset dependence that the pedestal row holds is fitted out, so what is left is the
    nonlinearity and the memory of earlier pixels.
    """
    signals, resets, outputs = (np.asarray(values, dtype=float) for values in (signals, resets, outputs))
    if not signals.size == resets.size == outputs.size or signals.size < 4:
        raise MeasureError("a plane needs four or more pixels, with a signal and a reset each")
    if np.ptp(signals) == 0 or np.ptp(resets) == 0:
        raise MeasureError("a plane needs a range of signals and of resets")
    design = np.column_stack([signals, resets, np.ones_like(signals)])
    coefficients, *_ = np.linalg.lstsq(design, outputs, rcond=None)
    return 1e3 * float(np.max(np.abs(outputs - design @ coefficients)))


def nonlinearity_pct(signals, outputs):
    """Largest deviation from the best-fit line, as a share of the output span over the input range."""
    slope, _, residuals = fit_line(signals, outputs)
    span = abs(slope) * np.ptp(np.asarray(signals, dtype=float))
    return 100 * float(np.max(np.abs(residuals))) / span


# STEPS AND SETTLING

def held_step_mv(resets, outputs):
    """The largest output change across a held step: two or more pixels at one reset level, then two or more at another."""
    changes = [abs(outputs[index] - outputs[index - 1]) for index in range(2, len(resets) - 1)
               if resets[index - 2] == resets[index - 1] != resets[index] == resets[index + 1]]
    if not changes:
        raise MeasureError("the pattern has no held reset step")
    return 1e3 * max(changes)


def single_pixel_mv(resets, outputs):
    """The largest output change between a single pixel and either neighbour.

    A single pixel has a reset level unlike the two equal levels beside it, so it carries its own
    reset level and, like the pixel before it, the disturbance of the next reset edge.
    """
    changes = []
    for index in range(1, len(resets) - 1):
        before, this, after = resets[index - 1:index + 2]
        if before == after != this:
            changes += [abs(outputs[index] - outputs[index - 1]), abs(outputs[index + 1] - outputs[index])]
    if not changes:
        raise MeasureError("the pattern has no single pixel")
    return 1e3 * max(changes)


def runs_at(pixels, signal):
    """The runs of neighbouring pixels at one signal, as lists of their indices."""
    runs, run = [], []
    for index, pixel in enumerate(pixels):
        if pixel.signal == signal:
            run.append(index)
        elif run:
            runs, run = runs + [run], []
    return runs + [run] if run else runs


def wake_time(instants, woken, reference, release, tolerance=WAKE_TOLERANCE):
    """Time from release to the first sample after which every sample is within tolerance of the reference.

    None when the last sample is still off, so that a channel that never wakes gives no figure.
    """
    instants, woken, reference = (np.asarray(values, dtype=float) for values in (instants, woken, reference))
    after = instants > release
    if not np.any(after):
        raise MeasureError("no sample after the release")
    instants, off = instants[after], np.abs(woken[after] - reference[after]) > tolerance
    if off[-1]:
        return None
    first = int(np.nonzero(off)[0][-1]) + 1 if np.any(off) else 0
    return float(instants[first] - release)


def rising_edges(time, values, threshold):
    """Instants at which values rise through threshold, by linear interpolation."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if len(time) != len(values) or len(time) < 2:
        raise MeasureError("a waveform needs two or more points, as many as its time")
    below = values < threshold
    crossings = np.nonzero(below[:-1] & ~below[1:])[0]
    share = (threshold - values[crossings]) / (values[crossings + 1] - values[crossings])
    return time[crossings] + share * (time[crossings + 1] - time[crossings])


def ready_edge(time, clk, ready, release, threshold):
    """The instant ready first rises after release, and the rising clk edges from release up to it.

    None when ready is not low at the release or never rises after it.
    """
    time, ready = np.asarray(time, dtype=float), np.asarray(ready, dtype=float)
    if not time[0] <= release < time[-1]:
        raise MeasureError(f"the release at {release:g} s lies outside the run")
    if np.interp(release, time, ready) >= threshold:
        return None
    rises = rising_edges(time, ready, threshold)
    rises = rises[rises > release]
    if not len(rises):
        return None
    edges = rising_edges(time, clk, threshold)
    count = int(np.count_nonzero((edges > release) & (edges <= rises[0])))
    return count, float(rises[0])


def error_after(instants, woken, reference, start):
    """Largest |woken - reference| over the samples at or after start; None with no such sample."""
    instants, woken, reference = (np.asarray(values, dtype=float) for values in (instants, woken, reference))
    chosen = instants >= start
    if not np.any(chosen):
        return None
    return float(np.max(np.abs(woken[chosen] - reference[chosen])))


def start_time(time, current, start, design, fraction=START_FRACTION, alive=ALIVE_RANGE):
    """Time from start until the current last rose through fraction of its final value, never negative.

    The final value is the mean over the last tenth of the run. None when it is outside alive times
    the design value, so that a dead core, which meets its own leakage at once, gives no figure.
    """
    time, current = np.asarray(time, dtype=float), np.abs(np.asarray(current, dtype=float))
    final = float(np.mean(current[time >= time[0] + 0.9 * (time[-1] - time[0])]))
    if not alive[0] * design <= final <= alive[1] * design:
        return None
    low = np.nonzero(current < fraction * final)[0]
    if low.size == 0:
        return 0.0
    last = low[-1]
    if last + 1 >= time.size:
        return None
    level = fraction * final
    crossing = np.interp(level, [current[last], current[last + 1]], [time[last], time[last + 1]])
    return max(0.0, float(crossing - start))


def phase_margin(frequency, loop):
    """Phase margin in degrees of a loop gain that is positive and large at low frequency; None with no crossover."""
    frequency, loop = np.asarray(frequency, dtype=float), np.asarray(loop, dtype=complex)
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        return None
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        return None
    index = below[0]
    phase = np.degrees(np.unwrap(np.angle(loop)))
    # interpolate the phase at unity gain on a log scale
    span = np.log10(magnitude[index - 1]) - np.log10(magnitude[index])
    share = np.log10(magnitude[index - 1]) / span
    crossing = phase[index - 1] + share * (phase[index] - phase[index - 1])
    return float(180 + crossing)


# BENCHES

def _run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def _pattern_outputs(table_name, pattern, column="out"):
    pixels = read_pixels(pattern)
    table = read_table(_run_folder() / table_name, ["time", column])
    return pixels, sample(table["time"], table[column], sample_times(len(pixels)))


def channel(arguments):
    pixels, outputs = _pattern_outputs("channel.txt", arguments.pattern)
    signals, resets = [pixel.signal for pixel in pixels], [pixel.reset for pixel in pixels]
    errors, gain = pixel_errors(signals, outputs)
    return {"pixel_errors": errors, "cds_gain": gain, "pixel_residual_mv": plane_residual_mv(signals, resets, outputs)}


def linearity(arguments):
    pixels, outputs = _pattern_outputs("linearity.txt", arguments.pattern)
    worst = 0.0
    for reset in sorted({pixel.reset for pixel in pixels}):
        chosen = [index for index, pixel in enumerate(pixels) if pixel.reset == reset]
        worst = max(worst, nonlinearity_pct([pixels[index].signal for index in chosen], outputs[chosen]))
    return {"nonlinearity_pct": worst}


def pedestal(arguments):
    """The pedestal at mid-scale signal over held steps and over single pixels, and held steps at full scale.

    Only neighbouring pixels at the same signal are compared.
    """
    pixels, outputs = _pattern_outputs("pedestal.txt", arguments.pattern)
    figures = {}
    for name, signal, measure in (("pedestal_mv", MID_SCALE, held_step_mv), ("pedestal_single_mv", MID_SCALE, single_pixel_mv),
                                  ("pedestal_full_scale_mv", FULL_SCALE, held_step_mv)):
        changes = []
        for run in runs_at(pixels, signal):
            try:
                changes.append(measure([pixels[index].reset for index in run], outputs[run]))
            except MeasureError:
                pass
        if not changes:
            raise MeasureError(f"the pattern has no step for {name} at {signal} V of signal")
        figures[name] = max(changes)
    return figures


def offset(arguments):
    _, outputs = _pattern_outputs("offset.txt", arguments.pattern)
    return {"dark_out_mv": 1e3 * float(np.mean(outputs))}


def _supply():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise MeasureError("SIGNOFF_VDD is not set to a number") from None


WAKEUP_COLUMNS = ["time", "reference", "woken", "clk", "ready", "pd"]   # as benches/wakeup.spice writes them


def wakeup(arguments):
    """wake_us, and the sequencer's ready edge with out's worst error from ready on."""
    pixels = read_pixels(arguments.pattern)
    table = read_table(_run_folder() / "wakeup.txt", WAKEUP_COLUMNS)
    instants = np.array(sample_times(len(pixels)))
    reference = sample(table["time"], table["reference"], instants)
    woken = sample(table["time"], table["woken"], instants)
    figures = {}
    wake = wake_time(instants, woken, reference, arguments.release)
    if wake is not None:
        figures["wake_us"] = wake * 1e6
    edge = ready_edge(table["time"], table["clk"], table["ready"], arguments.release, _supply() / 2)
    if edge is not None:
        cycles, ready_at = edge
        figures["ready_cycles"] = cycles
        figures["ready_us"] = (ready_at - arguments.release) * 1e6
        error = error_after(instants, woken, reference, ready_at)
        if error is not None:
            figures["out_error_at_ready_mv"] = error * 1e3
    return figures


def startup(arguments):
    names = [f"case{index}" for index in range(len(arguments.starts))]
    table = read_table(_run_folder() / "startup.txt", ["time", *names])
    times = [start_time(table["time"], table[name], start, arguments.design) for name, start in zip(names, arguments.starts)]
    figures = {f"start_{name}_us": value * 1e6 for name, value in zip(names, times) if value is not None}
    if None not in times:
        figures["start_us"] = max(times) * 1e6
    return figures


def stability(arguments):
    table = read_table(_run_folder() / "stability.txt", ["frequency", "clamp_re", "clamp_im", "sample_re", "sample_im"])
    margins = {state: phase_margin(table["frequency"], table[f"{state}_re"] + 1j * table[f"{state}_im"]) for state in ("clamp", "sample")}
    figures = {f"{state}_margin_deg": value for state, value in margins.items() if value is not None}
    if None not in margins.values():
        figures["phase_margin_deg"] = min(margins.values())
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m altcor.measure")
    benches = parser.add_subparsers(dest="bench", required=True)
    for name in ("channel", "linearity", "pedestal", "offset"):
        benches.add_parser(name).add_argument("pattern")
    waking = benches.add_parser("wakeup")
    waking.add_argument("pattern")
    waking.add_argument("--release", type=float, required=True, help="pd release time, s")
    starting = benches.add_parser("startup")
    starting.add_argument("--design", type=float, required=True, help="design supply current, A")
    starting.add_argument("--starts", type=float, nargs="+", required=True, help="start of each case, s")
    benches.add_parser("stability")
    arguments = parser.parse_args(argv)
    try:
        figures = globals()[arguments.bench](arguments)
    except (MeasureError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) and math.isfinite(value) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
