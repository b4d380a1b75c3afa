import math

import numpy as np
import pytest

from altcor import records
from altcor.measure import MeasureError
from altcor.pattern import PIXEL


def test_sine_amplitude_of_a_known_sine_with_offset():
    times = np.arange(0, 4e-6, 1e-9)
    values = 1.0 + 0.05 * np.sin(2 * math.pi * 2.3e6 * times + 0.7)
    assert records.sine_amplitude(times, values, 2.3e6) == pytest.approx(0.05, rel=1e-6)


def test_sine_amplitude_of_a_sampled_sine_above_the_pixel_rate():
    # sampled once a pixel, 6.1 MHz aliases to 1.1 MHz but the fit at the true frequency still holds
    times = np.arange(20) * PIXEL + 45e-9
    values = 0.8 - 0.1 * np.cos(2 * math.pi * 6.1e6 * times)
    assert records.sine_amplitude(times, values, 6.1e6) == pytest.approx(0.1, rel=1e-6)


def test_a_sine_at_half_the_pixel_rate_cannot_be_fitted_from_pixel_samples():
    times = np.arange(20) * PIXEL
    with pytest.raises(MeasureError):
        records.sine_amplitude(times, np.sin(2 * math.pi * 2.5e6 * times + 0.3), 2.5e6)


def test_too_few_samples_fail():
    with pytest.raises(MeasureError):
        records.sine_amplitude([0, 1e-9, 2e-9], [0, 1, 0], 1e6)


def test_transfer_points_give_out_over_in_for_each_channel():
    time = np.arange(0, 5.3e-6, 0.5e-9)
    table = {"time": time}
    gains = [0.4, 1.3, 1.8, 1.9, 0.7]
    for index, (frequency, gain) in enumerate(zip(records.TRANSFER_FREQUENCIES, gains), start=1):
        table[f"in{index}"] = 1.0 + 0.04 * np.sin(2 * math.pi * frequency * time)
        table[f"out{index}"] = 0.9 + gain * 0.04 * np.sin(2 * math.pi * frequency * time + 1.0)
    points = records.transfer_points(table)
    assert [frequency for frequency, _ in points] == list(records.TRANSFER_FREQUENCIES)
    assert [gain for _, gain in points] == pytest.approx(gains, rel=1e-3)


def test_effective_delta_t_is_found_from_points_made_with_it():
    class Stub:
        delta_t = 100e-9

        def transfer(self, frequency):
            return 1.5 * 2 * np.abs(np.sin(np.pi * frequency * self.delta_t))

    stub = Stub()
    stub.delta_t = 97e-9
    points = [(f, float(stub.transfer(f))) for f in records.TRANSFER_FREQUENCIES]
    stub.delta_t = 100e-9
    delta_t, error = records.effective_delta_t(stub, points)
    assert delta_t == pytest.approx(97e-9, abs=0.05e-9)
    assert error < 0.1
    assert stub.delta_t == 100e-9
