# ---------------------------------------------------------------------------
# blocks.py  block runs and the model's parameter file
# ---------------------------------------------------------------------------

"""Block simulations at one corner, turned into the behavioural model's parameters.

Each project deck is rebuilt to run on the corner's header and cell netlist,
run with ngspice in the run folder, one run at a time, and read back from its
printed figures. ngspice stays in the bench's process group, so that it ends
with the bench.
"""

import json
import math
import os
import re
import signal
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

ENVIRONMENT = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_PROCESS",
               "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_VREF")

# run name, deck and the .param values that the run sets
BLOCK_RUNS = (("amp1",         "amp1",         None),
              ("amp2",         "amp2",         None),
              ("noise",        "noise",        None),
              ("quant_delay",  "quant_delay",  None),
              ("quant_zero",   "quant_delay",  {"oneoff_uv": 0}),
              ("quant_offset", "quant_offset", None),
              ("dac_step",     "dac_step",     None))

FIT_LOW = 1.0
FIT_HIGH = 4e3
NOISE_TOLERANCE = 0.05
LOOP_POINTS_PER_DECADE = 10

# first rising clock edge and period of quant_delay
CLOCK_START = 1e-6
CLOCK_PERIOD = 976.5625e-9
OVERDRIVES = (0.002, -0.002, 0.005, -0.005, 0.01, -0.01, 0.03, -0.03, 0.1, -0.1, 0.3, -0.3)

ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|\berror:|\baborted\b|timestep too small", re.IGNORECASE)
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
SWEEP_LINE = re.compile(r"^\s*edge\s+(\d+):\s*comparator\s+(\S+)\s+ns,\s*latch\s+(\S+)\s+ns\s*$")
ZERO_LINE = re.compile(r"^\s*edge\s+(\d+):.*\bq\s+(\S+)\s+V,\s*qb\s+(\S+)\s+V\s+before CLK falls\s*$")
INCLUDE_LINE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
SUBCIRCUIT_LINE = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
PARAM_LINE = re.compile(r"^\s*\.param\s+([A-Za-z_]\w*)\s*=", re.IGNORECASE)


class BlockError(Exception):
    """A block run failed or did not give a figure that the model needs."""


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def subcircuits(text):
    """Lower-case names of the subcircuits that a netlist defines."""
    return {match.group(1).lower() for match in map(SUBCIRCUIT_LINE.match, text.splitlines()) if match}


def read_text(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise BlockError(f"cannot read {what} {path}: {error.strerror}") from None


def rewrite_includes(lines, base, folder, cells):
    """Lines with each include made absolute, or dropped where the file defines a cell of the netlist.

    A file that itself includes others is written again into folder, so that
    its own includes are rewritten too.
    """
    result = []
    for line in lines:
        match = INCLUDE_LINE.match(line)
        if not match:
            result.append(line)
            continue
        path = (base / match.group(1).strip("\"'")).resolve()
        text = read_text(path, "the included file")
        if subcircuits(text) & cells:
            continue
        if any(INCLUDE_LINE.match(inner) for inner in text.splitlines()):
            copy = Path(folder) / path.name
            copy.write_text("\n".join(rewrite_includes(text.splitlines(), path.parent, folder, cells)) + "\n")
            path = copy.resolve()
        result.append(f".include {path}")
    return result


def compose(deck, header, netlist, folder, parameters=None):
    """Text of a deck that runs on the corner's header and cell netlist.

    parameters maps a .param of the deck to a new value, and each must be there.
    """
    deck = Path(deck).resolve()
    lines = read_text(deck, "the deck").splitlines()
    if not lines:
        raise BlockError(f"the deck {deck} is empty")
    cells = subcircuits(read_text(netlist, "the cell netlist"))

    body = lines[1:]
    for name, value in (parameters or {}).items():
        pattern = re.compile(rf"^\s*\.param\s+{re.escape(name)}\s*=", re.IGNORECASE)
        found = [index for index, line in enumerate(body) if pattern.match(line)]
        if len(found) != 1:
            raise BlockError(f"the deck {deck.name} sets .param {name} {len(found)} times, not once")
        body[found[0]] = f".param {name} = {value}"

    head = [lines[0], f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}"]
    return "\n".join(head + rewrite_includes(body, deck.parent, folder, cells)) + "\n"


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

# The kit's models need the HSPICE compatibility mode. Model parameter checks
# are off because some ss bins fail them at -40 C (Pclm below zero), which
# ngspice otherwise treats as fatal.
SPICE_INIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"


def simulator_setup(folder):
    """Environment for ngspice with its start-up file written into folder."""
    Path(folder, ".spiceinit").write_text(SPICE_INIT)
    return {**os.environ, "SPICE_USERINIT_DIR": str(Path(folder).resolve())}


def deck_parameters(deck, environment):
    """{name: value} for each .param of the deck that the run sets as SIGNOFF_<NAME>, as signoff sets a sweep's."""
    values = {}
    for line in read_text(deck, "the deck").splitlines():
        match = PARAM_LINE.match(line)
        if match and f"SIGNOFF_{match.group(1).upper()}" in environment:
            values[match.group(1)] = environment[f"SIGNOFF_{match.group(1).upper()}"]
    return values


def parameter_value(deck, name, environment):
    """A .param of the deck as the run sets it (SIGNOFF_<NAME>), or else as the deck sets it."""
    if f"SIGNOFF_{name.upper()}" in environment:
        word = environment[f"SIGNOFF_{name.upper()}"]
    else:
        pattern = re.compile(rf"^\s*\.param\s+{re.escape(name)}\s*=\s*(\S+)\s*$", re.IGNORECASE)
        found = [match.group(1) for match in map(pattern.match, read_text(deck, "the deck").splitlines()) if match]
        if len(found) != 1:
            raise BlockError(f"the deck {Path(deck).name} sets .param {name} {len(found)} times, not once")
        word = found[0]
    return number(word, f".param {name} of {Path(deck).name}")


def stop_on_terminate():
    """Turn SIGTERM into SystemExit, so that a bench stopped by hand kills its ngspice on the way out."""
    def stop(signal_number, frame):
        raise SystemExit(128 + signal_number)
    signal.signal(signal.SIGTERM, stop)


def simulate(name, text, folder, environment):
    """Write the deck NAME.sp, run it in folder, and return its log once ngspice has ended without an error.

    subprocess.run kills ngspice when anything interrupts the wait, and no
    new session is started, so a kill of the bench's process group reaches it.
    """
    folder = Path(folder)
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as stream:
        try:
            done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=environment, stdout=stream,
                                  stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        except OSError as error:
            raise BlockError(f"ngspice did not start for {name}: {error.strerror}") from None
    output = read_text(log, "the log")
    check_log(output, f"{name} ({log})")
    if done.returncode != 0:
        raise BlockError(f"ngspice exited with {done.returncode} on {name} ({log})")
    return output


def whole_circuit(setting, folder, simulator):
    """Run benches/modulator.sp at the corner and return its log; modulator.txt is left in folder."""
    deck = BENCHES / "modulator.sp"
    table = Path(folder) / "modulator.txt"
    table.unlink(missing_ok=True)
    text = compose(deck, setting["SIGNOFF_HEADER"], setting["SIGNOFF_NETLIST"], folder,
                   deck_parameters(deck, setting["environment"]))
    log = simulate("modulator", text, folder, simulator)
    if not table.is_file():
        raise BlockError(f"the modulator run wrote no {table}")
    return log


def check_log(text, source):
    for line in text.splitlines():
        if ERROR_LINE.search(line):
            raise BlockError(f"{source}: {line.strip()}")


def parse_figures(text, names, source):
    """{name: value} for each name, from "name = number" lines of a log.

    An error line, a missing or repeated figure, and a value that is not a
    finite number each raise BlockError.
    """
    check_log(text, source)
    printed = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) in names:
            printed.setdefault(match.group(1), []).append(match.group(2))
    values = {}
    for name in names:
        found = printed.get(name, [])
        if len(found) != 1:
            raise BlockError(f"{source} prints {name} {len(found)} times, not once")
        values[name] = number(found[0], f"{name} in {source}")
    return values


def number(word, what):
    try:
        value = float(word)
    except ValueError:
        raise BlockError(f"{what} is not a number: {word}") from None
    if not math.isfinite(value):
        raise BlockError(f"{what} is not finite: {word}")
    return value


# ---------------------------------------------------------------------------
# Quantizer
# ---------------------------------------------------------------------------

def sweep_edges(text, source, count=len(OVERDRIVES)):
    """Comparator and latch delays in seconds of each overdrive edge, in edge order."""
    found = {}
    for line in text.splitlines():
        match = SWEEP_LINE.match(line)
        if match:
            edge = int(match.group(1))
            if edge in found:
                raise BlockError(f"{source} prints edge {edge} twice")
            found[edge] = (number(match.group(2), f"edge {edge} comparator delay in {source}") / 1e9,
                           number(match.group(3), f"edge {edge} latch delay in {source}") / 1e9)
    if sorted(found) != list(range(1, count + 1)):
        raise BlockError(f"{source} prints edges {sorted(found)}, not 1 to {count}")
    return [found[edge][0] for edge in range(1, count + 1)], [found[edge][1] for edge in range(1, count + 1)]


def pwl_overdrives(deck_text, count=len(OVERDRIVES)):
    """Overdrive of the deck's voverdrive PWL at each of the first count clock edges after the first."""
    match = re.search(r"^voverdrive\s+\S+\s+\S+\s+pwl\s*\((.*?)\)", deck_text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise BlockError("quant_delay has no voverdrive PWL source")
    words = match.group(1).replace("+", " ").split()
    try:
        values = [float(word.rstrip("n")) * (1e-9 if word.endswith("n") else 1) for word in words]
    except ValueError:
        raise BlockError("the voverdrive PWL of quant_delay holds a word that is not a number") from None
    if len(values) % 2:
        raise BlockError("the voverdrive PWL of quant_delay has an odd number of values")
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    edges = CLOCK_START + CLOCK_PERIOD * np.arange(1, count + 1)
    return [float(level) for level in np.interp(edges, times, levels)]


def zero_input(text, source):
    """Zero-input behaviour: whether Q and QB were complementary, and the bit when they were.

    The bit is the decision of the edges after the first. The first edge comes
    straight after the supply ramp, with no earlier decision in the latch, and
    can go the other way.
    """
    complementary = parse_figures(text, ["complementary"], source)["complementary"]
    if complementary not in (0.0, 1.0):
        raise BlockError(f"{source} prints complementary = {complementary:g}, not 0 or 1")
    bits = []
    for line in text.splitlines():
        match = ZERO_LINE.match(line)
        if match:
            q = number(match.group(2), f"q in {source}")
            qb = number(match.group(3), f"qb in {source}")
            bits.append(1 if q > qb else 0)
    if len(bits) != 3:
        raise BlockError(f"{source} prints {len(bits)} zero-input edges, not 3")
    if not complementary:
        return {"complementary": False, "bit": None}
    if len(set(bits[1:])) != 1:
        raise BlockError(f"{source} gives the bits {bits} at zero input, which the model cannot apply as one bit")
    return {"complementary": True, "bit": bits[-1]}


# ---------------------------------------------------------------------------
# Noise
# ---------------------------------------------------------------------------

def read_columns(path, count, what):
    """Rows of count numbers from a wrdata file, after an optional header of names."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BlockError(f"cannot read the {what} {path}: {error.strerror}") from None
    rows = []
    for line_number, line in enumerate(lines, 1):
        words = line.split()
        if not words or (line_number == 1 and not re.match(r"^[-+.\d]", words[0])):
            continue
        if len(words) != count:
            raise BlockError(f"the {what} {path} has {len(words)} columns at line {line_number}, not {count}")
        rows.append([number(word, f"line {line_number} of the {what} {path}") for word in words])
    if len(rows) < 2:
        raise BlockError(f"the {what} {path} holds fewer than two rows")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise BlockError(f"the {what} {path} has a frequency column that does not rise")
    return table


def read_density(path):
    """Frequency in Hz and input-referred density in V/sqrt(Hz) from the noise deck's table."""
    table = read_columns(path, 2, "noise density table")
    if np.any(table[:, 1] <= 0):
        raise BlockError(f"the noise density table {path} holds a density that is not positive")
    return table[:, 0], table[:, 1]


def fit_noise(frequency, density, low=FIT_LOW, high=FIT_HIGH):
    """White floor in V^2/Hz and flicker corner in Hz of the density between low and high.

    The fit is S(f) = S_white (1 + f_corner / f) in V^2/Hz, by least squares on
    the natural logarithm of the density, with every point of the deck's sweep
    inside the band weighted alike.
    """
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if np.count_nonzero(inside) < 4:
        raise BlockError(f"the noise density has {np.count_nonzero(inside)} points from {low:g} to {high:g} Hz, "
                         f"fewer than 4")
    frequency, logarithm = frequency[inside], np.log(density[inside])

    def residual(parameters):
        white, corner = np.exp(parameters)
        return 0.5 * np.log(white * (1 + corner / frequency)) - logarithm

    floor = np.exp(2 * np.min(logarithm))
    start = np.log([floor, max(frequency[0] * (np.exp(2 * logarithm[0]) / floor - 1), frequency[0])])
    result = least_squares(residual, start)
    if not result.success:
        raise BlockError(f"the noise fit did not converge: {result.message}")
    white, corner = np.exp(result.x)
    return float(white), float(corner)


def fitted_rms(white, corner, low=FIT_LOW, high=FIT_HIGH):
    """RMS voltage of the fitted density integrated from low to high."""
    return math.sqrt(white * (high - low + corner * math.log(high / low)))


def noise_parameters(density_path, in_uvrms):
    """The fit's parameters, which must integrate to within NOISE_TOLERANCE of the deck's in_uvrms."""
    frequency, density = read_density(density_path)
    white, corner = fit_noise(frequency, density)
    fit_uvrms = 1e6 * fitted_rms(white, corner)
    if abs(fit_uvrms / in_uvrms - 1) > NOISE_TOLERANCE:
        raise BlockError(f"the fitted noise gives {fit_uvrms:.3f} uVrms against {in_uvrms:.3f} uVrms from the deck, "
                         f"more than {100 * NOISE_TOLERANCE:g} % apart")
    return {"white_v2_hz": white, "flicker_corner_hz": corner, "in_uvrms": in_uvrms, "fit_uvrms": fit_uvrms}


# ---------------------------------------------------------------------------
# amp1 loop gain
# ---------------------------------------------------------------------------

def loop_table(path, points_per_decade=LOOP_POINTS_PER_DECADE):
    """Frequency, gain in dB and unwrapped phase in degrees of the return ratio, thinned in frequency."""
    table = read_columns(path, 3, "loop gain table")
    frequency, ratio = table[:, 0], table[:, 1] + 1j * table[:, 2]
    if np.any(frequency <= 0) or np.any(ratio == 0):
        raise BlockError(f"the loop gain table {path} holds a frequency or a gain of zero")
    decades = math.log10(frequency[-1] / frequency[0])
    stride = max(1, round((len(frequency) - 1) / decades / points_per_decade)) if decades > 0 else 1
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    keep = np.arange(0, len(frequency), stride)
    return frequency[keep], 20 * np.log10(np.abs(ratio[keep])), phase[keep]


def write_loop_csv(path, frequency, gain, phase):
    lines = ["# generated by duiquant.blocks from the amp1 deck's return ratio", "frequency_hz,gain_db,phase_deg"]
    lines += [f"{f:.6g},{g:.4f},{p:.3f}" for f, g, p in zip(frequency, gain, phase)]
    Path(path).write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------

def settings(environment):
    missing = [name for name in ENVIRONMENT if not environment.get(name)]
    if missing:
        raise BlockError(f"the environment lacks {', '.join(missing)}")
    values = {name: environment[name] for name in ENVIRONMENT}
    for name in ("SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_VREF"):
        values[name] = number(values[name], name)
    values["environment"] = dict(environment)
    if not Path(values["SIGNOFF_DIR"]).is_dir():
        raise BlockError(f"the run folder {values['SIGNOFF_DIR']} does not exist")
    return values


def run(environment):
    """Run every block deck at the corner of the environment, and return the parameters."""
    setting = settings(environment)
    folder = Path(setting["SIGNOFF_DIR"])
    return block_parameters(setting, folder, simulator_setup(folder))


def block_parameters(setting, folder, simulator):
    """Run the block decks one after another, write params.json and amp1_loop.csv, and return the parameters."""
    folder = Path(folder)
    header, netlist = setting["SIGNOFF_HEADER"], setting["SIGNOFF_NETLIST"]
    for name in ("noise_density.txt", "amp1_loop.txt", "params.json", "amp1_loop.csv"):
        (folder / name).unlink(missing_ok=True)

    logs = {}
    for name, bench, parameters in BLOCK_RUNS:
        text = compose(BENCHES / f"{bench}.sp", header, netlist, folder, parameters)
        logs[name] = simulate(name, text, folder, simulator)

    def figures(name, names):
        return parse_figures(logs[name], names, name)

    amp1 = figures("amp1", ["dc_gain_db", "gbw_mhz", "out_range_v", "input_offset_mv", "input_offset_b_mv",
                            "pm_deg"])
    amp2 = figures("amp2", ["dc_gain_db", "gbw_mhz", "out_range_v", "pm_deg"])
    noise = figures("noise", ["in_uvrms"])
    delay = figures("quant_delay", ["delay_ns", "dac_delay_ns", "clk_late_ns"])
    offset = figures("quant_offset", ["offset_mv"])
    dac = figures("dac_step", ["r1_mohm", "rd1_mohm", "c1_pf", "r2_mohm", "rd2_mohm", "c2_pf",
                               "rd1_delay_ns", "rd2_delay_ns"])

    comparator, latch = sweep_edges(logs["quant_delay"], "quant_delay")
    overdrives = pwl_overdrives(read_text(BENCHES / "quant_delay.sp", "the deck"))
    if not np.allclose(overdrives, OVERDRIVES, rtol=0, atol=1e-9):
        raise BlockError(f"the overdrives of quant_delay are {overdrives}, not {list(OVERDRIVES)}")

    frequency, gain, phase = loop_table(folder / "amp1_loop.txt")
    write_loop_csv(folder / "amp1_loop.csv", frequency, gain, phase)

    parameters = {
        "generator": "duiquant.blocks",
        "corner": setting["SIGNOFF_CORNER"],
        "process": setting["SIGNOFF_PROCESS"],
        "vdd": setting["SIGNOFF_VDD"],
        "temp": setting["SIGNOFF_TEMP"],
        "vref": setting["SIGNOFF_VREF"],
        "passives": {
            "r1": dac["r1_mohm"] * 1e6, "rd1": dac["rd1_mohm"] * 1e6, "c1": dac["c1_pf"] / 1e12,
            "r2": dac["r2_mohm"] * 1e6, "rd2": dac["rd2_mohm"] * 1e6, "c2": dac["c2_pf"] / 1e12,
        },
        "amp1": {
            "dc_gain_db": amp1["dc_gain_db"], "gbw_hz": amp1["gbw_mhz"] * 1e6, "out_range_v": amp1["out_range_v"],
            "offset_v": amp1["input_offset_mv"] / 1e3, "offset_b_v": amp1["input_offset_b_mv"] / 1e3,
            "pm_deg": amp1["pm_deg"],
        },
        "amp2": {
            "dc_gain_db": amp2["dc_gain_db"], "gbw_hz": amp2["gbw_mhz"] * 1e6, "out_range_v": amp2["out_range_v"],
            "pm_deg": amp2["pm_deg"],
        },
        "noise": noise_parameters(folder / "noise_density.txt", noise["in_uvrms"]),
        "quantizer": {
            "offset_v": offset["offset_mv"] / 1e3,
            "latch_delay_s": delay["delay_ns"] / 1e9,
            "driver_delay_s": delay["dac_delay_ns"] / 1e9,
            "clock_late_s": delay["clk_late_ns"] / 1e9,
            "overdrive_v": list(OVERDRIVES),
            "comparator_delay_s": comparator,
            "latch_edge_s": latch,
            "zero_input": zero_input(logs["quant_zero"], "quant_zero"),
        },
        "dac": {"rd1_delay_s": dac["rd1_delay_ns"] / 1e9, "rd2_delay_s": dac["rd2_delay_ns"] / 1e9},
    }
    (folder / "params.json").write_text(json.dumps(parameters, indent=1) + "\n")
    return parameters


def flatten(parameters, prefix=""):
    """(name, number) pairs of every number in the parameters, lists numbered from 1 and booleans as 0 or 1."""
    for key, value in parameters.items():
        name = f"{prefix}{key}"
        if isinstance(value, dict):
            yield from flatten(value, name + "_")
        elif isinstance(value, list):
            for index, item in enumerate(value, 1):
                yield f"{name}_{index}", item
        elif isinstance(value, (bool, int, float)):
            yield name, float(value)


def main():
    stop_on_terminate()
    try:
        parameters = run(os.environ)
    except BlockError as error:
        print(f"Error: {error}")
        return 1
    for name, value in flatten(parameters):
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
