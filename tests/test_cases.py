import importlib.util
from pathlib import Path

import pytest

from altcor.pattern import LEAD_PIXELS, PIXEL, level_points, read_pixels, sample_times

CASES = Path(__file__).resolve().parent / "cases"


def load_generator():
    spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_committed_cases_match_their_generator(tmp_path):
    generator = load_generator()
    generator.main(tmp_path)
    for name in generator.CASES:
        for suffix in (".csv", ".spice"):
            assert (tmp_path / f"{name}{suffix}").read_text() == (CASES / f"{name}{suffix}").read_text(), name + suffix


def test_pattern_holds_the_worst_steps():
    pixels = read_pixels(CASES / "pattern40.csv")
    assert len(pixels) == 40
    pairs = list(zip(pixels, pixels[1:]))
    assert any(a.reset == 0.9 and a.signal == 0.3 and b.reset == 1.1 for a, b in pairs)
    assert any(a.signal == 0.3 and b.signal == 0.0 for a, b in pairs)
    assert all(0.9 <= pixel.reset <= 1.1 and 0 <= pixel.signal <= 0.3 for pixel in pixels)


def test_level_waveform_sits_at_the_levels_when_sampled():
    pixels = read_pixels(CASES / "pattern40.csv")
    points = level_points(pixels)
    times = [time for time, _ in points]
    assert times == sorted(times)
    # clamp instant at 91 ns sees the reset level, sample instant at 191 ns the video level
    for index, pixel in enumerate(pixels):
        start = (LEAD_PIXELS + index) * PIXEL
        assert level_at(points, start + 91e-9) == pytest.approx(pixel.reset)
        assert level_at(points, start + 191e-9) == pytest.approx(pixel.video)
    assert sample_times(1)[0] == pytest.approx(LEAD_PIXELS * PIXEL + 245e-9)


def test_last_pixel_is_sampled_after_a_next_reset():
    pixels = read_pixels(CASES / "pattern40.csv")
    points = level_points(pixels)
    end = (LEAD_PIXELS + len(pixels)) * PIXEL
    # the trailing pixel's reset spike lies before the last sample instant
    assert level_at(points, end + 5e-9) > pixels[-1].video + 0.1
    assert sample_times(len(pixels))[-1] > end + 10e-9
    assert points[-1][0] >= sample_times(len(pixels))[-1]


def level_at(points, instant):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= instant <= t1:
            return v0 + (v1 - v0) * (instant - t0) / (t1 - t0)
    raise AssertionError("instant outside the waveform")
