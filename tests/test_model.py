# ---------------------------------------------------------------------------
# test_model.py  behavioural model against known loops
# ---------------------------------------------------------------------------

import dataclasses
import json
import math

import numpy as np
import pytest

from duiquant import model, model_bench
from duiquant.model import Amplifier, Decision, ParameterError


# ---------------------------------------------------------------------------
# Reference loop
# ---------------------------------------------------------------------------

def reference_bits(loop, level, periods):
    """Ideal second-order CIFB loop with NRZ DAC, integrated by hand over each step."""
    step = loop.period_s / model.SUBSTEPS
    x1 = x2 = 0.0
    bits = []
    for _ in range(periods):
        bit = 1.0 if x2 > 0 else -1.0
        bits.append(bit)
        dac = bit * loop.full_scale_v
        for _ in range(model.SUBSTEPS):
            slope = (level / loop.r1 - dac / loop.rd1) / loop.c1
            x2 += (x1 * step + slope * step ** 2 / 2) / (loop.r2 * loop.c2) - dac * step / (loop.rd2 * loop.c2)
            x1 += slope * step
    return np.array(bits)


@pytest.mark.parametrize("level", [0.3, -0.72, 0.05])
def test_ideal_loop_matches_reference(level):
    loop = model.ideal_loop()
    bits = model.simulate(loop, [lambda time: np.full_like(time, level)], 3000)[:, 0]
    reference = reference_bits(loop, level, 3000)
    assert np.mean(bits == reference) > 0.999


def test_ideal_loop_mean():
    loop = model.ideal_loop()
    assert model.dc_mean(loop, 0.25) == pytest.approx(0.25, abs=1e-4)
    assert model.dc_mean(loop, -0.4) == pytest.approx(-0.4, abs=1e-4)


def test_ideal_loop_sndr():
    results, _ = model.sweep(model.ideal_loop(), levels=(-6,))
    assert 80 < results[-6].sndr_db < 90


# ---------------------------------------------------------------------------
# Imperfections
# ---------------------------------------------------------------------------

def test_finite_gain_raises_noise():
    # a little noise keeps the loop from settling into a pattern whose power
    # lies wholly on harmonics of the tone
    ideal = dataclasses.replace(model.ideal_loop(), noise_white_v2_hz=(2e-6) ** 2 / model.BAND_HZ)
    noise = {}
    for gain in (math.inf, 1e4, 30):
        loop = dataclasses.replace(ideal, amp1=Amplifier(dc_gain=gain, gbw_hz=1e9 if gain < math.inf else math.inf))
        results, _ = model.sweep(loop, levels=(-6,))
        noise[gain] = results[-6].noise_dbfs
    assert noise[1e4] == pytest.approx(noise[math.inf], abs=1.5)
    assert noise[30] > noise[1e4] + 3


def test_chop_sign_has_period_sixteen_and_changes_on_the_falling_edge():
    period = 1 / model.CLOCK_HZ
    times = (np.arange(64) + 0.25) * period
    early, late = model.chop_sign(times, period), model.chop_sign(times + period / 2, period)
    assert np.array_equal(early[1:9], np.ones(8)) and np.array_equal(early[9:17], -np.ones(8))
    assert np.array_equal(early[1:33], early[17:49])
    assert np.array_equal(late[:8], np.ones(8)) and late[8] == -1.0


@pytest.mark.parametrize("offset", [2e-3, -3e-3])
def test_chopping_removes_the_first_amplifier_offset(offset):
    amplifier = Amplifier(dc_gain=10 ** (68 / 20), gbw_hz=5e6)
    plain = dataclasses.replace(model.ideal_loop(), amp1=dataclasses.replace(amplifier, offset_v=offset))
    chopped = dataclasses.replace(model.ideal_loop(), amp1=dataclasses.replace(amplifier, chop_offset_v=offset))

    clean = dataclasses.replace(model.ideal_loop(), amp1=amplifier)

    # the loop balances the offset across R1 and Rd1, so it doubles at the input
    reference = model.dc_mean(clean, 0.25)
    assert model.dc_mean(plain, 0.25) - reference == pytest.approx(-2 * offset / 1.2, rel=0.05)
    assert abs(model.dc_mean(chopped, 0.25) - reference) < 0.05 * abs(2 * offset / 1.2)


def test_input_noise_density():
    loop = dataclasses.replace(model.ideal_loop(), noise_white_v2_hz=1e-12)
    sequence = model.input_noise(loop, 1 << 16, seed=3)
    assert np.var(sequence) == pytest.approx(1e-12 * model.CLOCK_HZ / 2, rel=0.03)

    flicker = dataclasses.replace(loop, flicker_corner_hz=1e3)
    sequence = model.input_noise(flicker, 1 << 16, seed=3)
    power = np.abs(np.fft.rfft(sequence)) ** 2
    frequency = np.fft.rfftfreq(len(sequence), 1 / model.CLOCK_HZ)
    low = np.mean(power[(frequency > 50) & (frequency < 100)])
    high = np.mean(power[(frequency > 100e3) & (frequency < 200e3)])
    assert low / high == pytest.approx(1 + 1e3 / 73, rel=0.25)


def test_noise_lowers_snr():
    ideal = model.ideal_loop()
    noisy = dataclasses.replace(ideal, noise_white_v2_hz=(100e-6) ** 2 / model.BAND_HZ)
    quiet, _ = model.sweep(ideal, levels=(-6,))
    loud, _ = model.sweep(noisy, levels=(-6,))
    signal_rms = 0.5 * 1.2 / math.sqrt(2)
    assert loud[-6].snr_db == pytest.approx(20 * math.log10(signal_rms / 100e-6), abs=1.5)
    assert quiet[-6].snr_db > loud[-6].snr_db + 3


def test_clamp_limits_swing():
    loop = dataclasses.replace(model.ideal_loop(), amp1=Amplifier(dc_gain=1e5, gbw_hz=20e6, out_range_v=0.05))
    clamped, free = {}, {}
    results, _ = model.sweep(loop, levels=(-6, -40), trace=clamped)
    unclamped, _ = model.sweep(model.ideal_loop(), levels=(-6, -40), trace=free)
    assert results[-6].sndr_db < unclamped[-6].sndr_db - 10
    assert clamped["x1_peak_v"][0] == pytest.approx(0.1)
    assert clamped["clamped_periods"][0] > 1000
    assert free["clamped_periods"][0] == 0
    assert 0.2 < free["x1_peak_v"][0] / 2 < 0.5


def test_late_decision_takes_zero_input_outcome():
    decision = Decision(t0_s=1e-9, tau_s=1e-9, clock_late_s=1e-9 + 1e-9 * math.log(1e3))
    assert decision.undecided_v == pytest.approx(1e-3)

    # the states start at zero, so the first decision is always late
    late = Decision(0.0, 1e-9, 1e-9 * math.log(1e6))
    source = [lambda time: np.full_like(time, 0.1)]
    for level in (1.0, -1.0, 0.0):
        loop = dataclasses.replace(model.ideal_loop(), decision=late, zero_input_level=level)
        assert model.simulate(loop, source, 3)[0, 0] == level

    # later decisions clear the threshold and follow x2
    loop = dataclasses.replace(model.ideal_loop(), decision=late, zero_input_level=-1.0)
    assert np.array_equal(model.simulate(loop, source, 200), model.simulate(model.ideal_loop(), source, 200))


def test_unretimed_without_spread_matches_retimed():
    fixed = Decision(t0_s=10e-9, tau_s=1e-18, clock_late_s=15e-9)
    loop = dataclasses.replace(model.ideal_loop(), decision=fixed, latch_delay_s=20e-9,
                               dac1_delay_s=30e-9, dac2_delay_s=26e-9)
    source = [lambda time: 0.6 * np.sin(2 * np.pi * 1e3 * time)]
    retimed = model.simulate(loop, source, 4000)
    unretimed = model.simulate(dataclasses.replace(loop, latch_delay_s=10e-9), source, 4000, retimed=False)
    assert np.mean(retimed == unretimed) > 0.999


class Point:
    def __init__(self, sndr):
        self.sndr_db = sndr


def sweep_of(sndr_by_level):
    return {level: Point(sndr) for level, sndr in sndr_by_level.items()}


# Between -90 dBFS (-3 dB) and -85 dBFS (+2 dB) SNDR reaches 0 dB at -87 dBFS.
KNOWN = {-100: -12.5, -95: -8.0, -90: -3.0, -85: 2.0, -80: 6.5, -70: 16.0, -60: 26.0, -6: 80.0, -1: 70.0}


def test_dynamic_range_at_a_known_crossing():
    assert model.dynamic_range(sweep_of(KNOWN)) == pytest.approx(87.0, abs=1e-9)
    assert model.dynamic_range(sweep_of(dict(reversed(KNOWN.items())))) == pytest.approx(87.0, abs=1e-9)


def test_dynamic_range_at_a_point_on_0_db():
    assert model.dynamic_range(sweep_of({**KNOWN, -85: 0.0})) == pytest.approx(85.0, abs=1e-9)


def test_overload_does_not_move_the_crossing():
    assert model.dynamic_range(sweep_of({**KNOWN, -1: 12.0})) == pytest.approx(87.0, abs=1e-9)


# Every point lies above 0 dB, so a crossing would be an extrapolation.
def test_sweep_that_never_reaches_0_db_fails():
    above = {level: level + 85 + (0.4 if level % 20 else -0.4) for level in (-80, -70, -60, -50, -40, -30, -6)}
    with pytest.raises(ParameterError, match="stays above 0 dB"):
        model.dynamic_range(sweep_of(above))
    with pytest.raises(ParameterError, match="stays below 0 dB"):
        model.dynamic_range(sweep_of({-100: -20.0, -95: -15.0, -90: -10.0}))
    with pytest.raises(ParameterError):
        model.dynamic_range({-6: Point(80)})


@pytest.mark.parametrize("garbled, message", [
    ({**KNOWN, -95: 1.0}, "3 times"),
    ({**KNOWN, -80: -1.0}, "3 times"),
    ({-100: 10.0, -90: 2.0, -80: -5.0}, "falls through"),
    ({**KNOWN, -90: float("nan")}, "not a finite"),
    ({**KNOWN, -85: None}, "no SNDR"),
    ({level: sndr for level, sndr in KNOWN.items() if level not in (-90, -85, -80)}, "more than 10 dB apart"),
    ({}, "no level"),
])
def test_garbled_sweep_fails(garbled, message):
    with pytest.raises(ParameterError, match=message):
        model.dynamic_range(sweep_of(garbled))


def test_sweep_with_a_point_missing_its_result_fails():
    with pytest.raises(ParameterError, match="no SNDR"):
        model.dynamic_range({**sweep_of(KNOWN), -85: None})


# ---------------------------------------------------------------------------
# Parameter records
# ---------------------------------------------------------------------------

def record():
    overdrive = [0.002, -0.002, 0.005, -0.005, 0.01, -0.01, 0.03, -0.03, 0.1, -0.1, 0.3, -0.3]
    return {
        "generator": "duiquant.blocks", "corner": "tt", "process": "tt", "vdd": 1.8, "temp": 27.0, "vref": 1.2,
        "passives": {"r1": 1.2e6, "rd1": 1.2e6, "c1": 3.3e-12, "r2": 0.77e6, "rd2": 1.2e6, "c2": 3.5e-12},
        "amp1": {"dc_gain_db": 68.0, "gbw_hz": 6e6, "out_range_v": 0.78, "offset_v": 1e-4, "offset_b_v": -0.6e-4,
                 "pm_deg": 90.0},
        "amp2": {"dc_gain_db": 62.0, "gbw_hz": 4e6, "out_range_v": 0.78, "pm_deg": 100.0},
        "noise": {"white_v2_hz": 1.1e-13, "flicker_corner_hz": 20.0, "in_uvrms": 21.5, "fit_uvrms": 21.6},
        "quantizer": {"offset_v": 2e-4, "latch_delay_s": 15.5e-9, "driver_delay_s": 0.4e-9, "clock_late_s": 15e-9,
                      "overdrive_v": overdrive,
                      "comparator_delay_s": [0.3e-9 - 0.25e-9 * math.log(abs(v)) for v in overdrive],
                      "latch_edge_s": [15.5e-9] * 12,
                      "zero_input": {"complementary": True, "bit": 1}},
        "dac": {"rd1_delay_s": 8e-9, "rd2_delay_s": 8e-9},
    }


def test_parameters_read():
    loop = model.from_parameters(record())
    assert loop.amp1.dc_gain == pytest.approx(10 ** (68 / 20))
    assert loop.dac1_delay_s == pytest.approx(23.9e-9)
    assert loop.decision.tau_s == pytest.approx(0.25e-9)
    assert loop.zero_input_level == 1.0


def test_chopped_offset_splits_into_residual_and_square_wave():
    loop = model.from_parameters(record())
    assert loop.amp1.offset_v == pytest.approx(0.2e-4)
    assert loop.amp1.chop_offset_v == pytest.approx(0.8e-4)
    plain = model.from_parameters(record(), chopped=False)
    assert plain.amp1.offset_v == pytest.approx(1e-4)
    assert plain.amp1.chop_offset_v == 0.0


@pytest.mark.parametrize("path", [("amp1", "gbw_hz"), ("amp1", "offset_b_v"), ("noise", "white_v2_hz"),
                                  ("dac", "rd2_delay_s"),
                                  ("quantizer", "zero_input")])
def test_missing_parameter_fails(path):
    table = record()
    del table[path[0]][path[1]]
    with pytest.raises(ParameterError, match=path[-1]):
        model.from_parameters(table)


def test_garbled_parameter_fails():
    table = record()
    table["passives"]["c1"] = "3.3p"
    with pytest.raises(ParameterError, match="c1"):
        model.from_parameters(table)


def test_bench_on_missing_file_fails(tmp_path, capsys):
    assert model_bench.main(["--params", str(tmp_path / "none.json"), "--out", str(tmp_path)]) == 1
    assert "Error" in capsys.readouterr().out


def test_bench_on_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "params.json"
    path.write_text("{\"passives\": ")
    assert model_bench.main(["--params", str(path), "--out", str(tmp_path)]) == 1
    assert "Error" in capsys.readouterr().out


def test_bench_prints_figures(tmp_path, capsys):
    path = tmp_path / "params.json"
    path.write_text(json.dumps(record()))
    assert model_bench.main(["--params", str(path), "--out", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["sndr_db"]) > 74
    assert float(printed["model_mean_pct"]) == pytest.approx(25, abs=0.1)
    assert "agreement_pct" not in printed and "transistor_mean_pct" not in printed
    assert (tmp_path / "spectrum.csv").read_text().startswith("# generated")
    assert len((tmp_path / "sweep.csv").read_text().splitlines()) == 2 + len(model.SWEEP_DBFS)
