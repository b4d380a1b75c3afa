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
FRAME_PIXELS = 1024 * 1024   # 0.21 s at 5 MS/s
TAIL_SPAN = math.sqrt(10)    # the tail is fitted over the sweep's last half decade
TAIL_SLOPE = 1.5             # the envelope must fall at least this fast there
TAIL_SHARE = 0.10            # largest share of the amplifier's variance left to the tail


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


def on_linear_grid(frequency, density, step=GRID_STEP):
    """The density on a linear grid from the sweep's first point to its last, interpolated in log-log.

    ngspice sweeps noise on a logarithmic grid, which undersamples 4 sin^2(pi f dt) (it repeats
    every 1/dt), so the weighting is applied on this linear grid and only the smooth density is
    interpolated. A power law (white, 1/f, f^2) is interpolated exactly.
    """
    frequency, density = check_spectrum(frequency, density)
    grid = np.arange(frequency[0], frequency[-1] + step / 2, step)
    grid[-1] = min(grid[-1], frequency[-1])
    return grid, log_interpolate(grid, frequency, density)


def refer_to_input(output_density, gain, f0, frequency):
    """An output density referred to the input through the model's own G / (1 + j f / f0).

    The simulated response is not used: above about 1 GHz parasitic feedthrough sets it, and a
    density referred through it would measure coupling rather than noise.
    """
    return np.asarray(output_density, dtype=float) / (gain ** 2 * one_pole(frequency, f0))


def log_interpolate(points, frequency, density):
    return np.exp(np.interp(np.log(points), np.log(frequency), np.log(density)))


def integrate(frequency, values):
    frequency, values = np.asarray(frequency, dtype=float), np.asarray(values, dtype=float)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(frequency)))


# NOISE AFTER CDS

def tail(frequency, density, f0):
    """Variance above the sweep's end, and the envelope's slope over its last half decade.

    The envelope 2 S(f) / (1 + (f/f0)^2) is the weighted density with 4 sin^2 at its mean, so it
    does not vanish where 4 sin^2 does (at the end of a sweep to 10 GHz, f dt = 1000). A power law
    a f^-n fitted to it there is integrated from the end to infinity.
    """
    frequency, density = check_spectrum(frequency, density)
    end = frequency[-1]
    last = frequency >= end / TAIL_SPAN * (1 - 1e-9)
    if np.count_nonzero(last) < 3:
        raise ModelError("the sweep has fewer than three points in its last half decade")
    envelope = 2 * density[last] * one_pole(frequency[last], f0)
    slope, intercept = np.polyfit(np.log(frequency[last]), np.log(envelope), 1)
    falls = -slope
    if falls < TAIL_SLOPE:
        raise ModelError(f"the envelope falls as f^-{falls:.2f} over the last half decade, slower than f^-{TAIL_SLOPE}")
    return math.exp(intercept) * end ** (1 - falls) / (falls - 1), falls


def amplifier_variance(frequency, density, f0, delta_t=DELTA_T, above=0.0):
    """The input-referred density S(f) integrated against 4 sin^2(pi f dt) / (1 + (f/f0)^2).

    The integral runs to the sweep's end and the fitted tail is added; a tail above a tenth of the
    whole fails. With above > 0, only the part above that frequency.
    """
    grid, values = on_linear_grid(frequency, density)
    weighted = values * cds_response(grid, f0, delta_t)
    above_end, _ = tail(frequency, density, f0)
    whole = integrate(grid, weighted) + above_end
    if above_end > TAIL_SHARE * whole:
        raise ModelError(f"the tail above the sweep is {100 * above_end / whole:.1f} % of the variance")
    if above > 0:
        return integrate(grid, np.where(grid >= above, weighted, 0.0)) + above_end
    return whole


def tail_share(frequency, density, f0, delta_t=DELTA_T):
    return tail(frequency, density, f0)[0] / amplifier_variance(frequency, density, f0, delta_t)


def network_variance(frequency, output_density, gain, network, delta_t=DELTA_T):
    """The output density at pre through the sample network to hold, after CDS, over G^2.

    network is |hold / pre| in the sample state, normalised to 1 where it is flat; it falls at the
    bandwidth of the sample switch with Cc and Ch, which the one-pole reading does not see. The
    integral runs to the sweep's end, where the network has long rolled off.
    """
    grid, values = on_linear_grid(frequency, output_density)
    weight = np.interp(np.log(grid), np.log(frequency), np.asarray(network, dtype=float)) ** 2
    return integrate(grid, values * cds_weight(grid, delta_t) * weight) / gain ** 2


def ktc_variance(clamp_capacitance, hold_capacitance, cross_capacitance, temperature_c, gain, k):
    """The clamp's and the sample switch's kT/C at hold, referred to the input by G k.

    At the clamp instant kT is left on Cc + Ch + Cx. At the sample instant kT/Ch is left on hold,
    shared with Cc + Cx through the floating x.
    """
    kt = BOLTZMANN * (temperature_c + 273.15)
    total = clamp_capacitance + hold_capacitance + cross_capacitance
    clamp = kt / total
    sample = kt / hold_capacitance * (clamp_capacitance + cross_capacitance) / total
    return (clamp + sample) / (gain * k) ** 2


def cross_capacitance(clamp_capacitance, hold_capacitance, k):
    """Cx of x from k = Cc / (Cc + Ch + Cx)."""
    return clamp_capacitance / k - clamp_capacitance - hold_capacitance


def white_one_pole_variance(density, f0, delta_t=DELTA_T):
    """White density e^2 through one pole after CDS: e^2 pi f0 (1 - exp(-2 pi f0 dt))."""
    return density * math.pi * f0 * (1 - math.exp(-2 * math.pi * f0 * delta_t))


def dynamic_range_db(noise, full_scale=FULL_SCALE):
    return 20 * math.log10(full_scale / noise)


# FRAME NOISE

def frame_mean_variance(frequency, density, f0, pixels=FRAME_PIXELS, pixel_time=PIXEL_TIME, delta_t=DELTA_T):
    """Variance of the mean of a frame of CDS samples, taken one a pixel.

    The mean of N samples spaced T apart weights the CDS spectrum with
    D(f) = sin^2(pi f N T) / (N^2 sin^2(pi f T)), whose lobes repeat every 1/T. The spectrum is
    folded into 0 to 1/(2T), and D is used as it is up to 50 lobe widths and by its average above,
    where it swings far faster than the folded spectrum. The tail above the sweep is left out,
    because it is white from pixel to pixel and averages away as 1/N.
    """
    frequency, density = check_spectrum(frequency, density)
    stop = frequency[-1]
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
    output_density: np.ndarray   # at pre, V^2/Hz
    network: np.ndarray          # |hold / pre| in the sample state, flat part 1
    delta_t: float = DELTA_T

    @property
    def cds_gain(self):
        return self.gain * self.k * self.follower_gain

    @property
    def cross_capacitance(self):
        return cross_capacitance(self.clamp_capacitance, self.hold_capacitance, self.k)

    @property
    def input_density(self):
        """S(f): the density at pre referred to the input through G / (1 + j f / f0)."""
        return refer_to_input(self.output_density, self.gain, self.f0, self.frequency)

    def output(self, signal):
        """out for a signal below the reset level; out falls as the signal grows."""
        return self.dark_out - self.cds_gain * np.asarray(signal, dtype=float)

    def transfer(self, frequency):
        """|out / in| of the CDS difference against frequency, one-pole preamp."""
        return self.cds_gain * np.sqrt(cds_response(frequency, self.f0, self.delta_t))

    def ktc(self):
        return ktc_variance(self.clamp_capacitance, self.hold_capacitance, self.cross_capacitance,
                            self.temperature, self.gain, self.k)

    def amplifier(self, above=0.0):
        return amplifier_variance(self.frequency, self.input_density, self.f0, self.delta_t, above)

    def tail_share(self):
        return tail_share(self.frequency, self.input_density, self.f0, self.delta_t)

    def pixel_variance(self):
        return self.amplifier() + self.ktc()

    def noise(self):
        """Input-referred noise after CDS, V rms."""
        return math.sqrt(self.pixel_variance())

    def noise_at_hold(self):
        """The same through the sample network's own response, with no extra pole."""
        amplifier = network_variance(self.frequency, self.output_density, self.gain, self.network, self.delta_t)
        return math.sqrt(amplifier + self.ktc())

    def share_above(self, frequency):
        """Share of the amplifier's variance above a frequency."""
        return self.amplifier(above=frequency) / self.amplifier()

    def dynamic_range(self):
        return dynamic_range_db(self.noise())

    def frame_noise(self, pixels=FRAME_PIXELS):
        """Noise of the mean of a frame of pixels, input-referred, V rms; kT/C is white from pixel to pixel."""
        amplifier = frame_mean_variance(self.frequency, self.input_density, self.f0, pixels, PIXEL_TIME, self.delta_t)
        return math.sqrt(amplifier + self.ktc() / pixels)
