import math
from pathlib import Path

import numpy as np
import pytest

from altcor import measure
from altcor.pattern import PIXEL, Pixel, read_pixels, sample_times, write_pixels


# PIXEL ERRORS

def ideal_channel(signals, gain=1.5, dark=0.85):
    return dark - gain * np.asarray(signals)


def test_pixel_errors_counts_one_outlier():
    signals = np.linspace(0, 0.3, 40)
    outputs = ideal_channel(signals)
    outputs[7] += 3e-3
    errors, gain = measure.pixel_errors(signals, outputs)
    assert errors == 1
    assert gain == pytest.approx(1.5, abs=2e-3)


def test_pixel_errors_passes_a_clean_line():
    signals = np.linspace(0, 0.3, 40)
    assert measure.pixel_errors(signals, ideal_channel(signals)) == (0, pytest.approx(1.5))


def test_pixel_errors_fails_every_pixel_at_twice_the_gain():
    signals = np.linspace(0, 0.3, 40)
    errors, gain = measure.pixel_errors(signals, ideal_channel(signals, gain=3.0))
    assert (errors, gain) == (40, pytest.approx(3.0))


def test_pixel_errors_fails_every_pixel_with_a_swapped_sign():
    signals = np.linspace(0, 0.3, 40)
    errors, gain = measure.pixel_errors(signals, ideal_channel(signals, gain=-1.5))
    assert (errors, gain) == (40, pytest.approx(-1.5))


def test_pixel_errors_tolerance_edge():
    signals = np.linspace(0, 0.3, 41)
    outputs = ideal_channel(signals)
    outputs[20] += 1.5e-3  # the fit takes a little of it, so it stays inside 2 mV
    assert measure.pixel_errors(signals, outputs)[0] == 0
    outputs[20] += 1.0e-3
    assert measure.pixel_errors(signals, outputs)[0] == 1


# PIXEL RESIDUAL OFF A PLANE

def plane_channel(signals, resets, gain=1.5, reset_gain=0.004, dark=0.85):
    return dark - gain * np.asarray(signals) + reset_gain * (np.asarray(resets) - 1.0)


def plane_pixels():
    generator = np.random.default_rng(7)
    return generator.uniform(0, 0.3, 40), generator.uniform(0.9, 1.1, 40)


def test_plane_residual_is_zero_on_a_plane_with_reset_dependence():
    signals, resets = plane_pixels()
    outputs = plane_channel(signals, resets)
    assert measure.plane_residual_mv(signals, resets, outputs) == pytest.approx(0, abs=1e-9)


def test_plane_residual_finds_one_outlier_in_mv():
    signals, resets = plane_pixels()
    outputs = plane_channel(signals, resets)
    outputs[11] += 1.0e-3
    worst = measure.plane_residual_mv(signals, resets, outputs)
    assert 0.85 < worst < 1.0  # the fit takes a little of it
    outputs[11] += 1.0e-3
    assert measure.plane_residual_mv(signals, resets, outputs) == pytest.approx(2 * worst, rel=0.01)


def test_plane_residual_takes_the_larger_of_two_outliers_in_both_orders():
    signals, resets = plane_pixels()
    for first, second in ((0.5e-3, -1.2e-3), (-1.2e-3, 0.5e-3)):
        outputs = plane_channel(signals, resets)
        outputs[3] += first
        outputs[30] += second
        assert 1.0 < measure.plane_residual_mv(signals, resets, outputs) < 1.2


def test_plane_residual_keeps_a_bend_in_the_signal():
    signals, resets = plane_pixels()
    bent = plane_channel(signals, resets) + 0.05 * (signals - 0.15) ** 2
    assert measure.plane_residual_mv(signals, resets, bent) > 0.3


def test_plane_residual_needs_a_range_of_resets():
    signals, _ = plane_pixels()
    with pytest.raises(measure.MeasureError):
        measure.plane_residual_mv(signals, np.full(40, 1.0), plane_channel(signals, np.full(40, 1.0)))


def test_plane_residual_refuses_unequal_inputs():
    signals, resets = plane_pixels()
    with pytest.raises(measure.MeasureError):
        measure.plane_residual_mv(signals, resets[:-1], plane_channel(signals, resets))


# NONLINEARITY

def test_nonlinearity_of_a_middle_bump():
    # Three points with the middle one raised by d: residuals -d/3, 2d/3, -d/3, slope unchanged.
    bump = 0.9e-3
    signals = np.array([0.0, 0.15, 0.3])
    outputs = ideal_channel(signals) + np.array([0, bump, 0])
    expected = 100 * (2 * bump / 3) / (1.5 * 0.3)
    assert measure.nonlinearity_pct(signals, outputs) == pytest.approx(expected, rel=1e-9)


def test_nonlinearity_is_zero_on_a_line():
    signals = np.linspace(0, 0.3, 16)
    assert measure.nonlinearity_pct(signals, ideal_channel(signals)) == pytest.approx(0, abs=1e-9)


# PEDESTAL

def test_held_step_takes_the_larger_step_in_both_orders():
    resets = [0.95, 0.95, 1.05, 1.05, 0.95, 0.95]
    up_small = [0.7, 0.7, 0.7005, 0.7005, 0.6992, 0.6992]
    up_large = [0.7, 0.7, 0.7013, 0.7013, 0.7008, 0.7008]
    assert measure.held_step_mv(resets, up_small) == pytest.approx(1.3)
    assert measure.held_step_mv(resets, up_large) == pytest.approx(1.3)


def test_held_step_needs_a_step():
    with pytest.raises(measure.MeasureError):
        measure.held_step_mv([1.0, 1.0, 1.0], [0.7, 0.7, 0.7])


def test_held_step_leaves_out_a_single_pixel():
    with pytest.raises(measure.MeasureError):
        measure.held_step_mv([1.0, 1.0, 1.1, 1.0, 1.0], [0.7, 0.7, 0.701, 0.7, 0.7])


def test_single_pixel_takes_either_neighbour():
    resets = [1.0, 1.0, 1.1, 1.0, 1.0, 0.9, 1.0, 1.0]
    outputs = [0.7, 0.6998, 0.7010, 0.7002, 0.7, 0.7, 0.6993, 0.7]
    # 1.1 V pixel: 1.2 mV from the one before, 0.8 mV to the one after; 0.9 V pixel: 0 and 0.7 mV
    assert measure.single_pixel_mv(resets, outputs) == pytest.approx(1.2)


def test_single_pixel_needs_one():
    with pytest.raises(measure.MeasureError):
        measure.single_pixel_mv([0.95, 0.95, 1.05, 1.05], [0.7, 0.7, 0.7, 0.7])


def test_runs_split_where_the_signal_changes():
    pixels = [Pixel(1.0, 0.15), Pixel(1.0, 0.15), Pixel(1.0, 0.3), Pixel(1.0, 0.15)]
    assert measure.runs_at(pixels, 0.15) == [[0, 1], [3]]


# WAKE-UP

def test_wake_time_from_release_to_the_settled_sample():
    instants = np.arange(10) * PIXEL + 45e-9
    reference = np.full(10, 0.7)
    woken = reference + np.array([0.5, 0.5, 0.02, 0.0005, 0.003, 0.0002, 0, 0, 0, 0])
    # sample 4 is the last one off, so the channel counts as awake from sample 5
    assert measure.wake_time(instants, woken, reference, release=0.0) == pytest.approx(instants[5])


def test_wake_time_ignores_samples_before_release():
    instants = np.arange(6) * PIXEL + 45e-9
    reference = np.full(6, 0.7)
    woken = reference + np.array([0.4, 0.4, 0, 0, 0, 0])
    assert measure.wake_time(instants, woken, reference, release=instants[1] + 1e-9) == pytest.approx(instants[2] - instants[1] - 1e-9)


def test_wake_time_of_a_frozen_output_is_none():
    instants = np.arange(6) * PIXEL
    reference = np.linspace(0.5, 0.8, 6)
    assert measure.wake_time(instants, np.full(6, 0.5), reference, release=0.0) is None


# READY EDGE

def clocked_waveforms(ready_edge_index, release=1.0e-6, period=200e-9, first_rise=1.1e-6, stop=9e-6, vdd=1.8):
    """clk with 2 ns edges, rising first at first_rise, and ready rising 0.5 ns after the given edge."""
    time = np.arange(0, stop, 0.5e-9)
    phase = (time - first_rise + period) % period
    clk = vdd * np.clip(np.minimum(phase / 2e-9, (period / 2 + 2e-9 - phase) / 2e-9), 0, 1)
    ready_at = first_rise + (ready_edge_index - 1) * period + 1e-9 + 0.5e-9
    ready = np.where(time >= ready_at, vdd, 0.0)
    return time, clk, ready, ready_at


def test_ready_edge_counts_32_edges():
    time, clk, ready, ready_at = clocked_waveforms(32)
    cycles, instant = measure.ready_edge(time, clk, ready, 1.0e-6, 0.9)
    assert cycles == 32
    assert instant == pytest.approx(ready_at, abs=1e-9)


def test_ready_edge_one_short_and_one_late():
    for index in (31, 33, 16):
        time, clk, ready, _ = clocked_waveforms(index)
        assert measure.ready_edge(time, clk, ready, 1.0e-6, 0.9)[0] == index


def test_ready_edge_ignores_edges_before_release():
    time, clk, ready, _ = clocked_waveforms(32)
    # releasing one period later drops one edge from the count
    assert measure.ready_edge(time, clk, ready, 1.2e-6, 0.9)[0] == 31


def test_ready_edge_needs_ready_low_at_release():
    time, clk, _, _ = clocked_waveforms(32)
    assert measure.ready_edge(time, clk, np.full(len(time), 1.8), 1.0e-6, 0.9) is None


def test_ready_edge_of_a_ready_that_never_rises_is_none():
    time, clk, _, _ = clocked_waveforms(32)
    assert measure.ready_edge(time, clk, np.zeros(len(time)), 1.0e-6, 0.9) is None


def test_ready_edge_release_outside_the_run_fails():
    time, clk, ready, _ = clocked_waveforms(32)
    with pytest.raises(measure.MeasureError):
        measure.ready_edge(time, clk, ready, 20e-6, 0.9)


def test_rising_edges_interpolates_and_skips_falls():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.8, 1.8, 0.0, 1.2])
    assert measure.rising_edges(time, values, 0.9) == pytest.approx([0.5, 3.75])
    assert measure.rising_edges(time, values, 1.5) == pytest.approx([1.5 / 1.8])


def test_rising_edges_of_unequal_lengths_fails():
    with pytest.raises(measure.MeasureError):
        measure.rising_edges([0.0, 1.0, 2.0], [0.0, 1.8], 0.9)


def test_error_after_takes_the_worst_sample_from_the_start_on():
    instants = np.arange(6) * PIXEL
    reference = np.full(6, 0.7)
    woken = reference + np.array([0.3, 0.0, -0.0004, 0.0002, 0.0, 0.0])
    assert measure.error_after(instants, woken, reference, instants[1]) == pytest.approx(0.0004)
    assert measure.error_after(instants, reference, woken, instants[1]) == pytest.approx(0.0004)
    assert measure.error_after(instants, woken, reference, 0.0) == pytest.approx(0.3)
    assert measure.error_after(instants, woken, reference, instants[-1] + 1e-9) is None


# START-UP

def test_start_time_of_an_exponential_rise():
    time = np.linspace(0, 10e-6, 20001)
    tau, begin = 0.2e-6, 1e-6
    current = -1.4e-3 * np.where(time > begin, 1 - np.exp(-(time - begin) / tau), 0)  # a supply current, negative
    assert measure.start_time(time, current, start=begin, design=1.4e-3) == pytest.approx(tau * math.log(10), rel=1e-3)


def test_start_time_counts_from_the_later_start_and_is_never_negative():
    time = np.linspace(0, 10e-6, 2001)
    current = np.where(time > 1e-6, 1.4e-3, 0.0)
    assert measure.start_time(time, current, start=3e-6, design=1.4e-3) == 0.0


def test_start_time_of_a_dead_core_is_none():
    time = np.linspace(0, 10e-6, 2001)
    leakage = np.full(time.size, 2e-9)
    assert measure.start_time(time, leakage, start=1e-6, design=1.4e-3) is None


def test_start_time_of_a_runaway_core_is_none():
    time = np.linspace(0, 10e-6, 2001)
    assert measure.start_time(time, np.full(time.size, 3.0e-3), start=0.0, design=1.4e-3) is None


# PHASE MARGIN

def two_pole_loop(frequency, dc_gain, first, second):
    return dc_gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


@pytest.mark.parametrize("second", [20e6, 60e6])
def test_phase_margin_of_two_poles(second):
    frequency = np.logspace(2, 10, 4001)
    loop = two_pole_loop(frequency, 1e4, 3e3, second)
    dense = np.logspace(6, 9, 300001)
    unity = dense[np.argmin(np.abs(np.abs(two_pole_loop(dense, 1e4, 3e3, second)) - 1))]
    expected = 180 - math.degrees(math.atan(unity / 3e3) + math.atan(unity / second))
    assert measure.phase_margin(frequency, loop) == pytest.approx(expected, abs=0.1)


def test_phase_margin_with_no_crossover_is_none():
    frequency = np.logspace(2, 6, 100)
    assert measure.phase_margin(frequency, np.full(100, 10 + 0j)) is None
    assert measure.phase_margin(frequency, np.full(100, 0.5 + 0j)) is None


# INPUTS

def test_read_table_rejects_missing_and_garbled_files(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "absent.txt", ["time", "out"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time out\n0 0.7\n1e-9 nan\n2e-9 0.7\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(garbled, ["time", "out"])
    garbled.write_text("time out\n0 0.7\n1e-9 0.7x\n2e-9 0.7\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(garbled, ["time", "out"])
    garbled.write_text("time\n0\n1e-9\n2e-9\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(garbled, ["time", "out"])


def test_sample_refuses_instants_outside_the_run():
    with pytest.raises(measure.MeasureError):
        measure.sample([0, 1e-9, 2e-9], [0, 1, 2], [3e-9])


def test_read_pixels_rejects_garbled_rows(tmp_path):
    path = tmp_path / "pattern.csv"
    path.write_text("pixel,reset_v,signal_v\n0,1.0,0.1\n1,one,0.1\n")
    with pytest.raises(ValueError):
        read_pixels(path)
    path.write_text("pixel,reset_v,signal_v\n0,1.0,0.5\n")
    with pytest.raises(ValueError):
        read_pixels(path)


# THE POST SCRIPT END TO END

def write_held_outputs(path, outputs, column="out"):
    instants = sample_times(len(outputs))
    time = np.arange(0, instants[-1] + 60e-9, 1e-9)
    # hold each output from 10 ns before its sample instant to 10 ns after it
    waveform = np.full(time.size, 0.5)
    for instant, value in zip(instants, outputs):
        waveform[(time > instant - 10e-9) & (time < instant + 10e-9)] = value
    np.savetxt(path, np.column_stack([time, waveform]), header=f"time {column}", comments="")


def test_channel_post_script(tmp_path, monkeypatch, capsys):
    pixels = [Pixel(1.05 if index % 2 else 0.95, signal) for index, signal in enumerate(np.linspace(0, 0.3, 12))]
    write_pixels(tmp_path / "pattern.csv", pixels)
    outputs = plane_channel([pixel.signal for pixel in pixels], [pixel.reset for pixel in pixels])
    outputs[4] -= 5e-3
    write_held_outputs(tmp_path / "channel.txt", outputs)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["channel", str(tmp_path / "pattern.csv")]) == 0
    printed = capsys.readouterr().out
    assert "pixel_errors = 1" in printed
    assert "cds_gain = 1.49" in printed  # the outlier pulls the fit a little
    residual = float(printed.split("pixel_residual_mv = ")[1].split()[0])
    assert 4.0 < residual < 5.0


def test_pedestal_post_script_reads_held_and_single_steps(tmp_path, monkeypatch, capsys):
    steps = [0.95] * 2 + [1.05] * 2 + [0.95] * 2
    singles = [1.0, 1.0, 1.1, 1.0, 1.0]
    pixels = [Pixel(reset, 0.15) for reset in steps] + [Pixel(reset, 0.30) for reset in steps] + [Pixel(reset, 0.15) for reset in singles]
    write_pixels(tmp_path / "pattern.csv", pixels)
    outputs = np.array([0.7] * 6 + [0.5] * 6 + [0.7] * 5)
    outputs[2:4] += 0.4e-3   # mid-scale step up
    outputs[8:10] -= 1.1e-3  # full-scale step up, the other way
    outputs[14] += 0.9e-3    # the single pixel; its step from pixel 5 across the full-scale run is no step
    write_held_outputs(tmp_path / "pedestal.txt", outputs)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["pedestal", str(tmp_path / "pattern.csv")]) == 0
    printed = capsys.readouterr().out
    assert "pedestal_mv = 0.4" in printed
    assert "pedestal_single_mv = 0.9" in printed
    assert "pedestal_full_scale_mv = 1.1" in printed


def test_post_script_fails_without_its_data(tmp_path, monkeypatch):
    write_pixels(tmp_path / "pattern.csv", [Pixel(1.0, 0.1)] * 3)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["channel", str(tmp_path / "pattern.csv")]) == 1


# WAKE-UP TABLE

def test_wakeup_table_without_clk_and_ready_fails(tmp_path, monkeypatch):
    (tmp_path / "wakeup.txt").write_text("time reference woken\n0 0.7 0.7\n1e-5 0.7 0.7\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    pattern = Path(__file__).parent / "cases" / "pattern40.csv"
    assert measure.main(["wakeup", str(pattern), "--release", "1e-6"]) == 1
