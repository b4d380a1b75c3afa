"""The channel model: CDS transfer, noise after CDS, gain and dynamic range.

Every noise figure here is an estimate from ngspice's .noise, which treats the switches as
continuous and whose devices are silent in a transient.
"""

import math
from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23     # J/K
DELTA_T = 100e-9             # clamp instant to sample instant, s
PIXEL_TIME = 200e-9          # 5 MS/s
FULL_SCALE = 0.300           # input signal range, V
GRID_STEP = 10e3             # linear integration grid, Hz
STOP_FREQUENCY = 1e9         # upper end of every noise integral, Hz
FRAME_PIXELS = 1024 * 1024   # 0.21 s at 5 MS/s


class ModelError(ValueError):
    pass


# TRANSFER FUNCTIONS

def cds_weight(frequency, delta_t=DELTA_T):
    """|1 - exp(-j 2 pi f dt)|^2 = 4 sin^2(pi f dt): the clamp and sample difference."""
    return 4 * np.sin(np.pi * np.asarray(frequency, dtype=float) * delta_t) ** 2


def one_pole(frequency, f0):
    return 1 / (1 + (np.asarray(frequency, dtype=float) / f0) ** 2)


def cds_response(frequency, f0, delta_t=DELTA_T):
    """Power transfer from the preamp input to the CDS difference, per unit of preamp gain."""
    return cds_weight(frequency, delta_t) * one_pole(frequency, f0)


# SPECTRA

def check_spectrum(frequency, density):
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 10:
        raise ModelError("a spectrum needs ten or more points, one density a frequency")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise ModelError("the spectrum has a non-finite point")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ModelError("the spectrum's frequencies are not positive and increasing")
    if np.any(density <= 0):
        raise ModelError("the spectrum has a density at or below zero")
    return frequency, density


def on_linear_grid(frequency, density, stop=STOP_FREQUENCY, step=GRID_STEP):
    """The density on a linear grid from the sweep's first point to stop, interpolated in log-log.

    ngspice sweeps noise on a logarithmic grid, which undersamples 4 sin^2(pi f dt) (it repeats
    every 1/dt), so the weighting is applied on this linear grid and only the smooth density is
    interpolated. A power law (white, 1/f, f^2) is interpolated exactly.
    """
    frequency, density = check_spectrum(frequency, density)
    if stop > frequency[-1] * (1 + 1e-9):
        raise ModelError(f"the sweep ends at {frequency[-1]:g} Hz, below the stop frequency {stop:g} Hz")
    grid = np.arange(frequency[0], stop + step / 2, step)
    return grid, log_interpolate(grid, frequency, density)


def refer_to_input(output_density, response):
    """An output density referred to the input through the closed-loop response at each frequency."""
    return np.asarray(output_density, dtype=float) / np.abs(np.asarray(response)) ** 2


def log_interpolate(points, frequency, density):
    return np.exp(np.interp(np.log(points), np.log(frequency), np.log(density)))


def integrate(frequency, values):
    frequency, values = np.asarray(frequency, dtype=float), np.asarray(values, dtype=float)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(frequency)))


# NOISE AFTER CDS

def amplifier_variance(frequency, density, f0, delta_t=DELTA_T, stop=STOP_FREQUENCY, above=0.0):
    """The input-referred density S(f) integrated against 4 sin^2(pi f dt) / (1 + (f/f0)^2).

    With above > 0, only the part above that frequency.
    """
    grid, values = on_linear_grid(frequency, density, stop)
    weighted = values * cds_response(grid, f0, delta_t)
    if above > 0:
        weighted = np.where(grid >= above, weighted, 0.0)
    return integrate(grid, weighted)


def output_variance(frequency, output_density, gain, delta_t=DELTA_T, stop=STOP_FREQUENCY):
    """The output density at pre integrated against 4 sin^2(pi f dt) with no extra pole, over G^2."""
    grid, values = on_linear_grid(frequency, output_density, stop)
    return integrate(grid, values * cds_weight(grid, delta_t)) / gain ** 2


def network_variance(frequency, output_density, gain, network, delta_t=DELTA_T, stop=STOP_FREQUENCY):
    """As output_variance, weighted by the sample network's response from pre to hold.

    network is |hold / pre| in the sample state, normalised to 1 where it is flat; it falls at the
    bandwidth of the sample switch with Cc and Ch, which the one-pole reading does not see.
    """
    grid, values = on_linear_grid(frequency, output_density, stop)
    weight = np.interp(np.log(grid), np.log(frequency), np.asarray(network, dtype=float)) ** 2
    return integrate(grid, values * cds_weight(grid, delta_t) * weight) / gain ** 2


def ktc_variance(clamp_capacitance, hold_capacitance, temperature_c, gain):
    """kT/Cc + kT/Ch, referred to the input by the preamp gain."""
    kt = BOLTZMANN * (temperature_c + 273.15)
    return (kt / clamp_capacitance + kt / hold_capacitance) / gain ** 2


def white_one_pole_variance(density, f0, delta_t=DELTA_T):
    """White density e^2 through one pole after CDS: e^2 pi f0 (1 - exp(-2 pi f0 dt))."""
    return density * math.pi * f0 * (1 - math.exp(-2 * math.pi * f0 * delta_t))


def dynamic_range_db(noise, full_scale=FULL_SCALE):
    return 20 * math.log10(full_scale / noise)


# FRAME NOISE

def frame_mean_variance(frequency, density, f0, pixels=FRAME_PIXELS, pixel_time=PIXEL_TIME,
                        delta_t=DELTA_T, stop=STOP_FREQUENCY):
    """Variance of the mean of a frame of CDS samples, taken one a pixel.

    The mean of N samples spaced T apart weights the CDS spectrum with
    D(f) = sin^2(pi f N T) / (N^2 sin^2(pi f T)), whose lobes repeat every 1/T. The spectrum is
    folded into 0 to 1/(2T), and D is used as it is up to 50 lobe widths and by its average above,
    where it swings far faster than the folded spectrum.
    """
    frequency, density = check_spectrum(frequency, density)
    nyquist = 1 / (2 * pixel_time)
    lobe = 1 / (pixels * pixel_time)
    near = np.linspace(0, 50 * lobe, 2001)
    far = np.geomspace(50 * lobe, nyquist, 4000)[1:]
    grid = np.concatenate([near, far])

    def spectrum(points):
        points = np.asarray(points, dtype=float)
        inside = (points >= frequency[0]) & (points <= stop)
        values = np.zeros_like(points)
        values[inside] = log_interpolate(points[inside], frequency, density) * cds_response(points[inside], f0, delta_t)
        return values

    folded = spectrum(grid)
    for alias in range(1, int(stop * pixel_time) + 1):
        folded += spectrum(alias / pixel_time - grid) + spectrum(alias / pixel_time + grid)

    kernel = np.ones_like(grid)     # D(0) = 1
    close = (grid > 0) & (grid <= 50 * lobe)
    kernel[close] = np.sin(np.pi * grid[close] * pixels * pixel_time) ** 2
    kernel[grid > 50 * lobe] = 0.5
    kernel[grid > 0] /= pixels ** 2 * np.sin(np.pi * grid[grid > 0] * pixel_time) ** 2
    return integrate(grid, folded * kernel)


# THE CHANNEL

@dataclass
class Channel:
    gain: float                  # preamp closed-loop gain G
    f0: float                    # preamp closed-loop -3 dB frequency, Hz
    k: float                     # Cc / (Cc + Ch + Cx)
    follower_gain: float
    dark_out: float              # out for a dark pixel, V
    clamp_capacitance: float     # Cc, F
    hold_capacitance: float      # Ch, F
    temperature: float           # C
    frequency: np.ndarray        # noise sweep, Hz
    input_density: np.ndarray    # S(f) at the preamp's own input pin, V^2/Hz
    output_density: np.ndarray   # at pre, V^2/Hz
    network: np.ndarray          # |hold / pre| in the sample state, flat part 1
    delta_t: float = DELTA_T
    stop: float = STOP_FREQUENCY

    @property
    def cds_gain(self):
        return self.gain * self.k * self.follower_gain

    def output(self, signal):
        """out for a signal below the reset level; out falls as the signal grows."""
        return self.dark_out - self.cds_gain * np.asarray(signal, dtype=float)

    def transfer(self, frequency):
        """|out / in| of the CDS difference against frequency, one-pole preamp."""
        return self.cds_gain * np.sqrt(cds_response(frequency, self.f0, self.delta_t))

    def ktc(self):
        return ktc_variance(self.clamp_capacitance, self.hold_capacitance, self.temperature, self.gain)

    def amplifier(self, above=0.0):
        return amplifier_variance(self.frequency, self.input_density, self.f0, self.delta_t, self.stop, above)

    def pixel_variance(self):
        return self.amplifier() + self.ktc()

    def noise(self):
        """Input-referred noise after CDS, V rms."""
        return math.sqrt(self.pixel_variance())

    def noise_from_output(self):
        """The same from the output density at pre, with no extra pole."""
        amplifier = output_variance(self.frequency, self.output_density, self.gain, self.delta_t, self.stop)
        return math.sqrt(amplifier + self.ktc())

    def noise_at_hold(self):
        """The same through the sample network's own response, with no extra pole."""
        amplifier = network_variance(self.frequency, self.output_density, self.gain, self.network, self.delta_t, self.stop)
        return math.sqrt(amplifier + self.ktc())

    def share_above(self, frequency):
        """Share of the amplifier's variance above a frequency."""
        return self.amplifier(above=frequency) / self.amplifier()

    def dynamic_range(self):
        return dynamic_range_db(self.noise())

    def frame_noise(self, pixels=FRAME_PIXELS):
        """Noise of the mean of a frame of pixels, input-referred, V rms; kT/C is white from pixel to pixel."""
        amplifier = frame_mean_variance(self.frequency, self.input_density, self.f0, pixels, PIXEL_TIME, self.delta_t, self.stop)
        return math.sqrt(amplifier + self.ktc() / pixels)
