"""Records for the datasheet, made outside CI by `make records`.

    python3 -m altcor.records transfer        post script of the cds_transfer testbench
    python3 -m altcor.records write RUNS DOC  the record files, from the run folders under RUNS

The tables go to DOC and are committed. The wake-up waveform is not: it goes to RUNS/wakeup.csv,
from which doc/plots.py draws its plot.
"""

import argparse
import csv
import math
import os
import sys
from pathlib import Path

import numpy as np

from altcor import model
from altcor.measure import WAKEUP_COLUMNS, MeasureError, read_table, sample
from altcor.model_bench import load_channel
from altcor.pattern import PIXEL, SAMPLE, read_pixels, sample_times

TRANSFER_FREQUENCIES = (0.7e6, 2.3e6, 3.7e6, 6.1e6, 8.9e6)   # as in benches/cds_transfer.spice
TRANSFER_SETTLED = 1.2e-6        # loops settled after the sine starts
CORNERS = ("tt", "ss_cold", "ff_hot")
DELTA_TS = np.arange(50e-9, 150e-9 + 1e-12, 10e-9)
PLOT_FREQUENCIES = np.linspace(0.05e6, 25e6, 500)
WAKEUP_STEP = 5e-9               # the wake-up trace for the plot, resampled on this step
GENERATED = "# Written by altcor/records.py (make records); do not edit."


# SINE FITS

def sine_amplitude(times, values, frequency):
    """Amplitude of a sine of known frequency, by least squares with an offset."""
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    if times.size < 4 or times.size != values.size:
        raise MeasureError("a sine fit needs four or more samples")
    phase = 2 * math.pi * frequency * times
    design = np.column_stack([np.cos(phase), np.sin(phase), np.ones_like(times)])
    if np.linalg.matrix_rank(design) < 3:
        raise MeasureError(f"the samples cannot resolve a sine at {frequency:g} Hz")
    (cosine, sine, _), *_ = np.linalg.lstsq(design, values, rcond=None)
    return math.hypot(cosine, sine)


def transfer_points(table, frequencies=TRANSFER_FREQUENCIES):
    """|out / in| of each channel: out sampled once a pixel, in fitted over the same stretch."""
    end = table["time"][-1]
    instants = np.arange(TRANSFER_SETTLED + SAMPLE, end, PIXEL)
    continuous = (table["time"] >= TRANSFER_SETTLED) & (table["time"] <= end)
    points = []
    for index, frequency in enumerate(frequencies, start=1):
        output = sine_amplitude(instants, sample(table["time"], table[f"out{index}"], instants), frequency)
        source = sine_amplitude(table["time"][continuous], table[f"in{index}"][continuous], frequency)
        points.append((frequency, output / source))
    return points


def effective_delta_t(channel, points, candidates=np.arange(90e-9, 110e-9 + 1e-12, 0.05e-9)):
    """The dt for which the model's transfer best fits the transistor points, and the worst error there."""
    frequencies, gains = np.array([f for f, _ in points]), np.array([g for _, g in points])
    original, errors = channel.delta_t, []
    for delta_t in candidates:
        channel.delta_t = delta_t
        errors.append(np.max(np.abs(channel.transfer(frequencies) / gains - 1)))
    channel.delta_t = original
    best = int(np.argmin(errors))
    return float(candidates[best]), 100 * float(errors[best])


def transfer(arguments):
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    columns = ["time", *[f"in{index}" for index in range(1, 6)], *[f"out{index}" for index in range(1, 6)]]
    points = transfer_points(read_table(folder / "cds_transfer.txt", columns))
    return {f"transfer_{index}": gain for index, (_, gain) in enumerate(points, start=1)}


# RECORD FILES

def write_csv(path, header, rows):
    with Path(path).open("w", newline="") as handle:
        handle.write(GENERATED + "\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(header)
        writer.writerows(rows)


def write(arguments):
    runs, doc = Path(arguments.runs), Path(arguments.doc)
    doc.mkdir(parents=True, exist_ok=True)
    channels = {}
    for corner in CORNERS:
        path = runs / f"model_{corner}" / "spec" / "model" / corner / "model_parameters.json"
        if not path.is_file():
            raise MeasureError(f"{path}: no model run at {corner}")
        channels[corner] = load_channel(path)

    rows = []
    for corner in CORNERS:
        channel = channels[corner]
        rows.append([corner, f"{channel.noise() * 1e6:.1f}", f"{100 * channel.tail_share():.2f}",
                     f"{channel.noise_at_hold() * 1e6:.1f}", f"{100 * channel.share_above(3 * channel.f0):.0f}",
                     f"{math.sqrt(channel.ktc()) * 1e6:.1f}", f"{channel.frame_noise() * 1e9:.0f}",
                     f"{channel.noise() / math.sqrt(model.FRAME_PIXELS) * 1e9:.0f}", f"{channel.dynamic_range():.1f}",
                     f"{channel.f0 / 1e6:.1f}", f"{channel.gain:.4f}", f"{channel.k:.4f}", f"{channel.follower_gain:.4f}",
                     f"{channel.cds_gain:.4f}", f"{channel.dark_out:.4f}"])
    write_csv(doc / "model_figures.csv", ["corner", "noise_uv", "tail_pct", "noise_hold_uv", "share_above_3f0_pct",
                                          "ktc_uv", "frame_noise_nv", "pixel_over_root_n_nv", "dr_db", "f0_mhz",
                                          "preamp_gain", "k", "follower_gain", "cds_gain", "dark_out_v"], rows)

    rows = []
    for frequency in PLOT_FREQUENCIES:
        rows.append([f"{frequency:.6g}", *[f"{channels[corner].transfer(frequency):.6g}" for corner in CORNERS]])
    write_csv(doc / "cds_transfer_model.csv", ["frequency_hz", *CORNERS], rows)

    table_path = runs / "cds_transfer" / "spec" / "cds_transfer" / "tt" / "cds_transfer.txt"
    columns = ["time", *[f"in{index}" for index in range(1, 6)], *[f"out{index}" for index in range(1, 6)]]
    points = transfer_points(read_table(table_path, columns))
    write_csv(doc / "cds_transfer_transistors.csv", ["frequency_hz", "tt"], [[f"{f:.6g}", f"{g:.6g}"] for f, g in points])
    fitted = effective_delta_t(channels["tt"], points)
    write_csv(doc / "cds_transfer_fit.csv", ["corner", "effective_delta_t_ns", "worst_error_pct"],
              [["tt", f"{fitted[0] * 1e9:.2f}", f"{fitted[1]:.2f}"]])

    rows = []
    for delta_t in DELTA_TS:
        row = [f"{delta_t * 1e9:.0f}"]
        for corner in CORNERS:
            channel = channels[corner]
            channel.delta_t = delta_t
            noise = channel.noise()
            row += [f"{noise * 1e6:.2f}", f"{model.dynamic_range_db(noise):.2f}", f"{channel.noise_at_hold() * 1e6:.2f}"]
        rows.append(row)
    header = ["delta_t_ns"] + [f"{corner}_{name}" for corner in CORNERS for name in ("noise_uv", "dr_db", "noise_hold_uv")]
    write_csv(doc / "noise_against_delta_t.csv", header, rows)

    pixels = read_pixels(arguments.linearity_pattern)
    table = read_table(runs / "linearity" / "spec" / "linearity" / "tt" / "linearity.txt", ["time", "out"])
    outputs = sample(table["time"], table["out"], sample_times(len(pixels)))
    write_csv(doc / "output_against_input.csv", ["reset_v", "signal_v", "out_v"],
              [[f"{p.reset:.4f}", f"{p.signal:.4f}", f"{o:.6f}"] for p, o in zip(pixels, outputs)])

    table = read_table(runs / "wakeup" / "spec" / "wakeup" / "tt" / "wakeup.txt", WAKEUP_COLUMNS)
    instants = np.arange(table["time"][0], table["time"][-1], WAKEUP_STEP)
    traces = [sample(table["time"], table[name], instants) for name in ("reference", "woken", "pd", "ready")]
    write_csv(runs / "wakeup.csv", ["time_s", "reference_v", "out_v", "pd_v", "ready_v"],
              [[f"{t:.4g}", *[f"{trace[index]:.5f}" for trace in traces]] for index, t in enumerate(instants)])
    return {}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m altcor.records")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("transfer")
    writing = commands.add_parser("write")
    writing.add_argument("runs")
    writing.add_argument("doc")
    writing.add_argument("--linearity-pattern", default="tests/cases/linearity.csv")
    arguments = parser.parse_args(argv)
    try:
        figures = globals()[arguments.command](arguments)
    except (MeasureError, model.ModelError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
