# ---------------------------------------------------------------------------
# test_store.py  tests of the shared whole-circuit runs
# ---------------------------------------------------------------------------

import pytest

from duiquant import store
from duiquant.store import StoreError

START_UP = "set num_threads=1\n"

# a divider that writes one table, a second's worth of ngspice at most
DECK = """divider
.include {cells}
v1 a 0 1
xd a b 0 divider
.control
op
wrdata out.txt v(b)
.endc
.end
"""

CELLS = """* the cells of bench {bench}
.subckt divider a b g
r1 a b {top}
r2 b g 1k
.ends divider
"""


def folder_with_deck(root, name, top="1k", bench="one"):
    folder = root / name
    folder.mkdir()
    (folder / "cells.spice").write_text(CELLS.format(bench=bench, top=top))
    (folder / "bench.sp").write_text(DECK.format(cells=folder / "cells.spice"))
    return folder


def check_log(text, source):
    if "error" in text.lower():
        raise StoreError(f"{source}: error")


def shared(folder, place):
    return store.SharedRun("bench", folder / "bench.sp", folder, None, START_UP, ["out.txt"], store=place)


def value(path):
    return float(path.read_text().split()[1])


# ---------------------------------------------------------------------------
# Key
# ---------------------------------------------------------------------------

def test_key_ignores_paths_and_comments(tmp_path):
    one = folder_with_deck(tmp_path, "one", bench="one")
    two = folder_with_deck(tmp_path, "two", bench="two")
    assert store.key(one / "bench.sp", START_UP, "v") == store.key(two / "bench.sp", START_UP, "v")


def test_key_follows_an_included_file(tmp_path):
    one = folder_with_deck(tmp_path, "one")
    two = folder_with_deck(tmp_path, "two", top="2k")
    assert store.key(one / "bench.sp", START_UP, "v") != store.key(two / "bench.sp", START_UP, "v")


def test_key_follows_start_up_and_version(tmp_path):
    one = folder_with_deck(tmp_path, "one")
    base = store.key(one / "bench.sp", START_UP, "v")
    assert base != store.key(one / "bench.sp", START_UP + "set ngbehavior=hsa\n", "v")
    assert base != store.key(one / "bench.sp", START_UP, "w")


def test_key_of_a_missing_include_fails(tmp_path):
    one = folder_with_deck(tmp_path, "one")
    (one / "cells.spice").unlink()
    with pytest.raises(StoreError, match="cannot read the included file"):
        store.key(one / "bench.sp", START_UP, "v")


# ---------------------------------------------------------------------------
# Shared runs
# ---------------------------------------------------------------------------

def test_second_bench_takes_the_first_run(tmp_path):
    place = tmp_path / "store"
    one = folder_with_deck(tmp_path, "one", bench="one")
    two = folder_with_deck(tmp_path, "two", bench="two")
    first = shared(one, place).start()
    second = shared(two, place).start()
    assert first.owner and not second.owner
    first.finish(check_log)
    second.finish(check_log)
    assert second.process is None and value(two / "out.txt") == pytest.approx(0.5)
    assert (two / "bench.log").is_file()


def test_kept_run_is_used_again(tmp_path):
    place = tmp_path / "store"
    one = folder_with_deck(tmp_path, "one")
    shared(one, place).start().finish(check_log)
    again = shared(one, place).start()
    assert again.kept and again.process is None
    again.finish(check_log)
    assert value(one / "out.txt") == pytest.approx(0.5)


def test_changed_cell_runs_anew(tmp_path):
    place = tmp_path / "store"
    shared(folder_with_deck(tmp_path, "one"), place).start().finish(check_log)
    two = folder_with_deck(tmp_path, "two", top="3k")
    run = shared(two, place).start()
    assert not run.kept
    run.finish(check_log)
    assert value(two / "out.txt") == pytest.approx(0.25)


def test_failed_run_is_not_kept(tmp_path):
    place = tmp_path / "store"
    one = folder_with_deck(tmp_path, "one")
    (one / "bench.sp").write_text(DECK.format(cells=one / "cells.spice").replace("xd a b 0 divider",
                                                                                 "xd a b 0 nosuchcell"))
    run = shared(one, place).start()
    with pytest.raises(StoreError):
        run.finish(check_log)
    assert not (place / run.key).exists()


def test_missing_output_fails(tmp_path):
    place = tmp_path / "store"
    one = folder_with_deck(tmp_path, "one")
    run = store.SharedRun("bench", one / "bench.sp", one, None, START_UP, ["out.txt", "other.txt"], store=place)
    with pytest.raises(StoreError, match="wrote no other.txt"):
        run.start().finish(check_log)
    assert not (place / run.key).exists()
