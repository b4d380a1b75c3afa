import math

import numpy as np
import pytest

from altcor import model
from altcor.measure import MeasureError
from altcor.model_bench import BenchError, clamp_and_hold_units, gain_and_f0, read_noise

DEC20 = np.geomspace(0.1, 10e9, 11 * 20 + 1)   # ngspice's dec 20 grid from 0.1 Hz to 10 GHz


# CDS TRANSFER

def test_cds_transfer_at_half_the_sample_rate_is_two():
    frequency = 1 / (2 * model.DELTA_T)
    assert abs(1 - np.exp(-1j * math.pi)) == pytest.approx(2)
    assert math.sqrt(model.cds_weight(frequency)) == pytest.approx(2, rel=1e-12)


def test_cds_transfer_nulls_at_dc_and_at_multiples_of_one_over_dt():
    assert model.cds_weight(0.0) == 0
    assert model.cds_weight(1 / model.DELTA_T) == pytest.approx(0, abs=1e-20)
    assert model.cds_weight(3 / (2 * model.DELTA_T)) == pytest.approx(4)


# WHITE NOISE THROUGH ONE POLE

@pytest.mark.parametrize("f0, stop", [(10e6, model.STOP_FREQUENCY), (40e6, 10e9)])
def test_white_noise_through_one_pole_from_a_dec20_grid(f0, stop):
    density = 6.5e-9 ** 2
    spectrum = np.full_like(DEC20, density)
    exact = density * math.pi * f0 * (1 - math.exp(-2 * math.pi * f0 * model.DELTA_T))
    assert model.white_one_pole_variance(density, f0) == pytest.approx(exact)
    assert model.amplifier_variance(DEC20, spectrum, f0, stop=stop) == pytest.approx(exact, rel=0.01)


def test_a_rising_density_is_interpolated_exactly_between_sweep_points():
    # f^2, as an amplifier's input-referred density above its f0
    grid = np.geomspace(1e6, 1e9, 61)
    points = np.array([1.234e7, 5.5e8])
    assert model.log_interpolate(points, grid, grid ** 2 * 1e-30) == pytest.approx(points ** 2 * 1e-30, rel=1e-9)


def test_the_stop_frequency_must_lie_inside_the_sweep():
    with pytest.raises(model.ModelError):
        model.on_linear_grid(np.geomspace(1, 1e8, 50), np.ones(50), stop=1e9)


# KT/C AND REFERRAL TO THE INPUT

def test_ktc_of_the_clamp_and_hold_capacitors_at_the_input():
    # kT at 27 C is 4.144e-21 J; 4 pF and 1 pF give 5.18e-9 V^2, over G^2 = 4
    variance = model.ktc_variance(4e-12, 1e-12, 27.0, 2.0)
    assert variance == pytest.approx(1.2951e-9, rel=1e-3)
    assert math.sqrt(variance) * 1e6 == pytest.approx(35.99, abs=0.02)


def test_output_density_referred_through_the_closed_loop_response():
    frequency = np.geomspace(1e3, 1e9, 121)
    response = 2 / (1 + 1j * frequency / 40e6)
    output = (5e-9 ** 2) * np.abs(response) ** 2
    assert model.refer_to_input(output, response) == pytest.approx(np.full_like(frequency, 5e-9 ** 2), rel=1e-12)


def test_gain_and_f0_of_a_one_pole_response():
    response = 2 / (1 + 1j * DEC20 / 40e6)
    gain, f0 = gain_and_f0(DEC20, response)
    assert gain == pytest.approx(2, rel=1e-6)
    assert f0 == pytest.approx(40e6, rel=0.01)


def test_output_variance_with_no_extra_pole_matches_the_input_referred_form():
    frequency = np.geomspace(0.1, 10e9, 221)
    response = 2 / (1 + 1j * frequency / 40e6)
    output = (6.5e-9 ** 2) * np.abs(response) ** 2
    one_pole = model.amplifier_variance(frequency, np.full_like(frequency, 6.5e-9 ** 2), 40e6)
    assert model.output_variance(frequency, output, 2.0) == pytest.approx(one_pole, rel=0.01)


def test_dynamic_range_of_300_uv():
    assert model.dynamic_range_db(300e-6) == pytest.approx(60.0)


# FRAME NOISE

def test_white_noise_averages_as_one_over_the_pixel_count():
    spectrum = np.full_like(DEC20, 1e-16)
    pixel = model.amplifier_variance(DEC20, spectrum, 40e6)
    for pixels in (100, 1024 * 1024):
        assert model.frame_mean_variance(DEC20, spectrum, 40e6, pixels=pixels) * pixels == pytest.approx(pixel, rel=0.01)


# MISSING OR GARBLED SPECTRA

@pytest.mark.parametrize("density", [
    np.full(221, np.nan),
    -np.ones(221),
    np.ones(220),
    np.zeros(221),
])
def test_a_garbled_spectrum_fails(density):
    with pytest.raises(model.ModelError):
        model.amplifier_variance(DEC20, density, 40e6)


def test_frequencies_out_of_order_fail():
    with pytest.raises(model.ModelError):
        model.amplifier_variance(DEC20[::-1], np.ones(221), 40e6)


def test_a_missing_spectrum_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_noise(tmp_path)


def test_a_garbled_spectrum_file_fails(tmp_path):
    rows = "\n".join(f"{f:.6e} 1e-16 0 0.77" for f in DEC20[:50])
    (tmp_path / "model_response.txt").write_text("frequency response_re response_im network\n" + rows + "\n")
    (tmp_path / "model_noise.txt").write_text("frequency output_density\n" + "1e3 not-a-number\n" * 50)
    with pytest.raises(MeasureError):
        read_noise(tmp_path)


def test_sweeps_on_different_grids_fail(tmp_path):
    response = "\n".join(f"{f:.6e} 2 0 0.77" for f in DEC20[:50])
    noise = "\n".join(f"{2 * f:.6e} 1e-16" for f in DEC20[:50])
    (tmp_path / "model_response.txt").write_text("frequency response_re response_im network\n" + response + "\n")
    (tmp_path / "model_noise.txt").write_text("frequency output_density\n" + noise + "\n")
    with pytest.raises(BenchError):
        read_noise(tmp_path)


# CAPACITORS FROM THE NETLIST

def test_clamp_and_hold_units_are_read_from_the_cds_cell(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join([
        ".subckt preamp vdd vss",
        "X1 a out sky130_fd_pr__cap_mim_m3_1 l=28 w=28",
        ".ends preamp",
        ".subckt cds vdd vss pre x hold",
        "X4 x pre sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66",
        "X5 x pre sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66",
        "X6 hold vss sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66",
        "X7 vss vss sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66",
        ".ends cds",
    ]))
    units = clamp_and_hold_units(netlist)
    assert len(units["clamp"]) == 2 and len(units["hold"]) == 1
    assert units["hold"][0] == {"l": "15.66", "w": "15.66"}


def test_a_netlist_without_the_cds_capacitors_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt cds vdd vss pre x hold\n.ends cds\n")
    with pytest.raises(BenchError):
        clamp_and_hold_units(netlist)
