import math

import numpy as np
import pytest

from altcor import model
from altcor.measure import MeasureError
from altcor.model_bench import BenchError, channel_gain, clamp_and_hold_units, follower_transfer, gain_and_f0, read_noise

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

def white_one_pole(density, f0):
    return density * math.pi * f0 * (1 - math.exp(-2 * math.pi * f0 * model.DELTA_T))


@pytest.mark.parametrize("f0", [10e6, 40e6])
def test_white_noise_through_one_pole_from_a_dec20_grid(f0):
    density = 6.5e-9 ** 2
    spectrum = np.full_like(DEC20, density)
    assert model.white_one_pole_variance(density, f0) == pytest.approx(white_one_pole(density, f0))
    assert model.amplifier_variance(DEC20, spectrum, f0) == pytest.approx(white_one_pole(density, f0), rel=0.01)


def test_a_sweep_stopped_at_1_ghz_is_recovered_with_its_tail():
    # the one-pole tail above 1 GHz is 2 f0 / (pi 1 GHz), 3.2 % of the variance at 50 MHz
    grid = DEC20[DEC20 <= 1e9 * (1 + 1e-9)]
    density = 6.5e-9 ** 2
    spectrum = np.full_like(grid, density)
    exact = white_one_pole(density, 50e6)
    assert model.amplifier_variance(grid, spectrum, 50e6) == pytest.approx(exact, rel=0.01)
    assert model.tail_share(grid, spectrum, 50e6) == pytest.approx(2 * 50e6 / (math.pi * 1e9), rel=0.05)
    swept_alone = model.amplifier_variance(grid, spectrum, 50e6) - model.tail(grid, spectrum, 50e6)[0]
    assert swept_alone < 0.98 * exact


@pytest.mark.parametrize("f0", [1e12, 30e9])
def test_an_envelope_that_does_not_fall_at_the_end_fails(f0):
    # flat, and falling as f^-1 or slower over the last half decade
    with pytest.raises(model.ModelError, match="falls"):
        model.amplifier_variance(DEC20, np.full_like(DEC20, 1e-16), f0)


def test_an_envelope_falling_as_one_over_f_fails():
    with pytest.raises(model.ModelError, match="falls"):
        model.amplifier_variance(DEC20, 1e-16 * (1 + DEC20 / 40e6), 40e6)


def test_a_tail_above_a_tenth_of_the_variance_fails():
    # white through a 200 MHz pole, stopped at 1 GHz: the tail is about 13 %
    grid = DEC20[DEC20 <= 1e9 * (1 + 1e-9)]
    with pytest.raises(model.ModelError, match="tail"):
        model.amplifier_variance(grid, np.full_like(grid, 1e-16), 200e6)


def test_a_rising_density_is_interpolated_exactly_between_sweep_points():
    # f^2, as an amplifier's input-referred density above its f0
    grid = np.geomspace(1e6, 1e9, 61)
    points = np.array([1.234e7, 5.5e8])
    assert model.log_interpolate(points, grid, grid ** 2 * 1e-30) == pytest.approx(points ** 2 * 1e-30, rel=1e-9)


def test_a_sweep_without_points_in_its_last_half_decade_fails():
    grid = np.concatenate([np.geomspace(1, 1e8, 50), [1e9]])
    with pytest.raises(model.ModelError, match="half decade"):
        model.amplifier_variance(grid, np.ones(51), 40e6)


# KT/C AND REFERRAL TO THE INPUT

def test_ktc_of_the_clamp_and_sample_instants_at_hold():
    # kT at 27 C is 4.144e-21 J. The two terms add to kT/Ch, 4.144e-9 V^2 at hold, for any Cx;
    # with Cc 4 pF, Ch 1 pF and Cx 0.2 pF, k = 0.7692 and G k = 1.538
    k = 4 / 5.2
    assert model.cross_capacitance(4e-12, 1e-12, k) == pytest.approx(0.2e-12, rel=1e-9)
    variance = model.ktc_variance(4e-12, 1e-12, 0.2e-12, 27.0, 2.0, k)
    assert variance == pytest.approx(1.7509e-9, rel=1e-3)
    assert math.sqrt(variance) * 1e6 == pytest.approx(41.84, abs=0.02)
    assert model.ktc_variance(4e-12, 1e-12, 0.0, 27.0, 2.0, 0.8) == pytest.approx(4.1440e-9 / 2.56, rel=1e-3)


def test_the_clamp_term_alone_is_kt_over_the_whole_of_x_and_hold():
    # a huge Ch leaves the clamp's kT/(Cc + Ch + Cx); the sample term falls as 1/Ch^2
    variance = model.ktc_variance(4e-12, 1e-6, 0.2e-12, 27.0, 1.0, 1.0)
    assert variance == pytest.approx(4.1440e-21 / 1e-6, rel=1e-3)


def test_output_density_referred_through_the_models_own_one_pole():
    frequency = np.geomspace(1e3, 1e9, 121)
    output = (5e-9 ** 2) * np.abs(2 / (1 + 1j * frequency / 40e6)) ** 2
    referred = model.refer_to_input(output, 2.0, 40e6, frequency)
    assert referred == pytest.approx(np.full_like(frequency, 5e-9 ** 2), rel=1e-12)


def test_gain_and_f0_of_a_one_pole_response():
    response = 2 / (1 + 1j * DEC20 / 40e6)
    gain, f0 = gain_and_f0(DEC20, response)
    assert gain == pytest.approx(2, rel=1e-6)
    assert f0 == pytest.approx(40e6, rel=0.01)


def channel_from(frequency, response, output_density):
    gain, f0 = gain_and_f0(frequency, response)
    return model.Channel(gain=gain, f0=f0, k=0.77, follower_gain=0.985, dark_out=0.94,
                         clamp_capacitance=4e-12, hold_capacitance=1e-12, temperature=27.0,
                         frequency=frequency, output_density=output_density,
                         network=np.ones_like(frequency))


def test_a_feedthrough_floor_in_the_response_leaves_the_noise_alone():
    # the density at pre is the same; the simulated response gains a capacitive floor of 0.02
    # above 1 GHz, which more than doubles it at 10 GHz
    clean = 2 / (1 + 1j * DEC20 / 40e6)
    coupled = clean + 0.02 * (1j * DEC20 / 300e6) / (1 + 1j * DEC20 / 300e6)
    assert abs(coupled[-1]) > 2 * abs(clean[-1])
    output = (6.5e-9 ** 2) * np.abs(clean) ** 2
    reference = channel_from(DEC20, clean, output).noise()
    assert channel_from(DEC20, coupled, output).noise() == pytest.approx(reference, rel=0.01)


def test_the_channel_noise_is_the_density_at_pre_after_cds_over_g_squared():
    output = (6.5e-9 ** 2) * np.abs(2 / (1 + 1j * DEC20 / 40e6)) ** 2
    channel = channel_from(DEC20, 2 / (1 + 1j * DEC20 / 40e6), output)
    expected = white_one_pole(6.5e-9 ** 2, channel.f0) + channel.ktc()
    assert channel.noise() == pytest.approx(math.sqrt(expected), rel=0.01)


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


def test_units_are_followed_down_the_schematic_hierarchy(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join([
        ".subckt cds vdd vss pre x hold vclamp",
        "xclamp vdd vss pre x vclamp clamp",
        "xsample vdd vss x hold sample",
        ".ends",
        ".subckt clamp vdd vss top bottom level",
        "XC1 bottom top sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1 m=1",
        "XC2 bottom top sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1 m=1",
        "XC3 level inner sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1 m=1",
        ".ends",
        ".subckt sample vdd vss x hold",
        "XM1 x gate hold vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2",
        "+ nf=1",
        "XC1 hold vss sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1 m=1",
        ".ends",
    ]))
    units = clamp_and_hold_units(netlist)
    assert len(units["clamp"]) == 2 and len(units["hold"]) == 1


# FOLLOWER AND CHANNEL RUNS

def test_follower_gain_and_dark_output_from_its_sweep(tmp_path):
    hold = np.arange(0.98, 1.455, 0.01)
    rows = "\n".join(f"{h:.4f} {h:.4f} {0.985 * h - 0.49:.6f}" for h in hold)
    (tmp_path / "model_follower.txt").write_text("v-sweep hold output\n" + rows + "\n")
    gain, dark = follower_transfer(tmp_path)
    assert gain == pytest.approx(0.985, rel=1e-6)
    assert dark == pytest.approx(0.985 * 1.45 - 0.49, abs=1e-6)


def test_a_follower_sweep_short_of_the_clamp_level_fails(tmp_path):
    rows = "\n".join(f"{h:.4f} {h:.4f} {0.985 * h - 0.49:.6f}" for h in np.arange(0.98, 1.30, 0.01))
    (tmp_path / "model_follower.txt").write_text("v-sweep hold output\n" + rows + "\n")
    with pytest.raises(BenchError):
        follower_transfer(tmp_path)


def test_a_missing_channel_run_fails(tmp_path):
    with pytest.raises(MeasureError):
        channel_gain(tmp_path)
