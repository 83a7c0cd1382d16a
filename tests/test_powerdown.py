# ---------------------------------------------------------------------------
# test_powerdown.py  tests of the settled power-down figures and wiring
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from duiquant import powerdown
from duiquant.bitstream import MeasurementError, read_table

ROOT = Path(__file__).parent.parent
VDD = 1.8

# late-window currents in A, each source with its own sign
LATE = {
    "i(vsupply)":    -210e-9,
    "i(vrefsource)": -50e-9,
    "i(vbias)":      10e-9,
    "i(vdivider)":   20e-9,
    "i(vota1)":      30e-9,
    "i(vota2)":      40e-9,
    "i(vquant)":     50e-9,
    "i(vdriver)":    60e-9,
    "i(vinp)":       -20e-9,
    "i(vinn)":       35e-9,
}

# the early window reads each current at this share of its late value
EARLY_SHARE = 0.75
STEP = 140e-6


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

def make_table(stop=170e-6, points=1701, **late):
    """A settled deck's columns: the supply and PD high, each current stepping at STEP."""
    time = np.linspace(0, stop, points)
    table = {"time": time, "v(vdd)": np.full_like(time, VDD), "v(pd)": np.full_like(time, VDD)}
    for name, value in (LATE | late).items():
        table[name] = np.where(time < STEP, EARLY_SHARE * value, value)
    return table


def write_table(path, table):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    with open(path, "w") as stream:
        stream.write(" " + " ".join(f"{name:<22}" for name in names) + "\n")
        for row in rows:
            stream.write(" " + " ".join(f"{value: .15e}" for value in row) + "\n")


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_supply_figures_add_both_supplies_and_the_counted_blocks():
    values = powerdown.figures(make_table(), VDD)
    assert values["pd_current_ua"] == pytest.approx(0.26, rel=1e-9)
    assert values["pd_vdd_na"] == pytest.approx(210, rel=1e-9)
    assert values["pd_vref_na"] == pytest.approx(50, rel=1e-9)
    assert values["pd_blocks_na"] == pytest.approx(10 + 30 + 40 + 60 + 50, rel=1e-9)


def test_each_block_reads_its_own_source():
    values = powerdown.figures(make_table(), VDD)
    expected = {"bias": 10, "divider": 20, "ota1": 30, "ota2": 40, "quant": 50, "driver": 60}
    for name, nanoamperes in expected.items():
        assert values[f"pd_{name}_na"] == pytest.approx(nanoamperes, rel=1e-9)


def test_pin_currents_count_into_the_circuit():
    values = powerdown.figures(make_table(), VDD)
    assert values["pd_inp_na"] == pytest.approx(20, rel=1e-9)
    assert values["pd_inn_na"] == pytest.approx(-35, rel=1e-9)


@pytest.mark.parametrize("inp, inn", [(20e-9, -82e-9), (-82e-9, 20e-9), (-20e-9, 82e-9), (82e-9, -20e-9),
                                      (38e-9, 82e-9), (82e-9, 38e-9), (-38e-9, -82e-9), (-82e-9, -38e-9)])
def test_pin_figure_is_the_larger_magnitude(inp, inn):
    values = powerdown.figures(make_table(**{"i(vinp)": inp, "i(vinn)": inn}), VDD)
    assert values["pd_pin_na"] == pytest.approx(82, rel=1e-9)


def test_drift_is_the_late_window_less_the_early_one():
    values = powerdown.figures(make_table(), VDD)
    assert values["pd_current_drift_ua"] == pytest.approx(0.26 * (1 - EARLY_SHARE), rel=1e-9)
    assert values["pd_inn_drift_na"] == pytest.approx(-35 * (1 - EARLY_SHARE), rel=1e-9)
    assert values["pd_ota1_drift_na"] == pytest.approx(30 * (1 - EARLY_SHARE), rel=1e-9)


def test_settled_run_has_no_drift():
    table = make_table()
    for name in LATE:
        table[name] = np.full_like(table["time"], LATE[name])
    values = powerdown.figures(table, VDD)
    assert all(values[name] == pytest.approx(0, abs=1e-12) for name in values if "_drift_" in name)


def test_windows_average_over_their_own_span():
    table = make_table()
    ramp = table["time"] >= STEP
    table["i(vsupply)"] = np.where(ramp, -1e-3 * table["time"], -210e-9)
    values = powerdown.figures(table, VDD)
    assert values["pd_vdd_na"] == pytest.approx(1e9 * 1e-3 * 165e-6, rel=1e-9)


# ---------------------------------------------------------------------------
# Broken input
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["time", "v(pd)", "i(vquant)", "i(vinn)", "i(vrefsource)"])
def test_missing_column(tmp_path, name):
    table = make_table()
    del table[name]
    write_table(tmp_path / "powerdown.txt", table)
    with pytest.raises(MeasurementError):
        powerdown.figures(read_table(tmp_path / "powerdown.txt"), VDD)


def test_garbled_row(tmp_path):
    path = tmp_path / "powerdown.txt"
    write_table(path, make_table())
    lines = path.read_text().split("\n")
    lines[500] = lines[500].replace("e-", "x-", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(MeasurementError, match="not all numbers"):
        read_table(path)


def test_short_row(tmp_path):
    path = tmp_path / "powerdown.txt"
    write_table(path, make_table())
    lines = path.read_text().split("\n")
    lines[500] = lines[500].rsplit(" ", 1)[0]
    path.write_text("\n".join(lines))
    with pytest.raises(MeasurementError, match="another width"):
        read_table(path)


def test_run_ending_before_the_late_window():
    with pytest.raises(MeasurementError, match="outside the run"):
        powerdown.figures(make_table(stop=165e-6, points=1651), VDD)


def test_window_before_the_run():
    with pytest.raises(MeasurementError, match="outside the run"):
        powerdown.figures(make_table(), VDD, early=(-10.0, 0.0))


def test_windows_out_of_order():
    with pytest.raises(MeasurementError, match="after the late one starts"):
        powerdown.figures(make_table(), VDD, early=powerdown.LATE_WINDOW_US, late=powerdown.EARLY_WINDOW_US)


def test_pd_released_inside_a_window():
    table = make_table()
    table["v(pd)"][table["time"] > 165e-6] = 0
    with pytest.raises(MeasurementError, match="PD is not held high"):
        powerdown.figures(table, VDD)


def test_supply_low_inside_a_window():
    table = make_table()
    table["v(vdd)"][table["time"] < 115e-6] = 0.9 * VDD
    with pytest.raises(MeasurementError, match="supply falls below"):
        powerdown.figures(table, VDD)


def test_command_prints_an_error_and_fails(tmp_path, capsys):
    assert powerdown.main([str(tmp_path / "absent.txt"), "--vdd", "1.8"]) == 1
    assert capsys.readouterr().out.startswith("Error:")


def test_command_prints_figures(tmp_path, capsys):
    write_table(tmp_path / "powerdown.txt", make_table())
    assert powerdown.main([str(tmp_path / "powerdown.txt"), "--vdd", "1.8"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["pd_pin_na"]) == pytest.approx(35, rel=1e-5)
    assert float(printed["pd_current_ua"]) == pytest.approx(0.26, rel=1e-5)


# ---------------------------------------------------------------------------
# Hand wiring of the whole-netlist decks
# ---------------------------------------------------------------------------

def spice_lines(path, title=False):
    """Statements of a SPICE file, continuations joined, comments and the title line dropped."""
    lines = path.read_text().split("\n")[1 if title else 0:]
    joined = []
    for line in lines:
        line = line.split(";")[0].split(" $ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return [line.split() for line in joined]


def top_level(statements, subcircuit=None):
    """Statements of one subcircuit's body, or of the deck outside subcircuits and control sections."""
    body, inside, control = [], None, False
    for words in statements:
        first = words[0].lower()
        if first == ".subckt":
            inside = words[1].lower()
        elif first == ".ends":
            inside = None
        elif first == ".control":
            control = True
        elif first == ".endc":
            control = False
        elif inside == subcircuit and not control:
            body.append([word.lower() for word in words])
    return body


def modulator():
    return top_level(spice_lines(ROOT / "circuits" / "modulator.spice"), "modulator")


def instances(body):
    return {words[0]: (words[1:-1], words[-1]) for words in body if words[0].startswith("x")}


def capacitors(body):
    return {words[0]: words[1:] for words in body if words[0].startswith("cw_")}


def zero_volt_feeds(body):
    """Nodes fed from vdd through a zero-volt source, by node."""
    return {words[2]: words[0] for words in body
            if words[0].startswith("v") and len(words) == 4 and words[1] == "vdd" and words[3] == "0"}


def wiring_problems(path):
    """How a hand-wired deck's blocks and wire loads differ from the top level, supply names aside."""
    body = top_level(spice_lines(path, title=True))
    wanted, built = instances(modulator()), instances(body)
    blocks = {cell for _, cell in wanted.values()}
    built = {name: wiring for name, wiring in built.items() if wiring[1] in blocks}
    problems = [f"{name} is missing" for name in wanted if name not in built]
    problems += [f"{name} is not in the top level" for name in built if name not in wanted]

    feeds, supplies = zero_volt_feeds(body), set()
    for name in wanted.keys() & built.keys():
        (nodes, cell), (deck_nodes, deck_cell) = wanted[name], built[name]
        if deck_cell != cell or len(deck_nodes) != len(nodes):
            problems.append(f"{name} is {deck_cell} with {len(deck_nodes)} nodes")
            continue
        for node, deck_node in zip(nodes, deck_nodes):
            if node == "vdd" and deck_node in feeds:
                supplies.add(deck_node)
            elif node == "vdd":
                problems.append(f"{name}: {deck_node} is not fed from vdd through a zero-volt source")
            elif deck_node != ("0" if node == "vss" else node):
                problems.append(f"{name}: {deck_node} where the top level has {node}")
    if len(supplies) < len(wanted):
        problems.append("blocks share a supply source")

    loads = {name: [("0" if node == "vss" else node) for node in rest] for name, rest in capacitors(modulator()).items()}
    if not loads or capacitors(body) != loads:
        problems.append("the wire loads differ from the top level")
    return problems


@pytest.mark.parametrize("deck", ["powerdown.sp", "power_split.sp"])
def test_deck_wires_every_block_as_the_top_level(deck):
    assert wiring_problems(ROOT / "benches" / deck) == []


@pytest.mark.parametrize("old, new", [
    ("x2p x2n q qb", "x2n x2p q qb"),
    ("xquant  vdd_quant", "xquant  vdd"),
    ("xdac    vdd_driver", "xdac    vdd_ota2"),
    ("cw_dn    dn    0  10f\n", ""),
    ("cw_q     q     0  10f", "cw_q     q     0  20f"),
    ("xchop   vdd_divider 0", "xchop   vdd_divider vss"),
    ("xbias   vdd_bias", "xbias2  vdd_bias"),
])
def test_rewired_copy_is_caught(tmp_path, old, new):
    deck = (ROOT / "benches" / "powerdown.sp").read_text()
    assert old in deck
    path = tmp_path / "rewired.sp"
    path.write_text(deck.replace(old, new, 1))
    assert wiring_problems(path)
