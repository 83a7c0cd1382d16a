# ---------------------------------------------------------------------------
# modulator_bench.py  the whole modulator's DC run and its figures
# ---------------------------------------------------------------------------

"""The modulator bench: benches/modulator.sp on the corner's header and cells.

The deck is composed as the model bench composes it (duiquant.blocks), with
each of its own .param lines that the run sets (chop_on in a sweep) taken
from the environment, and run through duiquant.store, so that the model bench
at the same corner uses the same simulation. The figures are those of
duiquant.bitstream, printed as "name = value"; a failed simulation or
measurement exits non-zero.
"""

import os
import sys
from pathlib import Path

from duiquant import bitstream, blocks
from duiquant.blocks import BlockError


def main():
    try:
        setting = blocks.settings(os.environ)
        folder = Path(setting["SIGNOFF_DIR"])
        for name in ("modulator.txt", "modulator.log"):
            (folder / name).unlink(missing_ok=True)
        run = blocks.whole_circuit(setting, folder, blocks.simulator_setup(folder))
        try:
            blocks.finish_whole_circuit(run)
        finally:
            run.stop()
    except BlockError as error:
        print(f"Error: {error}")
        return 1
    return bitstream.main([str(folder / "modulator.txt"), "--full-scale", str(setting["SIGNOFF_VREF"]),
                           "--vdd", str(setting["SIGNOFF_VDD"])])


if __name__ == "__main__":
    sys.exit(main())
