# ---------------------------------------------------------------------------
# test_blocks.py  tests of the block runs' decks and figures
# ---------------------------------------------------------------------------

import math
import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
import pytest

from duiquant import blocks
from duiquant.blocks import BlockError

# ---------------------------------------------------------------------------
# Deck rewriting
# ---------------------------------------------------------------------------


@pytest.fixture
def project(tmp_path):
    circuits = tmp_path / "circuits"
    benches = tmp_path / "benches"
    run = tmp_path / "run"
    for folder in (circuits, benches, run):
        folder.mkdir()
    (circuits / "leaf.spice").write_text(".subckt leaf a b\nr1 a b 1k\n.ends leaf\n")
    (circuits / "inner.spice").write_text(".subckt inner a b\nxl a b leaf\n.ends inner\n")
    (circuits / "level.spice").write_text(".include leaf.spice\n.include inner.spice\n"
                                          ".subckt level a b\nxi a b inner\n.ends level\n")
    (benches / "numerics.spice").write_text(".option reltol=1e-4\n")
    (benches / "bench.sp").write_text("bench title\n.include ../circuits/level.spice\n.include ../circuits/leaf.spice\n"
                                      ".include numerics.spice\n.param trial = -1\nxdut 1 0 level\n.end\n")
    (run / "header.spice").write_text(".param vdd=1.8\n")
    (run / "cells.spice").write_text(".subckt LEAF a b\nr1 a b 2k\n.ends LEAF\n")
    return tmp_path


def compose(project, parameters=None):
    run = project / "run"
    return blocks.compose(project / "benches" / "bench.sp", run / "header.spice", run / "cells.spice", run, parameters)


def includes(text):
    return [line.split(None, 1)[1] for line in text.splitlines() if line.lower().startswith(".include")]


def test_title_then_header_then_netlist(project):
    lines = compose(project).splitlines()
    run = (project / "run").resolve()
    assert lines[:3] == ["bench title", f".include {run / 'header.spice'}", f".include {run / 'cells.spice'}"]


def test_leaf_includes_are_dropped_and_levels_made_absolute(project):
    paths = includes(compose(project))
    run = (project / "run").resolve()
    assert paths == [str(run / "header.spice"), str(run / "cells.spice"), str(run / "level.spice"),
                     str((project / "benches" / "numerics.spice").resolve())]


def test_level_copy_drops_its_leaf_include(project):
    compose(project)
    copy = (project / "run" / "level.spice").read_text()
    assert includes(copy) == [str((project / "circuits" / "inner.spice").resolve())]
    assert ".subckt level a b" in copy


def test_parameter_is_replaced_once(project):
    text = compose(project, {"trial": 0})
    assert ".param trial = 0" in text.splitlines()
    assert ".param trial = -1" not in text


def test_missing_parameter_fails(project):
    with pytest.raises(BlockError, match="absent"):
        compose(project, {"absent": 0})


def test_deck_parameters_are_those_that_the_run_sets(project):
    deck = project / "benches" / "bench.sp"
    environment = {"SIGNOFF_TRIAL": "0.0", "SIGNOFF_VDD": "1.8"}
    assert blocks.deck_parameters(deck, environment) == {"trial": "0.0"}
    assert blocks.deck_parameters(deck, {"SIGNOFF_VDD": "1.8"}) == {}


def test_parameter_value_from_the_run_or_else_the_deck(project):
    deck = project / "benches" / "bench.sp"
    assert blocks.parameter_value(deck, "trial", {"SIGNOFF_TRIAL": "0"}) == 0
    assert blocks.parameter_value(deck, "trial", {}) == -1


@pytest.mark.parametrize("name, environment", [("absent", {}), ("trial", {"SIGNOFF_TRIAL": "on"})])
def test_parameter_value_missing_or_garbled_fails(project, name, environment):
    with pytest.raises(BlockError, match=name):
        blocks.parameter_value(project / "benches" / "bench.sp", name, environment)


def test_missing_include_fails(project):
    (project / "circuits" / "inner.spice").unlink()
    with pytest.raises(BlockError, match="inner.spice"):
        compose(project)


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

LOG = """
Circuit: amp1 bench
dc_gain_db = 64.25
vg_cm_error_mv = 2.2e-13
gbw_mhz = 3.5E+00
pm_deg = -12.5
"""


def test_figures_are_read():
    values = blocks.parse_figures(LOG, ["dc_gain_db", "gbw_mhz", "pm_deg"], "amp1")
    assert values == {"dc_gain_db": 64.25, "gbw_mhz": 3.5, "pm_deg": -12.5}


def test_error_line_fails():
    with pytest.raises(BlockError, match="the amplifier gain never falls"):
        blocks.parse_figures(LOG + "Error: the amplifier gain never falls through 20 dB\n", ["dc_gain_db"], "amp1")


def test_missing_figure_fails():
    with pytest.raises(BlockError, match="out_range_v 0 times"):
        blocks.parse_figures(LOG, ["dc_gain_db", "out_range_v"], "amp1")


@pytest.mark.parametrize("word", ["6.4.2", "", "nan", "inf"])
def test_garbled_or_infinite_number_fails(word):
    with pytest.raises(BlockError, match="dc_gain_db"):
        blocks.parse_figures(f"dc_gain_db = {word}\n", ["dc_gain_db"], "amp1")


def test_repeated_figure_fails():
    with pytest.raises(BlockError, match="2 times"):
        blocks.parse_figures(LOG + "pm_deg = 60\n", ["pm_deg"], "amp1")


# ---------------------------------------------------------------------------
# Quantizer
# ---------------------------------------------------------------------------

def test_sweep_edges_in_order():
    lines = [f"edge {k}: comparator {0.1 * k:g} ns, latch {15 + 0.001 * k:g} ns" for k in range(12, 0, -1)]
    comparator, latch = blocks.sweep_edges("\n".join(lines), "quant_delay")
    assert comparator[0] == pytest.approx(0.1e-9) and comparator[11] == pytest.approx(1.2e-9)
    assert latch[1] == pytest.approx(15.002e-9)


def test_sweep_with_a_missing_edge_fails():
    lines = [f"edge {k}: comparator 1 ns, latch 15 ns" for k in range(1, 12)]
    with pytest.raises(BlockError, match="not 1 to 12"):
        blocks.sweep_edges("\n".join(lines), "quant_delay")


def test_deck_overdrives_follow_the_edges():
    text = (Path(blocks.BENCHES) / "quant_delay.sp").read_text()
    assert blocks.pwl_overdrives(text) == pytest.approx(list(blocks.OVERDRIVES), abs=1e-12)


def zero_log(complementary, levels):
    lines = [f"edge {j}: comp_p 0.9 V, comp_n 0.1 V at the delayed edge, q {q} V, qb {qb} V before CLK falls"
             for j, (q, qb) in enumerate(levels)]
    return "\n".join(lines + [f"complementary = {complementary}"])


def test_zero_input_bit_is_the_high_output():
    assert blocks.zero_input(zero_log(1, [(0, 1.62)] * 3), "z") == {"complementary": True, "bit": 0}
    assert blocks.zero_input(zero_log(1, [(1.62, 0)] * 3), "z") == {"complementary": True, "bit": 1}
    assert blocks.zero_input(zero_log(0, [(0.8, 0.8)] * 3), "z") == {"complementary": False, "bit": None}


def test_zero_input_bit_leaves_out_the_first_edge():
    assert blocks.zero_input(zero_log(1, [(1.62, 0), (0, 1.62), (0, 1.62)]), "z")["bit"] == 0
    assert blocks.zero_input(zero_log(1, [(0, 1.62), (1.62, 0), (1.62, 0)]), "z")["bit"] == 1


def test_zero_input_that_changes_after_the_first_edge_fails():
    with pytest.raises(BlockError, match="bits"):
        blocks.zero_input(zero_log(1, [(0, 1.62), (1.62, 0), (0, 1.62)]), "z")


def test_zero_input_with_an_edge_missing_fails():
    with pytest.raises(BlockError, match="2 zero-input edges"):
        blocks.zero_input(zero_log(1, [(0, 1.62)] * 2), "z")


# ---------------------------------------------------------------------------
# Noise fit
# ---------------------------------------------------------------------------

WHITE = 6.5e-14
CORNER = 180.0


def density_file(path, white=WHITE, corner=CORNER):
    frequency = np.logspace(0, math.log10(4e3), 73)
    density = np.sqrt(white * (1 + corner / frequency))
    lines = [" frequency         inoise_spectrum"] + [f" {f:.10e}  {d:.10e}" for f, d in zip(frequency, density)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_fit_finds_floor_and_corner(tmp_path):
    frequency, density = blocks.read_density(density_file(tmp_path / "noise_density.txt"))
    white, corner = blocks.fit_noise(frequency, density)
    assert white == pytest.approx(WHITE, rel=0.02)
    assert corner == pytest.approx(CORNER, rel=0.02)


def test_fit_is_limited_to_the_band(tmp_path):
    frequency, density = blocks.read_density(density_file(tmp_path / "noise_density.txt"))
    frequency = np.append(frequency, [1e5, 1e6])
    density = np.append(density, [1.0, 1.0])
    white, corner = blocks.fit_noise(frequency, density)
    assert white == pytest.approx(WHITE, rel=0.02)


def test_fitted_rms_integrates_both_parts():
    expected = math.sqrt(WHITE * (4e3 - 1 + CORNER * math.log(4e3)))
    assert blocks.fitted_rms(WHITE, CORNER) == pytest.approx(expected, rel=1e-12)


def test_fit_must_agree_with_the_deck(tmp_path):
    path = density_file(tmp_path / "noise_density.txt")
    rms = 1e6 * blocks.fitted_rms(WHITE, CORNER)
    assert blocks.noise_parameters(path, rms)["fit_uvrms"] == pytest.approx(rms, rel=0.01)
    with pytest.raises(BlockError, match="apart"):
        blocks.noise_parameters(path, 1.1 * rms)


def test_missing_density_fails(tmp_path):
    with pytest.raises(BlockError, match="cannot read"):
        blocks.read_density(tmp_path / "noise_density.txt")


def test_garbled_density_fails(tmp_path):
    path = density_file(tmp_path / "noise_density.txt")
    lines = path.read_text().splitlines()
    lines[10] = " 1.1e+00  1.2e-0x"
    path.write_text("\n".join(lines))
    with pytest.raises(BlockError, match="line 11"):
        blocks.read_density(path)


def test_density_with_a_missing_column_fails(tmp_path):
    path = density_file(tmp_path / "noise_density.txt")
    path.write_text(path.read_text() + " 5e3\n")
    with pytest.raises(BlockError, match="columns"):
        blocks.read_density(path)


# ---------------------------------------------------------------------------
# Loop gain table
# ---------------------------------------------------------------------------

def test_loop_table_is_thinned_and_keeps_gain_and_phase(tmp_path):
    frequency = np.logspace(0, 9, 361)
    ratio = 1000 / (1 + 1j * frequency / 100)
    path = tmp_path / "amp1_loop.txt"
    rows = [" frequency  t_dm  t_dm"] + [f" {f:.10e} {r.real:.10e} {r.imag:.10e}" for f, r in zip(frequency, ratio)]
    path.write_text("\n".join(rows) + "\n")

    thinned, gain, phase = blocks.loop_table(path)
    assert len(thinned) == 91
    assert gain[0] == pytest.approx(60, abs=0.01)
    assert phase[np.argmin(abs(thinned - 100))] == pytest.approx(-45, abs=0.01)
    assert phase[-1] == pytest.approx(-90, abs=0.01)


# ---------------------------------------------------------------------------
# Simulator runs
# ---------------------------------------------------------------------------

def simulator(tmp_path, script):
    """An environment whose ngspice is the given Python script."""
    folder = tmp_path / "bin"
    folder.mkdir(exist_ok=True)
    program = folder / "ngspice"
    program.write_text(f"#!{sys.executable}\n{script}")
    program.chmod(0o755)
    return {**os.environ, "PATH": f"{folder}{os.pathsep}{os.environ['PATH']}"}


def test_run_returns_its_log(tmp_path):
    environment = simulator(tmp_path, "import sys\nprint(open(sys.argv[2]).read().splitlines()[0])\nprint('gain = 2')\n")
    log = blocks.simulate("deck", "deck title\n.end\n", tmp_path, environment)
    assert log.splitlines()[0] == "deck title"
    assert blocks.parse_figures(log, ["gain"], "deck") == {"gain": 2}
    assert (tmp_path / "deck.log").read_text() == log


@pytest.mark.parametrize("script, message", [
    ("print('Error: no such vector vout')\n", "no such vector"),
    ("import sys\nprint('gain = 2')\nsys.exit(3)\n", "exited with 3"),
])
def test_run_with_an_error_line_or_exit_code_fails(tmp_path, script, message):
    with pytest.raises(BlockError, match=message):
        blocks.simulate("deck", "deck title\n.end\n", tmp_path, simulator(tmp_path, script))


def test_run_stays_in_the_bench_process_group(tmp_path):
    script = "import os\nprint(f'session = {os.getsid(0)}')\nprint(f'group = {os.getpgid(0)}')\n"
    log = blocks.simulate("deck", "deck title\n", tmp_path, simulator(tmp_path, script))
    assert blocks.parse_figures(log, ["session", "group"], "deck") == {"session": os.getsid(0), "group": os.getpgid(0)}


def test_terminated_bench_kills_its_run(tmp_path):
    environment = simulator(tmp_path, "import os, time\nopen('pid', 'w').write(str(os.getpid()))\ntime.sleep(60)\n")
    code = ("import sys\nfrom duiquant import blocks\nblocks.stop_on_terminate()\n"
            f"blocks.simulate('deck', 'deck title', {str(tmp_path)!r}, dict(__import__('os').environ))\n")
    bench = subprocess.Popen([sys.executable, "-c", code], cwd=blocks.ROOT, env=environment)
    pid = tmp_path / "pid"
    for _ in range(200):
        if pid.is_file() and pid.read_text():
            break
        time.sleep(0.05)
    run = int(pid.read_text())
    bench.send_signal(signal.SIGTERM)
    assert bench.wait(30) == 128 + signal.SIGTERM
    with pytest.raises(ProcessLookupError):
        os.kill(run, 0)


def test_whole_circuit_without_its_table_fails(tmp_path):
    (tmp_path / "header.spice").write_text(".param vdd=1.8\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    setting = {"SIGNOFF_HEADER": tmp_path / "header.spice", "SIGNOFF_NETLIST": tmp_path / "cells.spice",
               "environment": {}}
    environment = simulator(tmp_path, "print('done')\n")
    with pytest.raises(BlockError, match="modulator.txt"):
        blocks.whole_circuit(setting, tmp_path, environment)
    environment = simulator(tmp_path, "open('modulator.txt', 'w').write('time v(clk)')\n")
    assert blocks.whole_circuit(setting, tmp_path, environment) == ""
