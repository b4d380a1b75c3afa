"""Pixel patterns for the channel testbenches, written as the CCD stage's level waveform."""

import csv
from dataclasses import dataclass
from pathlib import Path

# PIXEL TIMING (seconds)
PIXEL = 200e-9
EDGE = 2e-9
RESET_SPIKE = 0.15        # reset clock feedthrough above the new reset level
RESET_END = 10e-9
TRANSFER_START = 95e-9
TRANSFER_DIP = 0.08       # transfer gate feedthrough below the video level
TRANSFER_END = 100e-9
SAMPLE = 245e-9           # the next stage samples out here, in the following pixel
LEAD_PIXELS = 5           # dark pixels at 1.0 V reset while the bias and loops settle
LEAD_RESET = 1.0
TRAIL_PIXELS = 1          # a dark pixel after the pattern, so that the last one sees a next reset


@dataclass(frozen=True)
class Pixel:
    reset: float
    signal: float

    @property
    def video(self):
        return self.reset - self.signal


def read_pixels(path):
    """Read a pattern file with columns pixel, reset_v, signal_v."""
    path = Path(path)
    with path.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{path}: no pixels")
    pixels = []
    for number, row in enumerate(rows):
        try:
            pixel = Pixel(float(row["reset_v"]), float(row["signal_v"]))
        except (KeyError, TypeError, ValueError) as error:
            raise ValueError(f"{path}: row {number + 1} is not a pixel: {row}") from error
        if not 0.85 <= pixel.reset <= 1.15 or not 0.0 <= pixel.signal <= 0.31:
            raise ValueError(f"{path}: row {number + 1} is outside the input range: {row}")
        pixels.append(pixel)
    return pixels


def write_pixels(path, pixels):
    with Path(path).open("w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["pixel", "reset_v", "signal_v"])
        for number, pixel in enumerate(pixels):
            writer.writerow([number, f"{pixel.reset:.4f}", f"{pixel.signal:.4f}"])


def with_lead(pixels):
    """The pattern between its lead-in and its trailing pixel.

    The next stage samples a pixel 45 ns into the following one, after that pixel's reset step, so
    the last pattern pixel needs a successor like every other.
    """
    return [Pixel(LEAD_RESET, 0.0)] * LEAD_PIXELS + list(pixels) + [Pixel(LEAD_RESET, 0.0)] * TRAIL_PIXELS


def sample_times(count):
    """When the next stage samples each pattern pixel, after the lead-in."""
    return [(LEAD_PIXELS + index) * PIXEL + SAMPLE for index in range(count)]


def level_points(pixels):
    """Time and voltage corners of the CCD output level, lead-in included."""
    pixels = with_lead(pixels)
    points = []
    for index, pixel in enumerate(pixels):
        start = index * PIXEL
        points += [
            (start, pixels[index - 1].video if index else pixel.video),
            (start + EDGE, pixel.reset + RESET_SPIKE),
            (start + RESET_END - EDGE, pixel.reset + RESET_SPIKE),
            (start + RESET_END, pixel.reset),
            (start + TRANSFER_START, pixel.reset),
            (start + TRANSFER_START + EDGE, pixel.video - TRANSFER_DIP),
            (start + TRANSFER_END, pixel.video),
        ]
    points.append((len(pixels) * PIXEL, pixels[-1].video))
    return points


def stop_time(count):
    """The transient's end: the last sample of a pattern of this many pixels, plus 55 ns."""
    return sample_times(count)[-1] + 55e-9


def source_line(name, node, pixels):
    """An ngspice PWL voltage source for the level, one corner a line."""
    lines = [f"{name} {node} 0 pwl("]
    lines += [f"+ {time * 1e9:.3f}n {volts:.4f}" for time, volts in level_points(pixels)]
    lines.append("+ )")
    return "\n".join(lines)
