# ---------------------------------------------------------------------------
# characteristics.py  electrical characteristics tables of the datasheet
# ---------------------------------------------------------------------------

import argparse
import sys
import textwrap
import tomllib
from pathlib import Path

# Run as a script from doc/, so the project's root is put on the path.
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from duiquant import records  # noqa: E402
from duiquant.records import RecordError  # noqa: E402

SECTION = 4
CONFIGURATIONS = ["quantizer", "duiquant"]

GROUPS = [
    ("Quantizer", ["quant_delay", "quant_offset"],
     "The quantizer figures are listed below. The edge spread is held once on the extracted core "
     "alone and once inside the modulator's configuration."),
    ("Amplifiers", ["amp1", "amp2", "amp1_offset", "amp1_mismatch"],
     "The figures of the two integrator amplifiers, each in its own integrator network, are listed below. "
     "The first amplifier's rows hold in both static chopper phases, and each figure is the worse phase's. "
     "Its gain and phase margin over mismatch hold in each of 16 samples at ss and -40 C."),
    ("Noise", ["noise"],
     "The input-referred noise of the first integrator with its resistors is listed below. It is an "
     "estimate from .noise, because ngspice has no periodic noise analysis and its devices are silent "
     "in a transient."),
    ("Bias", ["startup"],
     "The settling time of the bias after a supply ramp is listed below."),
    ("Modes", ["chop_divider", "powerdown"],
     "The chop divider's timing and the power-down currents, each from its own short bench at both ends "
     "of the temperature range, are listed below. The power-down currents are those of the whole netlist "
     "held 160 us in power-down after the supply ramp, with the clock held and a quarter-scale input, "
     "read once the stopped circuit has settled."),
    ("Whole circuit", ["modulator"],
     "The figures of the whole circuit are listed below. Each run starts powered down, leaves power-down "
     "5 us after the supply ramp and then converts a quarter-scale DC input with the first amplifier chopped. "
     "In each nominal run the block decks and the model's DC run follow at the same corner, and the model "
     "agreement is the distance between the two bitstream means."),
    ("Model", ["model"],
     "The figures of the behavioural model, with parameters taken from block runs at the same corner, "
     "are listed below."),
]

TRANSISTOR_BENCHES = {"quant_delay", "quant_offset", "modulator", "powerdown"}
COMPARED_FIGURES = {"modulator.agreement_pct"}
SCHEMATIC_BENCHES = {"amp1", "amp2", "amp1_offset", "amp1_mismatch", "noise", "startup", "chop_divider"}


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

def read_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RecordError(f"{path}: cannot be read ({error})") from None


def read_limits(name):
    """The locked limits of a configuration, with the project's own rows of the configuration after them."""
    limits = read_toml(ROOT / "signoff" / f"{name}.limits.toml")
    own = read_toml(ROOT / "signoff" / f"{name}.toml").get("spec", [])
    limits["spec"] = limits.get("spec", []) + own
    return limits


def source(configuration, figure):
    """Where a row's figure comes from.

    signoff marks every row of a configuration of kind models as schematic, so
    its netlist column is not used for the modulator's rows.
    """
    bench = figure.split(".", 1)[0]
    if figure in COMPARED_FIGURES:
        return "model and transistors, extracted quantizer"
    if bench == "model":
        return "model"
    if configuration == "quantizer":
        return "extracted"
    if bench in TRANSISTOR_BENCHES:
        return "transistors, extracted quantizer"
    if bench in SCHEMATIC_BENCHES:
        return "schematic"
    raise RecordError(f"no source is known for the {bench} bench of the {configuration} configuration")


# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------

def limit_text(spec):
    if "min" in spec:
        text = f"at least {spec['min']:g}"
    elif "max" in spec:
        text = f"at most {spec['max']:g}"
    else:
        return "reported"
    return text + ", stretch" if spec.get("stretch") else text


def description(spec):
    about = spec.get("about", spec["name"]).strip()
    if about.endswith(")") and " (" in about:
        about = about[:about.rindex(" (")]
    return about


def condition_text(condition):
    words = []
    for word in condition.split():
        if word.startswith("temp="):
            words.append(word[len("temp="):] + " C")
        else:
            words.append(word)
    return " ".join(words)


def table_rows(configuration, limits, values, corners):
    """Return {bench: [row cells]} for every row of one limits file."""
    names = {spec["name"] for spec in limits.get("spec", [])}
    unknown = sorted({row["row"] for row in values} - names)
    if unknown:
        raise RecordError(f"values of the {configuration} configuration hold rows without a limit: {', '.join(unknown)}")

    found = {}
    for spec in limits.get("spec", []):
        bench = spec["figure"].split(".", 1)[0]
        unit = spec.get("unit", "")
        by_condition = {}
        for row in values:
            if row["row"] != spec["name"]:
                continue
            if row["unit"] != unit:
                raise RecordError(f"{configuration} row {spec['name']} at {row['where']} is in {row['unit']}, "
                                  f"not in {unit} as its limit")
            if configuration == "quantizer" and row["netlist"] != "layout":
                raise RecordError(f"quantizer row {spec['name']} at {row['where']} is not on the layout")
            corner, condition = records.split_where(row["where"], corners)
            by_condition.setdefault(condition, {})[corner] = f"{row['value']:.4g}"

        if not by_condition:
            temperatures = spec.get("at", {}).get("temp", [])
            if not isinstance(temperatures, list):
                temperatures = [temperatures]
            for condition in [f"temp={temperature:g}" for temperature in temperatures] or [""]:
                by_condition[condition] = {corner: "not measured" for corner in spec.get("corners", corners)}
        for condition, figures in by_condition.items():
            cells = [description(spec), condition_text(condition), limit_text(spec)]
            cells += [figures.get(corner, "") for corner in corners]
            cells += [unit, source(configuration, spec["figure"])]
            found.setdefault(bench, []).append(cells)
    return found


# ---------------------------------------------------------------------------
# reStructuredText
# ---------------------------------------------------------------------------

def simple_table(header, rows):
    widths = [max(len(cells[column]) for cells in [header] + rows) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return [rule, line(header), rule] + [line(cells) for cells in rows] + [rule]


def paragraph(text):
    return textwrap.wrap(text, width=78) + [""]


def heading(text, underline):
    return [text, underline * len(text)]


def corner_table(limits):
    header = ["Corner", "Process", "VDD (V)", "Temp (C)", "Resistors and capacitors"]
    rows = [[corner["name"], corner["process"], f"{corner['vdd']:.2f}", f"{corner['temp']:g}",
             corner.get("res", "typical")] for corner in limits["corner"]]
    return simple_table(header, rows)


def document(runs, limits, sections):
    lines = [".. generated by doc/characteristics.py from doc/records/values_duiquant.csv,",
             "   doc/records/values_quantizer.csv and the limits and configurations in signoff/; do not edit by hand", ""]
    if len(set(runs.values())) == 1:
        lines += paragraph(f"Every figure in this section comes from {runs['duiquant']}.")
    else:
        lines += paragraph(f"The figures of the modulator's configuration come from {runs['duiquant']}, and "
                           f"those of the quantizer core's configuration from {runs['quantizer']}.")

    number = 1
    lines += heading(f"{SECTION}.{number} Corners", "~")
    lines += [""] + paragraph("Every row is held at the corners listed below, and a row with its own "
                              "temperatures is run at each of them instead of the corner's.")
    lines += corner_table(limits) + [""]

    corners = [corner["name"] for corner in limits["corner"]]
    header = ["Characteristic", "Condition", "Limit"] + corners + ["Unit", "Source"]
    for title, benches, introduction in GROUPS:
        rows = [cells for bench in benches for cells in sections.get(bench, [])]
        if not rows:
            raise RecordError(f"no limits row belongs to the {title.lower()} group")
        number += 1
        lines += heading(f"{SECTION}.{number} {title}", "~") + [""] + paragraph(introduction)
        lines += simple_table(header, rows) + [""]
        if any("not measured" in cells for cells in rows):
            lines += paragraph("A row marked not measured has no figure in that run.")
    return "\n".join(lines).rstrip() + "\n"


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Write the electrical characteristics from the run records.")
    parser.add_argument("records", type=Path, help="records folder (doc/records)")
    parser.add_argument("output", type=Path, help="reStructuredText file (doc/characteristics.rst)")
    arguments = parser.parse_args()

    try:
        limits = {name: read_limits(name) for name in CONFIGURATIONS}
        corners = [corner["name"] for corner in limits["duiquant"]["corner"]]
        if [corner["name"] for corner in limits["quantizer"]["corner"]] != corners:
            raise RecordError("the two limits files name different corners")

        runs, sections = {}, {}
        for name in CONFIGURATIONS:
            runs[name], values = records.read_values(arguments.records / f"values_{name}.csv")
            for bench, rows in table_rows(name, limits[name], values, corners).items():
                sections.setdefault(bench, []).extend(rows)
        unplaced = set(sections) - {bench for _, benches, _ in GROUPS for bench in benches}
        if unplaced:
            raise RecordError(f"rows of the benches {', '.join(sorted(unplaced))} belong to no group")
        text = document(runs, limits["duiquant"], sections)
    except RecordError as error:
        sys.exit(f"Error: {error}")

    arguments.output.write_text(text)
    print(f"wrote {arguments.output}")


if __name__ == "__main__":
    main()
