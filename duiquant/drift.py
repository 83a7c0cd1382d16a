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

Where a run holds the same samples at a zero input (input_fs = 0) and at a
nonzero one, each sample's error at zero input is its offset, and the
change of its error per unit of input is its gain error, in percent of the
reading.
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
INPUT = re.compile(r"_input_fs_(?P<level>[-+0-9.eE]+?)(?=_|$)")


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


def sampled_runs(root):
    """(run name, group, sample number, figure or None) of each sampled run under root/spec/modulator."""
    folder = Path(root) / "spec" / "modulator"
    if not folder.is_dir():
        raise DriftError(f"{folder} holds no modulator runs")
    runs = []
    for run in sorted(folder.iterdir()):
        match = SAMPLE.match(run.name)
        if not run.is_dir() or not match:
            continue
        logs = [run / name for name in LOGS if (run / name).is_file()]
        value = read_figure(logs[0].read_text()) if logs else None
        runs.append((run.name, match["group"], int(match["number"]), value))
    if not runs:
        raise DriftError(f"{folder} holds no mismatch samples")
    return runs


def collect(root):
    """{group: (sample values, failed run names)} of the sampled runs under root/spec/modulator."""
    groups = {}
    for name, group, _, value in sampled_runs(root):
        values, failed = groups.setdefault(group, ([], []))
        if value is None:
            failed.append(name)
        else:
            values.append(value)
    return groups


def split_input(group):
    """The group's name without its input setting, and that input in full scale, or None."""
    match = INPUT.search(group)
    if not match:
        return group, None
    try:
        level = float(match["level"])
    except ValueError:
        raise DriftError(f"the run name {group} holds an input that is not a number") from None
    return group[:match.start()] + group[match.end():], level


def offset_and_gain(root):
    """Rows of (group, input, samples, offset mean, sigma, worst, gain error mean, sigma, worst).

    Offsets are in %FS, gain errors in percent of the reading. Only samples
    with a figure at both inputs count.
    """
    errors = {}
    for _, group, number, value in sampled_runs(root):
        rest, level = split_input(group)
        if level is not None and value is not None:
            errors.setdefault(rest, {}).setdefault(level, {})[number] = value
    rows = []
    for rest, levels in sorted(errors.items()):
        zero = levels.get(0.0, {})
        for level, by_sample in sorted(levels.items()):
            if level == 0.0:
                continue
            common = sorted(set(zero) & set(by_sample))
            if not common:
                continue
            offset = np.array([zero[number] for number in common])
            gain = np.array([(by_sample[number] - zero[number]) / level for number in common])
            rows.append((rest, level, len(common), *statistics(offset), *statistics(gain)))
    return rows


def statistics(values):
    """Mean, standard deviation and largest magnitude of a set of values."""
    mean = float(np.mean(values))
    sigma = float(np.std(values, ddof=1)) if len(values) > 1 else math.nan
    return mean, sigma, float(np.max(np.abs(values)))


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
    split = offset_and_gain(arguments.out)
    if split:
        print()
        print(f"{'Run':40s} {'Input':>6s} {'Pairs':>5s} {'Offset (%FS)':>28s} {'Gain error (%)':>28s}")
        for group, level, count, *values in split:
            print(f"{group:40s} {level:6g} {count:5d} " + " ".join(f"{value:9.4f}" for value in values))
    for group, (_, failed) in sorted(groups.items()):
        for name in failed:
            print(f"failed: {name} gave no {FIGURE}")
    return 1 if any(failed for _, failed in groups.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
