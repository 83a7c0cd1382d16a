# ---------------------------------------------------------------------------
# model.py  behavioural model of the modulator loop
# ---------------------------------------------------------------------------

"""Second-order CIFB loop with the measured imperfections of its blocks.

All quantities are differential. Each integrator is an active-RC stage whose
amplifier has one pole, x' = (A0 (v - Vos) - x) / tau with tau = A0 / (2 pi GBW),
and whose virtual ground v obeys the charge balance of its capacitor,

    C (x' + v') = (w - v) / R - (d + v) / Rd,

where w is the stage's input (the modulator input u for the first, x1 for the
second) and d the DAC voltage, +Vref or -Vref. With infinite gain this is the
ideal integrator C x' = w / R - d / Rd.

Between clock edges the loop is linear, so each period is stepped exactly with
the matrix exponential of these equations, the input held at its value in the
middle of each of SUBSTEPS equal parts. The comparator decides on x2 at the
start of the period, less its offset. The DAC step reaches each integrator at
its own instant (latch edge, driver and that DAC resistor's own delay), within
the first part, and the exact response to a step at that instant is added. A
period that ends with an amplifier output beyond its measured range is
stepped again part by part, clamped at the end of each, so a clamp lands
within a part of its instant.

A decision that the comparator's delay curve puts after the delayed clock
edge is not delayed but replaced by the latch's measured zero-input outcome:
a fixed bit when Q and QB come out complementary, else DP = DN and no
feedback for that period.

The first amplifier is chopped: its offset is Vres + s(t) Vchop, where s(t)
is a square wave of period CHOP_PERIODS clock periods that changes sign half a
period after a decision, on CLK's falling edge. Vres and Vchop come from the
amplifier's offsets in its two static chopper phases, (Va + Vb) / 2 and
(Va - Vb) / 2. Unchopped, the offset is Va alone.

The input-referred noise of the first integrator, S(f) = S_white (1 +
f_corner / f), is added to the input as one seeded sample a period, shaped in
the frequency domain. The noise of the second stage and of the comparator is
shaped by the loop and left out.
"""

import math
from dataclasses import dataclass

import numpy as np
from scipy.linalg import expm

from duiquant import spectrum
from duiquant.bitstream import sinc3_mean, sinc3_weights

CLOCK_HZ = 1.024e6
BAND_HZ = 4e3
SUBSTEPS = 8
CHOP_PERIODS = 16
SETTLE_PERIODS = 1024
SINE_HZ = 1e3
SINE_DBFS = -6.0
SPECTRUM_POINTS = 65536
SWEEP_DBFS = (-100, -95, -90, -85, -80, -70, -60, -50, -40, -30, -20, -12, -6, -3, -1)
RANGE_GAP_DB = 10.0
SEED = 1


class ParameterError(Exception):
    """A parameter of the model is missing or unusable."""


# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Amplifier:
    dc_gain: float = math.inf
    gbw_hz: float = math.inf
    out_range_v: float = math.inf
    offset_v: float = 0.0
    chop_offset_v: float = 0.0

    @property
    def ideal(self):
        return math.isinf(self.dc_gain)


@dataclass(frozen=True)
class Decision:
    """Comparator delay t = t0 - tau ln|v / 1 V| and the delayed clock edge that retimes it."""
    t0_s: float
    tau_s: float
    clock_late_s: float

    def delay(self, overdrive):
        return self.t0_s - self.tau_s * np.log(np.maximum(np.abs(overdrive), 1e-300))

    @property
    def undecided_v(self):
        """Largest overdrive still undecided at the delayed edge."""
        return math.exp((self.t0_s - self.clock_late_s) / self.tau_s)


@dataclass(frozen=True)
class Loop:
    r1: float
    rd1: float
    c1: float
    r2: float
    rd2: float
    c2: float
    full_scale_v: float
    amp1: Amplifier = Amplifier()
    amp2: Amplifier = Amplifier()
    dac1_delay_s: float = 0.0
    dac2_delay_s: float = 0.0
    latch_delay_s: float = 0.0
    comparator_offset_v: float = 0.0
    decision: Decision = None
    zero_input_level: float = 1.0
    noise_white_v2_hz: float = 0.0
    flicker_corner_hz: float = 0.0
    clock_hz: float = CLOCK_HZ

    @property
    def period_s(self):
        return 1 / self.clock_hz


def ideal_loop():
    """The circuit's passives at typical with ideal amplifiers, no delay, no offset and no noise."""
    return Loop(r1=1.2e6, rd1=1.2e6, c1=3.3e-12, r2=1.54e6, rd2=2.4e6, c2=1.75e-12, full_scale_v=1.2)


def required(table, path):
    """table[path...] as a finite float, or ParameterError naming the key."""
    value = table
    for key in path:
        if not isinstance(value, dict) or key not in value:
            raise ParameterError(f"the parameters hold no {'.'.join(path)}")
        value = value[key]
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ParameterError(f"{'.'.join(path)} is {value!r}, not a number") from None
    if not math.isfinite(number):
        raise ParameterError(f"{'.'.join(path)} is not finite")
    return number


def positive(table, path):
    number = required(table, path)
    if number <= 0:
        raise ParameterError(f"{'.'.join(path)} is {number:g}, not positive")
    return number


def fit_decision(overdrive, delay, clock_late):
    """Least-squares fit of t = t0 - tau ln|v| to the comparator delays of the overdrive sweep."""
    overdrive = np.abs(np.asarray(overdrive, dtype=float))
    delay = np.asarray(delay, dtype=float)
    if overdrive.shape != delay.shape or overdrive.size < 4:
        raise ParameterError("the comparator delay curve needs at least four overdrive and delay pairs")
    if np.any(overdrive <= 0) or not np.all(np.isfinite(delay)):
        raise ParameterError("the comparator delay curve holds a zero overdrive or a delay that is not finite")
    slope, intercept = np.polyfit(np.log(overdrive), delay, 1)
    if slope >= 0:
        raise ParameterError("the comparator delay does not fall with overdrive")
    return Decision(t0_s=float(intercept), tau_s=float(-slope), clock_late_s=clock_late)


def from_parameters(table, chopped=True):
    """A Loop from the parameter record of the block runs (SI units), with amp1 chopped or not."""
    def amplifier(name, offset):
        phase_a = required(table, (name, "offset_v")) if offset else 0.0
        phase_b = required(table, (name, "offset_b_v")) if offset else 0.0
        return Amplifier(
            dc_gain=10 ** (required(table, (name, "dc_gain_db")) / 20),
            gbw_hz=positive(table, (name, "gbw_hz")),
            out_range_v=positive(table, (name, "out_range_v")),
            offset_v=(phase_a + phase_b) / 2 if chopped else phase_a,
            chop_offset_v=(phase_a - phase_b) / 2 if chopped else 0.0,
        )

    quantizer = table.get("quantizer") if isinstance(table, dict) else None
    if not isinstance(quantizer, dict) or not isinstance(quantizer.get("zero_input"), dict):
        raise ParameterError("the parameters hold no quantizer.zero_input")
    zero = quantizer["zero_input"]
    if zero.get("complementary") is True and zero.get("bit") in (0, 1):
        zero_level = 2.0 * zero["bit"] - 1
    elif zero.get("complementary") is False:
        zero_level = 0.0
    else:
        raise ParameterError("quantizer.zero_input holds no complementary outcome with its bit")

    clock_late = positive(table, ("quantizer", "clock_late_s"))
    latch = positive(table, ("quantizer", "latch_delay_s"))
    driver = positive(table, ("quantizer", "driver_delay_s"))
    decision = fit_decision(quantizer.get("overdrive_v", []), quantizer.get("comparator_delay_s", []), clock_late)

    return Loop(
        r1=positive(table, ("passives", "r1")),
        rd1=positive(table, ("passives", "rd1")),
        c1=positive(table, ("passives", "c1")),
        r2=positive(table, ("passives", "r2")),
        rd2=positive(table, ("passives", "rd2")),
        c2=positive(table, ("passives", "c2")),
        full_scale_v=positive(table, ("vref",)),
        amp1=amplifier("amp1", offset=True),
        amp2=amplifier("amp2", offset=False),
        dac1_delay_s=latch + driver + positive(table, ("dac", "rd1_delay_s")),
        dac2_delay_s=latch + driver + positive(table, ("dac", "rd2_delay_s")),
        latch_delay_s=latch,
        comparator_offset_v=required(table, ("quantizer", "offset_v")),
        decision=decision,
        zero_input_level=zero_level,
        noise_white_v2_hz=positive(table, ("noise", "white_v2_hz")),
        flicker_corner_hz=required(table, ("noise", "flicker_corner_hz")),
    )


# ---------------------------------------------------------------------------
# State equations
# ---------------------------------------------------------------------------

# inputs: modulator input, DAC into the first stage, DAC into the second, 1,
# and the chopper's sign
INPUT, DAC1, DAC2, ONE, CHOP = range(5)


def stage(resistor, dac_resistor, capacitor, amplifier):
    """(A, B from w, B from d, B from 1, B from the chopper's sign) of one integrator; state [x] or [x, v]."""
    if amplifier.ideal:
        return (np.zeros((1, 1)), np.array([1 / (resistor * capacitor)]),
                np.array([-1 / (dac_resistor * capacitor)]), np.zeros(1), np.zeros(1))
    gain = amplifier.dc_gain
    tau = gain / (2 * math.pi * amplifier.gbw_hz)
    leak = (1 / resistor + 1 / dac_resistor) / capacitor
    a = np.array([[-1 / tau, gain / tau],
                  [1 / tau, -leak - gain / tau]])
    offset = gain * amplifier.offset_v / tau
    chop = gain * amplifier.chop_offset_v / tau
    return (a, np.array([0.0, 1 / (resistor * capacitor)]),
            np.array([0.0, -1 / (dac_resistor * capacitor)]), np.array([-offset, offset]), np.array([-chop, chop]))


def chop_sign(times, period_s):
    """The chopper's square wave at the given times: +1 from half a period after 0, for CHOP_PERIODS / 2 periods."""
    half = CHOP_PERIODS // 2
    return np.where(np.floor((times / period_s - 0.5) / half) % 2 == 0, 1.0, -1.0)


def state_equations(loop):
    """x' = A x + B [u, d1, d2, 1, s]; returns A, B and the indices of x1 and x2."""
    a1, w1, d1, one1, chop1 = stage(loop.r1, loop.rd1, loop.c1, loop.amp1)
    a2, w2, d2, one2, chop2 = stage(loop.r2, loop.rd2, loop.c2, loop.amp2)
    n1, n2 = len(a1), len(a2)
    a = np.zeros((n1 + n2, n1 + n2))
    b = np.zeros((n1 + n2, 5))
    a[:n1, :n1] = a1
    a[n1:, n1:] = a2
    a[n1:, 0] += w2
    b[:n1, INPUT] = w1
    b[:n1, DAC1] = d1
    b[n1:, DAC2] = d2
    b[:n1, ONE] = one1
    b[n1:, ONE] = one2
    b[:n1, CHOP] = chop1
    b[n1:, CHOP] = chop2
    return a, b, 0, n1


def discrete(a, b, step):
    """Exact transition over a step with constant inputs: x(t+h) = Phi x(t) + Gamma u."""
    n, m = b.shape
    augmented = np.zeros((n + m, n + m))
    augmented[:n, :n] = a
    augmented[:n, n:] = b
    exponential = expm(augmented * step)
    return exponential[:n, :n], exponential[:n, n:]


# ---------------------------------------------------------------------------
# Noise
# ---------------------------------------------------------------------------

def input_noise(loop, periods, seed):
    """Seeded input-referred noise, one sample a period, with S(f) = S_white (1 + f_corner / f) one-sided."""
    if loop.noise_white_v2_hz == 0:
        return np.zeros(periods)
    rng = np.random.default_rng(seed)
    white = rng.standard_normal(periods)
    frequency = np.fft.rfftfreq(periods, loop.period_s)
    density = np.zeros_like(frequency)
    density[1:] = loop.noise_white_v2_hz * (1 + loop.flicker_corner_hz / frequency[1:])
    return np.fft.irfft(np.fft.rfft(white) * np.sqrt(density * loop.clock_hz / 2), periods)


# ---------------------------------------------------------------------------
# Loop simulation
# ---------------------------------------------------------------------------

def simulate(loop, sources, periods, seed=SEED, retimed=True, trace=None):
    """Bits (+1, -1, or 0 where DP = DN) of the loop for one or more inputs.

    sources: functions of an array of times in seconds that give the
    differential input in volts, one column each. Every column sees the same
    noise sequence. Without retiming each DAC edge follows the comparator's
    own decision time instead of the delayed clock.

    A period is stepped whole. Where an amplifier output ends it beyond its
    range, the period is stepped again in SUBSTEPS steps with the clamp at the
    end of each. A dict given as trace receives the peak differential swing
    of x1 and x2 at the period ends and the number of periods clamped, for
    each column.
    """
    a, b, first, second = state_equations(loop)
    size, width = len(a), len(sources)
    period_s = loop.period_s
    step = period_s / SUBSTEPS
    phi_step, gamma_step = discrete(a, b, step)
    phi, gamma = discrete(a, b, period_s)

    # response at the end of the period (and of the first step) to the DAC edges
    edges = (loop.dac1_delay_s, loop.dac2_delay_s)
    if not all(0 <= edge < step for edge in edges):
        raise ParameterError(f"a DAC edge at {max(edges) * 1e9:.1f} ns lies outside the first {step * 1e9:.0f} ns of the period")
    late = [discrete(a, b, period_s - edge)[1] for edge in edges]
    late_step = [discrete(a, b, step - edge)[1] for edge in edges]
    if not retimed:
        if loop.decision is None:
            raise ParameterError("the loop without retiming needs the comparator delay curve")
        grid = np.linspace(0.0, step, 1025)
        table = np.array([discrete(a, b, period_s - edge)[1] for edge in grid])
        table_step = np.array([discrete(a, b, step - edge)[1] for edge in grid])

    limits = np.full((size, 1), np.inf)
    limits[first] = 2 * loop.amp1.out_range_v
    limits[second] = 2 * loop.amp2.out_range_v

    # inputs at the middle of every step, with the input-referred noise
    times = (np.arange(periods)[:, None] + (np.arange(SUBSTEPS)[None, :] + 0.5) / SUBSTEPS) * period_s
    drive = np.stack([np.broadcast_to(source(times), times.shape) for source in sources], axis=-1)
    drive = drive + input_noise(loop, periods, seed)[:, None, None]
    powers = np.array([np.linalg.matrix_power(phi_step, SUBSTEPS - 1 - index) for index in range(SUBSTEPS)])
    carry = powers @ gamma_step[:, INPUT]
    inputs = np.einsum("mn,pmc->pnc", carry, drive) + gamma[:, ONE][None, :, None]

    # the chopper's sign, held over each step, which never straddles its change
    sign = chop_sign(times, period_s)
    inputs = inputs + (sign @ (powers @ gamma_step[:, CHOP]))[:, :, None]
    feedback, feedback_step = gamma[:, DAC1] + gamma[:, DAC2], gamma_step[:, DAC1] + gamma_step[:, DAC2]

    def edge_response(compare, whole):
        """Per column, the response at the period's (or first step's) end to a unit DAC step into each stage."""
        if retimed:
            steps = late if whole else late_step
            return [steps[0][:, [DAC1]], steps[1][:, [DAC2]]]
        decided = loop.decision.delay(compare) - loop.latch_delay_s
        responses = []
        for column, delay in ((DAC1, loop.dac1_delay_s), (DAC2, loop.dac2_delay_s)):
            edge = np.clip(decided + delay, 0.0, step)
            index = np.clip(np.searchsorted(grid, edge), 1, len(grid) - 1)
            share = (edge - grid[index - 1]) / (grid[index] - grid[index - 1])
            source = table if whole else table_step
            responses.append((1 - share) * source[index - 1][:, :, column].T + share * source[index][:, :, column].T)
        return responses

    state = np.zeros((size, width))
    previous = np.zeros(width)
    bits = np.zeros((periods, width))
    undecided = loop.decision.undecided_v if loop.decision else 0.0
    peak = np.zeros((2, width))
    clamped = np.zeros(width)

    for period in range(periods):

        # decision, or the latch's own outcome when it comes too late
        compare = state[second] - loop.comparator_offset_v
        level = np.where(compare > 0, 1.0, -1.0)
        level[np.abs(compare) < undecided] = loop.zero_input_level
        bits[period] = level
        old = previous * loop.full_scale_v
        new = level * loop.full_scale_v

        # whole period
        start = state
        response = edge_response(compare, whole=True)
        state = phi @ start + inputs[period] + np.outer(feedback, old) + (response[0] + response[1]) * (new - old)
        if np.all(np.abs(state) <= limits):
            np.maximum(peak, np.abs(state[[first, second]]), out=peak)
            previous = level
            continue

        # again in steps, clamped
        clamped += np.any(np.abs(state) > limits, axis=0)
        response = edge_response(compare, whole=False)
        state = (phi_step @ start + np.outer(gamma_step[:, INPUT], drive[period, 0]) + gamma_step[:, [ONE]]
                 + gamma_step[:, [CHOP]] * sign[period, 0])
        state += np.outer(feedback_step, old) + (response[0] + response[1]) * (new - old)
        np.clip(state, -limits, limits, out=state)
        for index in range(1, SUBSTEPS):
            state = (phi_step @ state + np.outer(gamma_step[:, INPUT], drive[period, index])
                     + gamma_step[:, [ONE]] + gamma_step[:, [CHOP]] * sign[period, index]
                     + np.outer(feedback_step, new))
            np.clip(state, -limits, limits, out=state)
        np.maximum(peak, np.abs(state[[first, second]]), out=peak)
        previous = level

    if trace is not None:
        trace.update(x1_peak_v=peak[0], x2_peak_v=peak[1], clamped_periods=clamped)
    return bits


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def sine(loop, level_dbfs, frequency=SINE_HZ):
    peak = loop.full_scale_v * 10 ** (level_dbfs / 20)
    return lambda time: peak * np.sin(2 * np.pi * frequency * time)


def coherent(frequency, points=SPECTRUM_POINTS, clock=CLOCK_HZ):
    """The nearest frequency with a whole number of cycles in the record."""
    return round(frequency * points / clock) * clock / points


def sweep(loop, levels=SWEEP_DBFS, points=SPECTRUM_POINTS, seed=SEED, retimed=True, trace=None):
    """{level in dBFS: Spectrum} of sines at a coherent 1 kHz, one record each, and the bits."""
    frequency = coherent(SINE_HZ, points, loop.clock_hz)
    bits = simulate(loop, [sine(loop, level, frequency) for level in levels],
                    SETTLE_PERIODS + points, seed, retimed, trace)
    return {level: spectrum.measure(bits[SETTLE_PERIODS:, column], loop.clock_hz, BAND_HZ, frequency)
            for column, level in enumerate(levels)}, bits[SETTLE_PERIODS:]


def dynamic_range(results, gap=RANGE_GAP_DB):
    """Full scale over the input level at which SNDR reaches 0 dB, in dB.

    results maps each input level in dBFS to its Spectrum. SNDR must change
    sign exactly once along the sweep, from below 0 dB to 0 dB or above as
    the level rises, and the crossing is interpolated in dB between the two
    levels around it, which must lie no more than gap dB apart.
    """
    if not results:
        raise ParameterError("the sweep holds no level")
    points = []
    for level, result in results.items():
        sndr = getattr(result, "sndr_db", None)
        try:
            level, sndr = float(level), float(sndr)
        except (TypeError, ValueError):
            raise ParameterError(f"the sweep point at {level!r} dBFS holds no SNDR") from None
        if not (math.isfinite(level) and math.isfinite(sndr)):
            raise ParameterError(f"the sweep point at {level:g} dBFS reads {sndr:g} dB, not a finite level and SNDR")
        points.append((level, sndr))
    points.sort()
    levels = [level for level, _ in points]
    if len(set(levels)) < len(levels):
        raise ParameterError("the sweep holds a level twice")

    # sign changes along the sweep
    crossings = [index for index in range(len(points) - 1)
                 if (points[index][1] >= 0) != (points[index + 1][1] >= 0)]
    if not crossings:
        side = "above" if points[0][1] >= 0 else "below"
        raise ParameterError(f"SNDR stays {side} 0 dB from {levels[0]:g} to {levels[-1]:g} dBFS, so it never reaches 0 dB")
    if len(crossings) > 1:
        places = ", ".join(f"{levels[index]:g} to {levels[index + 1]:g}" for index in crossings)
        raise ParameterError(f"SNDR crosses 0 dB {len(crossings)} times, between {places} dBFS")
    (low, below), (high, above) = points[crossings[0]], points[crossings[0] + 1]
    if below >= 0:
        raise ParameterError(f"SNDR falls through 0 dB between {low:g} and {high:g} dBFS as the level rises")
    if high - low > gap:
        raise ParameterError(f"the sweep points around 0 dB, {low:g} and {high:g} dBFS, lie more than {gap:g} dB apart")
    return -(low + (high - low) * -below / (above - below))


def dc_mean(loop, input_fs, seed=SEED):
    """Sinc3 mean of the bitstream, in full scale, for a DC input after the loop has settled."""
    level = input_fs * loop.full_scale_v
    bits = simulate(loop, [lambda time: np.full_like(time, level)], SETTLE_PERIODS + len(sinc3_weights()), seed)
    return sinc3_mean(bits[:, 0])


def spectrum_rows(record, rate=CLOCK_HZ, every_bin_to=16e3, per_decade=200):
    """(frequency, dBFS) of the windowed record: every bin to every_bin_to, then mean powers on a log grid."""
    power = spectrum.power_spectrum(record) / spectrum.FULL_SCALE_POWER
    frequency = spectrum.frequencies(len(record), rate)
    keep = (frequency > 0) & (frequency <= every_bin_to)
    rows = list(zip(frequency[keep], power[keep]))
    edges = np.logspace(np.log10(every_bin_to), np.log10(rate / 2), int(per_decade * np.log10(rate / 2 / every_bin_to)) + 1)
    for low, high in zip(edges[:-1], edges[1:]):
        group = (frequency > low) & (frequency <= high)
        if np.any(group):
            rows.append((float(np.mean(frequency[group])), float(np.mean(power[group]))))
    return [(float(f), 10 * math.log10(p) if p > 0 else -300.0) for f, p in rows]
