# ---------------------------------------------------------------------------
# test_spectrum.py  tests of the spectral measurement
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from duiquant import spectrum
from duiquant.spectrum import LOBE, SpectrumError
from tests.cases.make_cases import ideal_loop

RATE = 1.024e6
POINTS = 65536
SPACING = RATE / POINTS
BAND = 4e3
WIDE_BAND = 64e3
TONE = 1e3
AMPLITUDE = 0.5


def sine(frequency, amplitude=AMPLITUDE, phase=0.3, points=POINTS):
    return amplitude * np.sin(2 * np.pi * frequency * np.arange(points) / RATE + phase)


def white(snr_db, band, seed, amplitude=AMPLITUDE, points=POINTS):
    """Seeded white noise whose power in 0 to band sits snr_db below the sine's."""
    density = amplitude ** 2 / 2 / 10 ** (snr_db / 10) / band
    sigma = np.sqrt(density * RATE / 2)
    return sigma * np.random.default_rng(seed).standard_normal(points)


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

# One 65536-point record reads the noise of a 64 kHz band to about 0.1 dB rms,
# so 0.5 dB holds for any seed. A 4 kHz band spreads by 0.45 dB rms a record.
@pytest.mark.parametrize("snr_db", [60, 80])
def test_sine_in_white_noise(snr_db):
    result = spectrum.measure(sine(TONE) + white(snr_db, WIDE_BAND, seed=11), RATE, WIDE_BAND, TONE)
    assert result.snr_db == pytest.approx(snr_db, abs=0.5)
    assert result.sndr_db == pytest.approx(snr_db, abs=0.5)
    assert result.signal_dbfs == pytest.approx(-6.02, abs=0.01)
    assert result.noise_dbfs == pytest.approx(-6.02 - snr_db, abs=0.5)


@pytest.mark.parametrize("snr_db", [60, 80])
def test_sine_in_white_noise_over_the_product_band(snr_db):
    readings = [spectrum.measure(sine(TONE) + white(snr_db, BAND, seed), RATE, BAND, TONE).noise_power
                for seed in range(16)]
    signal_power = AMPLITUDE ** 2 / 2
    assert 10 * np.log10(signal_power / np.mean(readings)) == pytest.approx(snr_db, abs=0.3)


# At 8192 points the lobes hide 13 of the band's 32 bins, so a floor left
# unfilled would read about 2 dB low.
def test_short_record_fills_the_floor_under_the_lobes():
    readings = [spectrum.measure(sine(TONE, points=8192) + white(70, BAND, seed, points=8192), RATE, BAND, TONE).noise_power
                for seed in range(128)]
    assert 10 * np.log10(AMPLITUDE ** 2 / 2 / np.mean(readings)) == pytest.approx(70, abs=0.6)


def test_doubled_noise_reads_3_db_less():
    noise = white(70, BAND, seed=5)
    once = spectrum.measure(sine(TONE) + noise, RATE, BAND, TONE)
    twice = spectrum.measure(sine(TONE) + np.sqrt(2) * noise, RATE, BAND, TONE)
    assert once.sndr_db - twice.sndr_db == pytest.approx(3.01, abs=0.05)
    assert twice.noise_dbfs - once.noise_dbfs == pytest.approx(3.01, abs=0.05)


def test_amplitude_sets_the_signal_level():
    quiet = spectrum.measure(sine(TONE, amplitude=0.25) + white(70, WIDE_BAND, seed=2), RATE, WIDE_BAND, TONE)
    assert quiet.signal_dbfs == pytest.approx(-12.04, abs=0.01)


@pytest.mark.parametrize("snr_db", [60, 70])
@pytest.mark.parametrize("offset", [0.25, 0.5])
def test_signal_off_its_bin(snr_db, offset):
    frequency = (TONE / SPACING + offset) * SPACING
    record = sine(frequency) + white(snr_db, WIDE_BAND, seed=3)
    given = spectrum.measure(record, RATE, WIDE_BAND, frequency)
    searched = spectrum.measure(record, RATE, WIDE_BAND)
    assert given.signal_dbfs == pytest.approx(-6.02, abs=0.01)
    assert given.snr_db == pytest.approx(snr_db, abs=0.5)
    assert searched.signal_frequency == pytest.approx(frequency, abs=0.1 * SPACING)
    assert searched.sndr_db == pytest.approx(given.sndr_db, abs=0.01)


def test_harmonics_of_known_level():
    fundamental = TONE
    record = (sine(fundamental) + AMPLITUDE * 10 ** (-70 / 20) * np.sin(2 * np.pi * 3 * fundamental * np.arange(POINTS) / RATE + 1)
              + AMPLITUDE * 10 ** (-80 / 20) * np.sin(2 * np.pi * 2 * fundamental * np.arange(POINTS) / RATE + 2)
              + white(100, BAND, seed=4))
    result = spectrum.measure(record, RATE, BAND, fundamental)
    assert result.harmonic_dbc(2) == pytest.approx(-80, abs=0.5)
    assert result.harmonic_dbc(3) == pytest.approx(-70, abs=0.5)
    absent = result.harmonic_dbc(4)
    assert absent is None or absent < -100
    assert result.thd_db == pytest.approx(10 * np.log10(1e-7 + 1e-8), abs=0.2)
    assert result.snr_db == pytest.approx(100, abs=1.5)
    assert result.sndr_db == pytest.approx(-result.thd_db, abs=0.1)


def test_harmonic_above_half_the_rate_folds_back():
    fundamental = 12800 * SPACING
    time = np.arange(POINTS) / RATE
    record = (sine(fundamental) + AMPLITUDE * 10 ** (-70 / 20) * np.sin(2 * np.pi * 3 * fundamental * time)
              + white(100, RATE / 2, seed=6))
    result = spectrum.measure(record, RATE, RATE / 2, fundamental)
    third = [harmonic for harmonic in result.harmonics if harmonic.order == 3]
    assert third and third[0].frequency == pytest.approx(RATE - 3 * fundamental)
    assert result.harmonic_dbc(3) == pytest.approx(-70, abs=0.5)


# ---------------------------------------------------------------------------
# Spurs beside a lobe
# ---------------------------------------------------------------------------

SEEDS = range(8)
SIGNAL_BIN = round(TONE / SPACING)


def spur(bin, level_dbc, amplitude=AMPLITUDE, phase=1.1):
    return sine(bin * SPACING, amplitude * 10 ** (level_dbc / 20), phase)


def true_sndr(*levels_dbc):
    return -10 * np.log10(sum(10 ** (level / 10) for level in levels_dbc))


def mean_sndr(records, frequency=TONE):
    return np.mean([spectrum.measure(record, RATE, BAND, frequency).sndr_db for record in records])


# A -85 dBc spur 3 or 4 bins past the signal lobe, over white noise 100 dB
# under the signal, gives 84.86 dB. A floor averaged over the bins next to
# the lobe takes in the spur a second time and reads 82.5 to 83.3 dB.
@pytest.mark.parametrize("gap", [3, 4, -3, -4])
def test_spur_beside_the_signal_lobe(gap):
    edge = SIGNAL_BIN + LOBE if gap > 0 else SIGNAL_BIN - LOBE
    records = [sine(TONE) + spur(edge + gap, -85) + white(100, BAND, seed) for seed in SEEDS]
    assert true_sndr(-85, -100) == pytest.approx(84.86, abs=0.01)
    assert mean_sndr(records) == pytest.approx(true_sndr(-85, -100), abs=0.3)


# The second-harmonic lobe holds only noise, so the spur beside it must not
# raise that lobe's floor above the power that the lobe holds.
@pytest.mark.parametrize("gap", [3, -3])
def test_spur_beside_an_empty_harmonic_lobe(gap):
    second = 2 * SIGNAL_BIN
    edge = second + LOBE if gap > 0 else second - LOBE
    records = [sine(TONE) + spur(edge + gap, -85) + white(100, BAND, seed) for seed in SEEDS]
    assert mean_sndr(records) == pytest.approx(true_sndr(-85, -100), abs=0.3)


def test_spur_beside_a_third_harmonic():
    third = 3 * SIGNAL_BIN
    records = [sine(TONE) + spur(third, -80, phase=2.0) + spur(third + LOBE + 3, -85) + white(95, BAND, seed)
               for seed in SEEDS]
    results = [spectrum.measure(record, RATE, BAND, TONE) for record in records]
    assert np.mean([result.sndr_db for result in results]) == pytest.approx(true_sndr(-80, -85, -95), abs=0.3)
    assert np.mean([result.harmonic_dbc(3) for result in results]) == pytest.approx(-80, abs=0.3)


# A -60 dBFS tone 40 dB over its noise, with a spur 40 dB under it, reads
# 36.99 dB.
@pytest.mark.parametrize("gap", [3, 4])
def test_weak_tone_with_a_spur_past_its_lobe(gap):
    amplitude = AMPLITUDE * 1e-3
    records = [sine(TONE, amplitude) + spur(SIGNAL_BIN + LOBE + gap, -40, amplitude)
               + white(40, BAND, seed, amplitude) for seed in SEEDS]
    assert mean_sndr(records) == pytest.approx(true_sndr(-40, -40), abs=0.3)


def test_ideal_loop_bitstream():
    bits = ideal_loop(sine(TONE, points=POINTS + 1000), POINTS + 1000)[-POINTS:]
    result = spectrum.measure_bits(bits, RATE, BAND, TONE)
    assert result.signal_dbfs == pytest.approx(-6.02, abs=0.05)
    assert 80 < result.sndr_db < 85


def test_zero_one_bits_read_as_plus_minus_one():
    bits = ideal_loop(sine(TONE, points=16384), 16384)
    signed = spectrum.measure_bits(bits, RATE, BAND, TONE)
    unsigned = spectrum.measure_bits((bits + 1) / 2, RATE, BAND, TONE)
    assert unsigned.sndr_db == pytest.approx(signed.sndr_db, abs=1e-9)
    assert unsigned.signal_dbfs == pytest.approx(signed.signal_dbfs, abs=1e-9)


def test_figures_and_command(tmp_path, capsys):
    bits = ideal_loop(sine(TONE, points=16384), 16384)
    path = tmp_path / "bits.txt"
    path.write_text("\n".join(f"{bit:.0f}" for bit in bits))
    assert spectrum.main([str(path), "--rate", str(RATE), "--band", str(BAND), "--frequency", str(TONE)]) == 0
    printed = capsys.readouterr().out
    expected = spectrum.figures(spectrum.measure_bits(bits, RATE, BAND, TONE))
    assert f"sndr_db = {expected['sndr_db']:.6g}" in printed


# ---------------------------------------------------------------------------
# Inputs that must fail
# ---------------------------------------------------------------------------

def test_missing_record():
    with pytest.raises(SpectrumError, match="no record"):
        spectrum.measure_bits(None, RATE, BAND, TONE)


def test_empty_record():
    with pytest.raises(SpectrumError, match="empty"):
        spectrum.measure_bits([], RATE, BAND, TONE)


@pytest.mark.parametrize("value", [0.5, 2.0, -0.999])
def test_value_that_is_no_bit(value):
    bits = ideal_loop(sine(TONE, points=16384), 16384)
    bits[100] = value
    with pytest.raises(SpectrumError, match="no bit"):
        spectrum.measure_bits(bits, RATE, BAND, TONE)


def test_bits_mixing_zero_and_minus_one():
    bits = ideal_loop(sine(TONE, points=16384), 16384)
    bits[100] = 0
    with pytest.raises(SpectrumError, match="mixes"):
        spectrum.measure_bits(bits, RATE, BAND, TONE)


def test_value_that_is_not_finite():
    record = sine(TONE)
    record[10] = np.nan
    with pytest.raises(SpectrumError, match="not finite"):
        spectrum.measure(record, RATE, BAND, TONE)


def test_missing_file(tmp_path):
    with pytest.raises(SpectrumError, match="cannot read"):
        spectrum.read_bits(tmp_path / "absent.txt")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("\n")
    with pytest.raises(SpectrumError, match="no bits"):
        spectrum.read_bits(path)


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("1\n-1\n1x\n-1\n")
    with pytest.raises(SpectrumError, match="not a number"):
        spectrum.read_bits(path)


def test_command_fails_on_a_garbled_file(tmp_path, capsys):
    path = tmp_path / "garbled.txt"
    path.write_text("1 -1 0.5 1\n")
    assert spectrum.main([str(path), "--rate", str(RATE), "--band", str(BAND)]) == 1
    assert capsys.readouterr().out.startswith("Error:")


def test_record_too_short_for_the_tone():
    bits = ideal_loop(sine(TONE, points=4096), 4096)
    with pytest.raises(SpectrumError, match="DC lobe"):
        spectrum.measure_bits(bits, RATE, BAND, TONE)


def test_tone_outside_the_band():
    with pytest.raises(SpectrumError, match="outside the band"):
        spectrum.measure(sine(5e3), RATE, BAND, 5e3)


def test_band_beyond_half_the_rate():
    with pytest.raises(SpectrumError, match="half the rate"):
        spectrum.measure(sine(TONE), RATE, RATE, TONE)
