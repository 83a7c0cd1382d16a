# ---------------------------------------------------------------------------
# modulator_bench.py  whole modulator's DC run and the model's agreement
# ---------------------------------------------------------------------------

"""The modulator bench: benches/modulator.sp on the corner's header and cells.

The bitstream figures are those of duiquant.bitstream. A nominal run then
runs the block decks at the same corner, one after another, and the model's
DC run from their parameters, and prints the model's mean beside the
transistors'. A mismatch run stops after the whole circuit, because the kit
draws each deck's devices in that deck's own order, so that a block deck at
the same seed is another die. Figures are printed as "name = value", and a
failed run exits non-zero.
"""

import math
import os
import sys
from pathlib import Path

from duiquant import bitstream, blocks, model
from duiquant.bitstream import MeasurementError
from duiquant.blocks import BlockError
from duiquant.model import ParameterError

DECK = blocks.BENCHES / "modulator.sp"


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def transistor_figures(setting, folder, simulator):
    """Bitstream figures of the whole circuit's run at the corner."""
    blocks.whole_circuit(setting, folder, simulator)
    table = bitstream.read_table(Path(folder) / "modulator.txt")
    return bitstream.figures(table, setting["SIGNOFF_VREF"], setting["SIGNOFF_VDD"])


def agreement(parameters, transistor, chopped=True):
    """The model's sinc3 mean at the transistor run's input, and its distance from the transistors' mean, in %FS."""
    input_fs = model.required(transistor, ("input_pct",)) / 100
    transistor_fs = model.required(transistor, ("mean_pct",)) / 100
    loop = model.from_parameters(parameters, chopped=chopped)
    mean = model.dc_mean(loop, input_fs)
    return {"model_mean_pct": 100 * mean, "agreement_pct": 100 * abs(mean - transistor_fs)}


def show(values):
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def main():
    blocks.stop_on_terminate()
    try:
        setting = blocks.settings(os.environ)
        if "SIGNOFF_SEED" not in os.environ:
            raise BlockError("the environment lacks SIGNOFF_SEED, which is empty in a nominal run")
        nominal = not os.environ["SIGNOFF_SEED"].strip()
        chop = blocks.parameter_value(DECK, "chop_on", os.environ)
        if chop not in (0, 1):
            raise BlockError(f"chop_on is {chop:g}, not 0 or 1")
        folder = Path(setting["SIGNOFF_DIR"])
        simulator = blocks.simulator_setup(folder)
        transistor = transistor_figures(setting, folder, simulator)
    except (BlockError, MeasurementError) as error:
        print(f"Error: {error}")
        return 1

    show(transistor)
    if transistor["late_edges"]:
        print(f"Error: {transistor['late_edges']:.0f} DOUT edges of the modulator run fell late after their clock edge")
        return 1
    if not nominal:
        return 0

    try:
        parameters = blocks.block_parameters(setting, folder, simulator)
        values = agreement(parameters, transistor, chopped=chop == 1)
    except (BlockError, MeasurementError, ParameterError) as error:
        print(f"Error: {error}")
        return 1
    if not all(math.isfinite(value) for value in values.values()):
        print(f"Error: the model's DC run gave {values}")
        return 1
    show(values)
    return 0


if __name__ == "__main__":
    sys.exit(main())
