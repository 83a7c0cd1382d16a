# ---------------------------------------------------------------------------
# store.py  whole-circuit runs kept by the content of what they simulate
# ---------------------------------------------------------------------------

"""One ngspice run for each distinct whole-circuit deck.

The modulator bench and the model bench both simulate the whole modulator at
a corner, from the same deck on the same header and cell netlist. A run is
kept under build/store/KEY, where KEY is a SHA-256 of everything that decides
its result: the deck with every included file read in place (the kit's model
files too, so that a changed file or section changes the key), the
simulator's start-up file and ngspice's version. Paths, comment lines and
blank lines do not enter the key, so two benches whose run folders and cell
files' comments differ share a run.

The first bench to reach a key takes its lock and simulates; a bench that
finds the lock held waits for it and then takes the kept files. A run that
failed leaves nothing behind, so the next bench simulates it again. A kept
run is used again by later commands on the same checkout too; removing
build/store makes every run simulate anew.
"""

import fcntl
import hashlib
import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STORE = ROOT / "build" / "store"
DONE = "done"

COMMENT = re.compile(r"^\s*(\*|$)")
INCLUDE = re.compile(r"^\s*\.(include|inc|lib)\s+(\S+)(?:\s+(\S+))?\s*$", re.IGNORECASE)


class StoreError(Exception):
    """A kept run cannot be read or written."""


# ---------------------------------------------------------------------------
# Key
# ---------------------------------------------------------------------------

def _expanded(text, base, digest, seen):
    """Feed text to digest with every include replaced by its file's content, each file once."""
    for line in text.splitlines():
        if COMMENT.match(line):
            continue
        match = INCLUDE.match(line)
        if not match or (match.group(1).lower() == "lib" and match.group(3) is None):
            digest.update(line.encode() + b"\n")
            continue
        path = (Path(base) / match.group(2).strip("\"'")).resolve()
        section = match.group(3) or ""
        digest.update(f"<{match.group(1).lower()} {section}>\n".encode())
        if (path, section) in seen:
            digest.update(f"<again {len(seen)}>\n".encode())
            continue
        seen.add((path, section))
        try:
            inner = path.read_text()
        except OSError as error:
            raise StoreError(f"cannot read the included file {path}: {error.strerror}") from None
        _expanded(inner, path.parent, digest, seen)
        digest.update(b"</include>\n")


def key(deck, start_up, version):
    """Key of a deck file, its simulator start-up text and the simulator's version."""
    digest = hashlib.sha256()
    digest.update(f"version {version}\nstart-up {start_up}\n".encode())
    deck = Path(deck).resolve()
    try:
        text = deck.read_text()
    except OSError as error:
        raise StoreError(f"cannot read the deck {deck}: {error.strerror}") from None
    _expanded(text, deck.parent, digest, set())
    return digest.hexdigest()


def ngspice_version():
    """The version line that ngspice prints, which must be there."""
    try:
        result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, stdin=subprocess.DEVNULL,
                                timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise StoreError(f"ngspice -v did not run: {error}") from None
    lines = [line.strip() for line in result.stdout.splitlines() if "ngspice-" in line]
    if not lines:
        raise StoreError("ngspice -v printed no version line")
    return lines[0]


# ---------------------------------------------------------------------------
# Shared run
# ---------------------------------------------------------------------------

class SharedRun:
    """A run of a deck file that any bench with the same key shares.

    start(): takes the key's lock and starts ngspice, or finds the run kept,
    or finds another bench running it. finish(): the log's text once the run
    has ended, with the log and each output linked into the bench's folder.
    stop(): ends a run this bench started and has not finished.
    """

    def __init__(self, name, deck, folder, environment, start_up, outputs, store=STORE):
        self.name = name
        self.deck = Path(deck).resolve()
        self.folder = Path(folder)
        self.environment = environment
        self.outputs = list(outputs)
        self.key = key(self.deck, start_up, ngspice_version())
        self.place = Path(store) / self.key
        Path(store).mkdir(parents=True, exist_ok=True)
        self.lock = open(Path(store) / f"{self.key}.lock", "w")
        self.process = None
        self.owner = False
        self.kept = False

    def _take(self, wait):
        try:
            fcntl.flock(self.lock, fcntl.LOCK_EX | (0 if wait else fcntl.LOCK_NB))
        except BlockingIOError:
            return False
        self.owner = True
        return True

    def _release(self):
        if self.owner:
            fcntl.flock(self.lock, fcntl.LOCK_UN)
            self.owner = False

    def _launch(self):
        if (self.place / DONE).is_file():
            self.kept = True
            return
        shutil.rmtree(self.place, ignore_errors=True)
        self.place.mkdir(parents=True)
        shutil.copyfile(self.deck, self.place / self.deck.name)
        with open(self.place / f"{self.name}.log", "w") as log:
            self.process = subprocess.Popen(["ngspice", "-b", str(self.deck)], cwd=self.place,
                                            env=self.environment, stdout=log, stderr=subprocess.STDOUT,
                                            stdin=subprocess.DEVNULL)

    def start(self):
        if self._take(wait=False):
            self._launch()
        return self

    def finish(self, check):
        """Wait for the run, check its log with check(text, source), keep it, and link its files here.

        check raises on an error line; a non-zero exit or a missing output
        also fails, and a failed run is not kept.
        """
        try:
            if not self.owner:
                self._take(wait=True)
                self._launch()
            if self.process is not None:
                code = self.process.wait()
                self.process = None
                log = (self.place / f"{self.name}.log").read_text()
                check(log, f"{self.name} ({self.place / (self.name + '.log')})")
                if code != 0:
                    raise StoreError(f"ngspice exited with {code} on {self.name} ({self.place})")
                missing = [name for name in self.outputs if not (self.place / name).is_file()]
                if missing:
                    raise StoreError(f"{self.name} wrote no {', '.join(missing)} ({self.place})")
                (self.place / DONE).write_text(f"{self.key}\n")
            for name in [f"{self.name}.log"] + self.outputs:
                target = self.folder / name
                target.unlink(missing_ok=True)
                try:
                    os.link(self.place / name, target)
                except OSError:
                    shutil.copyfile(self.place / name, target)
            return (self.folder / f"{self.name}.log").read_text()
        except BaseException:
            self.stop()
            raise
        finally:
            self._release()

    def stop(self):
        if self.process is not None and self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        self.process = None
        if self.owner and not (self.place / DONE).is_file():
            shutil.rmtree(self.place, ignore_errors=True)
        self._release()
