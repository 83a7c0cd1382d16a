# ---------------------------------------------------------------------------
# spectrum.py  SNDR, in-band noise and harmonics of a record
# ---------------------------------------------------------------------------

"""Spectral figures of a modulator record, from the model or from transistors.

A record is a sequence of samples at the clock rate in units of full scale, so
a bitstream is +1 and -1 (a 0/1 bitstream is mapped onto them) and a sine of
amplitude 1 is full scale, 0 dBFS. The rules below fix every figure.

- Window: 4-term Blackman-Harris, periodic, over the whole record. Its highest
  sidelobe is -92 dB, far below the in-band floor of the shaped noise.
- Bin power: one-sided and scaled by the window's power, so a sine's power is
  the sum of its lobe and white noise keeps its density.
- Lobes: a tone takes its nearest bin and 4 bins each side. A coherent tone
  leaves nothing beyond 3 bins, and the fourth holds the skirt of a tone that
  is off its bin. DC sits on bin 0 and takes bins 0 to 3.
- Signal: the nearest bin to the given frequency, or else the largest in-band
  bin past the DC lobe. Its lobe must clear the DC lobe and lie inside the band.
- Harmonics 2 to 9: the frequency h f folded into 0 to fs/2. A harmonic is
  resolved when its nearest bin is in band and its lobe clears the DC lobe, the
  signal lobe and every lower resolved harmonic. An unresolved one stays among
  the noise bins, or inside the lobe that it overlaps.
- Noise bins: the in-band bins outside the DC, signal and resolved harmonic
  lobes. At least 8 are needed.
- Floor under a lobe: the DC, signal and each resolved harmonic lobe is given
  one floor a bin, the median of the 32 noise bins nearest to the lobe (all
  of them where the band holds fewer), divided by the expected median of as
  many unit exponential variates, because the power of a noise bin is
  exponentially distributed about its mean. A spur beside a lobe takes a few
  of those bins and barely moves their median, so it is counted once, among
  the noise bins. The window correlates neighbouring bins, so the floor reads
  about 3 % high from 32 bins and 7 % from 11.
- Band: a bin counts by the share of its width, (k - 1/2) to (k + 1/2) bins,
  that lies inside 0 to the band edge, so bin 0 counts half.
- Figures: in-band noise is the weighted sum of the bin powers over the band
  with the floor in place of every lobe. A harmonic is the weighted power of
  its lobe above the floor, negative where the lobe holds less than the floor.
  Distortion is the sum of the resolved harmonics with their signs, so noise
  and distortion together are exactly the weighted power of the band outside
  the DC and signal lobes, with the floor in those two. SNDR is the signal
  over noise and distortion, SNR the signal over noise. Where no harmonic
  stands above the noise, SNDR can read a little above SNR. A harmonic, or a
  distortion, that is not above the floor is given no level.
- A tone half a bin off its bin leaks about -84 dBc into the band through
  the window's sidelobes, so only a coherent record reads an SNR above about
  75 dB.
"""

import argparse
import sys
from dataclasses import dataclass, field

import numpy as np
from scipy.signal.windows import blackmanharris

LOBE = 4
DC_LOBE = 3
FLOOR_BINS = 32
MIN_NOISE_BINS = 8
HARMONICS = 9
FULL_SCALE_POWER = 0.5


class SpectrumError(Exception):
    """The record cannot give the figure asked for."""


@dataclass
class Harmonic:
    order: int
    frequency: float
    bin: int
    power: float


@dataclass
class Spectrum:
    """Figures of one record, with powers in units of full scale squared."""

    points: int
    rate: float
    band: float
    signal_frequency: float
    signal_bin: int
    signal_power: float
    noise_power: float
    noise_bins: int
    harmonics: list = field(default_factory=list)
    unresolved: list = field(default_factory=list)

    @property
    def distortion_power(self):
        return float(sum(harmonic.power for harmonic in self.harmonics))

    @property
    def signal_dbfs(self):
        return decibels(self.signal_power / FULL_SCALE_POWER)

    @property
    def noise_dbfs(self):
        return decibels(self.noise_power / FULL_SCALE_POWER)

    @property
    def snr_db(self):
        return decibels(self.signal_power / self.noise_power)

    @property
    def sndr_db(self):
        return decibels(self.signal_power / (self.noise_power + self.distortion_power))

    @property
    def thd_db(self):
        """Distortion against the signal, None when the distortion is not above the floor."""
        if self.distortion_power <= 0:
            return None
        return decibels(self.distortion_power / self.signal_power)

    def harmonic_dbc(self, order):
        """Level of one harmonic against the signal, None when it is not resolved or lies below the floor."""
        for harmonic in self.harmonics:
            if harmonic.order == order and harmonic.power > 0:
                return decibels(harmonic.power / self.signal_power)
        return None


def decibels(ratio):
    return float(10 * np.log10(ratio)) if ratio > 0 else float("-inf")


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

def as_record(samples):
    """The samples as a one-dimensional array of finite floats."""
    if samples is None:
        raise SpectrumError("no record was given")
    try:
        record = np.asarray(samples, dtype=float)
    except (TypeError, ValueError):
        raise SpectrumError("the record is not a sequence of numbers") from None
    if record.ndim != 1:
        raise SpectrumError(f"the record has {record.ndim} dimensions, not one")
    if record.size == 0:
        raise SpectrumError("the record is empty")
    if not np.all(np.isfinite(record)):
        raise SpectrumError("the record holds a value that is not finite")
    return record


def as_bits(bits):
    """A bitstream of +1/-1 or of 0/1 values as +1 and -1."""
    record = as_record(bits)
    values = set(np.unique(record).tolist())
    if values <= {-1.0, 1.0}:
        return record
    if values <= {0.0, 1.0}:
        return 2 * record - 1
    strange = sorted(values - {-1.0, 0.0, 1.0})
    if strange:
        raise SpectrumError(f"the bitstream holds {strange[0]:g}, which is no bit")
    raise SpectrumError("the bitstream mixes -1, 0 and 1")


def read_bits(path):
    """A bitstream from a text file of whitespace-separated values."""
    try:
        with open(path) as stream:
            words = stream.read().split()
    except OSError as error:
        raise SpectrumError(f"cannot read the bitstream {path}: {error.strerror}") from None
    try:
        values = [float(word) for word in words]
    except ValueError:
        raise SpectrumError(f"{path} holds a word that is not a number") from None
    if not values:
        raise SpectrumError(f"{path} holds no bits")
    return as_bits(values)


# ---------------------------------------------------------------------------
# Spectrum
# ---------------------------------------------------------------------------

def power_spectrum(record):
    """One-sided bin powers of the windowed record, in units of full scale squared."""
    record = as_record(record)
    points = len(record)
    window = blackmanharris(points, sym=False)
    power = np.abs(np.fft.rfft(record * window)) ** 2 / (points * np.sum(window ** 2))
    power[1:(points + 1) // 2] *= 2
    return power


def frequencies(points, rate):
    return np.fft.rfftfreq(points, 1 / rate)


def fold(frequency, rate):
    """Alias of a frequency into 0 to rate/2."""
    folded = frequency % rate
    return rate - folded if folded > rate / 2 else folded


def band_weights(bins, band_bins):
    """Share of each bin's width that lies inside 0 to band_bins."""
    low = np.maximum(np.arange(bins) - 0.5, 0.0)
    high = np.minimum(np.arange(bins) + 0.5, band_bins)
    return np.clip(high - low, 0.0, 1.0)


def median_share(count):
    """Expected median of count unit exponential variates, the power of a noise bin over its mean."""
    harmonic_numbers = np.concatenate(([0.0], np.cumsum(1 / np.arange(1, count + 1))))
    middle = {(count + 1) // 2, count // 2 + 1}
    return float(np.mean([harmonic_numbers[count] - harmonic_numbers[count - rank] for rank in middle]))


def lobe_floor(power, noise_bins, low, high):
    """Mean noise power of a bin under the lobe low to high, from the median of the nearest noise bins."""
    distance = np.maximum(low - noise_bins, noise_bins - high)
    nearest = noise_bins[np.argsort(distance, kind="stable")[:FLOOR_BINS]]
    return float(np.median(power[nearest])) / median_share(len(nearest))


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def measure(record, rate, band, frequency=None, harmonics=HARMONICS):
    """Signal, in-band noise and harmonics of a record sampled at rate, in 0 to band."""
    record = as_record(record)
    points = len(record)
    if not rate > 0:
        raise SpectrumError("the sample rate must be positive")
    if not 0 < band <= rate / 2:
        raise SpectrumError(f"the band of {band:g} Hz does not lie within 0 to half the rate")
    spacing = rate / points
    band_bins = band / spacing
    last = int(np.floor(band_bins + 0.5))
    if last < 2 * LOBE + DC_LOBE + 1:
        raise SpectrumError(f"the band spans {band_bins:g} bins of {points}, too few for a signal lobe")
    power = power_spectrum(record)
    weights = band_weights(last + 1, band_bins)

    # signal
    if frequency is None:
        search = np.arange(DC_LOBE + 1, last + 1)
        signal_bin = int(search[np.argmax(power[search])])
        lobe = np.arange(signal_bin - LOBE, signal_bin + LOBE + 1)
        lobe = lobe[(lobe >= 0) & (lobe < len(power))]
        frequency = float(np.sum(lobe * power[lobe]) / np.sum(power[lobe]) * spacing)
    else:
        if not 0 < frequency <= band:
            raise SpectrumError(f"the signal at {frequency:g} Hz lies outside the band of {band:g} Hz")
        signal_bin = int(round(frequency / spacing))
    if signal_bin - LOBE <= DC_LOBE:
        raise SpectrumError(f"the signal at bin {signal_bin} of {points} reaches the DC lobe, so the record is too short")
    if signal_bin + LOBE > last:
        raise SpectrumError(f"the signal lobe at bin {signal_bin} reaches past the band edge at bin {last}")
    signal_power = float(np.sum(power[signal_bin - LOBE:signal_bin + LOBE + 1]))

    # lobes that hide the floor
    hidden = np.zeros(last + 1, dtype=bool)
    hidden[:DC_LOBE + 1] = True
    hidden[signal_bin - LOBE:signal_bin + LOBE + 1] = True
    resolved, unresolved = [], []
    for order in range(2, harmonics + 1):
        harmonic_frequency = fold(order * frequency, rate)
        center = int(round(harmonic_frequency / spacing))
        if center > last:
            continue
        low, high = center - LOBE, min(center + LOBE, last)
        if low < 0 or hidden[low:high + 1].any():
            unresolved.append(order)
            continue
        hidden[low:high + 1] = True
        resolved.append((order, harmonic_frequency, center, low, high))

    noise_bins = np.flatnonzero(~hidden)
    if len(noise_bins) < MIN_NOISE_BINS:
        raise SpectrumError(f"the band holds {len(noise_bins)} noise bins outside the lobes, fewer than {MIN_NOISE_BINS}")

    # floor under the lobes
    floor = power[:last + 1].copy()
    lobes = [(0, DC_LOBE), (signal_bin - LOBE, signal_bin + LOBE)] + [(low, high) for *_, low, high in resolved]
    for low, high in lobes:
        floor[low:high + 1] = lobe_floor(power, noise_bins, low, high)
    noise_power = float(np.sum(weights * floor))

    found = []
    for order, harmonic_frequency, center, low, high in resolved:
        span = slice(low, high + 1)
        excess = float(np.sum(weights[span] * (power[span] - floor[span])))
        found.append(Harmonic(order, harmonic_frequency, center, excess))

    if signal_power <= 0 or noise_power <= 0 or noise_power + sum(harmonic.power for harmonic in found) <= 0:
        raise SpectrumError("the record has no signal or no noise in the band")
    return Spectrum(points, rate, band, frequency, signal_bin, signal_power, noise_power,
                    len(noise_bins), found, unresolved)


def measure_bits(bits, rate, band, frequency=None, harmonics=HARMONICS):
    """measure() on a bitstream of +1/-1 or 0/1 values."""
    return measure(as_bits(bits), rate, band, frequency, harmonics)


def figures(result, prefix=""):
    """Printable figures of a result: levels, SNR, SNDR and each resolved harmonic."""
    values = {
        "sndr_db": result.sndr_db,
        "snr_db": result.snr_db,
        "signal_dbfs": result.signal_dbfs,
        "noise_dbfs": result.noise_dbfs,
    }
    for harmonic in result.harmonics:
        level = result.harmonic_dbc(harmonic.order)
        if level is not None:
            values[f"h{harmonic.order}_dbc"] = level
    return {prefix + name: value for name, value in values.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description="SNDR and in-band noise of a bitstream file")
    parser.add_argument("bits", help="text file of +1/-1 or 0/1 values")
    parser.add_argument("--rate", type=float, required=True, help="sample rate in Hz")
    parser.add_argument("--band", type=float, required=True, help="band edge in Hz")
    parser.add_argument("--frequency", type=float, help="signal frequency in Hz (searched when left out)")
    arguments = parser.parse_args(argv)

    try:
        result = measure_bits(read_bits(arguments.bits), arguments.rate, arguments.band, arguments.frequency)
    except SpectrumError as error:
        print(f"Error: {error}")
        return 1
    for name, value in figures(result).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
