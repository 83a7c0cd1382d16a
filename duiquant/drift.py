# ---------------------------------------------------------------------------
# drift.py  DC error over mismatch and temperature, by mode
# ---------------------------------------------------------------------------

"""Mean and standard deviation of the modulator's DC error over a sampled run.

Reads the run folders that `signoff sim ... modulator --samples N` leaves
under OUT/spec/modulator/, one folder a run, named CORNER[_NAME_VALUE...] and
ending in _sample_K for a mismatch sample. Each run's command.log holds the
bench's figures (post.log, where the bench was a deck with a post script),
and the signed error mean_signed_error_pct is taken from it.
Runs are grouped by the folder name less its sample number. A run whose log
holds no such figure is counted as a failure of its group and listed.
"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

FIGURE = "mean_signed_error_pct"
LOGS = ("command.log", "post.log")
SAMPLE = re.compile(r"^(?P<group>.+)_sample_(?P<number>\d+)$")


class DriftError(Exception):
    """The run folder does not hold what the summary needs."""


def read_figure(log, name=FIGURE):
    """The last value printed as 'name = number' in a log, or None."""
    value = None
    for line in log.splitlines():
        words = line.split(" = ")
        if len(words) == 2 and words[0].strip() == name:
            try:
                value = float(words[1])
            except ValueError:
                return None
    return value if value is not None and math.isfinite(value) else None


def collect(root):
    """{group: (sample values, failed run names)} of the sampled runs under root/spec/modulator."""
    folder = Path(root) / "spec" / "modulator"
    if not folder.is_dir():
        raise DriftError(f"{folder} holds no modulator runs")
    groups = {}
    for run in sorted(folder.iterdir()):
        match = SAMPLE.match(run.name)
        if not run.is_dir() or not match:
            continue
        values, failed = groups.setdefault(match["group"], ([], []))
        logs = [run / name for name in LOGS if (run / name).is_file()]
        value = read_figure(logs[0].read_text()) if logs else None
        if value is None:
            failed.append(run.name)
        else:
            values.append(value)
    if not groups:
        raise DriftError(f"{folder} holds no mismatch samples")
    return groups


def summary(groups):
    """Rows of (group, runs, failures, mean, standard deviation, largest magnitude) in %FS."""
    rows = []
    for group, (values, failed) in sorted(groups.items()):
        data = np.array(values)
        mean = float(np.mean(data)) if len(data) else math.nan
        sigma = float(np.std(data, ddof=1)) if len(data) > 1 else math.nan
        worst = float(np.max(np.abs(data))) if len(data) else math.nan
        rows.append((group, len(values) + len(failed), len(failed), mean, sigma, worst))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="DC error over the mismatch samples of a modulator run")
    parser.add_argument("out", help="the --out folder of signoff sim")
    arguments = parser.parse_args(argv)
    try:
        groups = collect(arguments.out)
    except DriftError as error:
        print(f"Error: {error}")
        return 1
    print(f"{'Run':40s} {'Runs':>5s} {'Failed':>7s} {'Mean':>9s} {'Sigma':>9s} {'Worst':>9s}  (%FS)")
    for group, runs, failures, mean, sigma, worst in summary(groups):
        print(f"{group:40s} {runs:5d} {failures:7d} {mean:9.4f} {sigma:9.4f} {worst:9.4f}")
    for group, (_, failed) in sorted(groups.items()):
        for name in failed:
            print(f"failed: {name} gave no {FIGURE}")
    return 1 if any(failed for _, failed in groups.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
