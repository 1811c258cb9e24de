"""ngspice decks: rendering, cached runs and the worker pool."""

import hashlib
import os
import re
import resource
import shutil
import subprocess
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

import numpy as np
from joblib import Memory

from ..errors import BremlimError

DECKS = Path(__file__).parents[1] / "decks"
BUILD = Path(os.environ.get("BREMLIM_BUILD", "build"))
INCLUDE = re.compile(r"^\s*\.(?:include|lib)\s+['\"]?([^\s'\"]+)", re.IGNORECASE | re.MULTILINE)
FAILURE = re.compile(r"^(?:error\b|.*timestep too small|.*simulation\(s\) aborted|.*fatal)", re.IGNORECASE | re.MULTILINE)


class SpiceError(BremlimError, RuntimeError):
    pass


@dataclass(frozen=True)
class Deck:
    text: str
    outputs: tuple[str, ...]
    name: str = "deck"
    extra_files: tuple[str, ...] = field(default_factory=tuple)


def render(template, **values):
    text = (DECKS / template).read_text()
    try:
        return Template(text).substitute(values)
    except KeyError as error:
        raise SpiceError(f"deck template {template} needs a value for {error}") from None


def model_block(models, process):
    return render("models.sp", models=str(models), process=process)


def ngspice_version():
    result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    match = re.search(r"ngspice-(\d+)", result.stdout + result.stderr)
    if not match:
        raise SpiceError("ngspice -v printed no version")
    return f"ngspice-{match.group(1)}"


# file hashes

_file_hashes = {}


def _file_hash(path):
    stat = path.stat()
    key = (str(path), stat.st_mtime_ns, stat.st_size)
    if key not in _file_hashes:
        _file_hashes[key] = hashlib.sha256(path.read_bytes()).hexdigest()
    return _file_hashes[key]


def included_files(text, base=None, seen=None):
    """Every file a deck reads through .include or .lib, followed down the include tree."""
    seen = {} if seen is None else seen
    for match in INCLUDE.finditer(text):
        path = Path(match.group(1))
        if not path.is_absolute() and base is not None:
            path = base / path
        path = path.resolve()
        if path in seen:
            continue
        if not path.is_file():
            raise SpiceError(f"deck includes {path}, which does not exist")
        seen[path] = _file_hash(path)
        included_files(path.read_text(errors="replace"), path.parent, seen)
    return seen


def deck_key(deck):
    digest = hashlib.sha256(deck.text.encode())
    files = included_files(deck.text)
    for extra in deck.extra_files:
        path = Path(extra).resolve()
        files[path] = _file_hash(path)
    for path in sorted(files):
        digest.update(f"{path}:{files[path]}".encode())
    return digest.hexdigest()


# output files

def read_wrdata(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        names = handle.readline().split()
        rows = np.loadtxt(handle, ndmin=2)
    if not names or rows.shape[1] != len(names):
        raise SpiceError(f"{path}: header has {len(names)} names for {rows.shape[1]} columns")
    if rows.shape[0] < 1:
        raise SpiceError(f"{path}: no samples")
    if not np.all(np.isfinite(rows)):
        raise SpiceError(f"{path}: non-finite sample")
    return {name.lower(): rows[:, column] for column, name in enumerate(names)}


# runs

def check_run(deck_path, returncode, log):
    """Raise for a non-zero exit or an error or time-step failure printed in the log."""
    if returncode != 0:
        raise SpiceError(f"{deck_path}: ngspice exited with {returncode}")
    failure = FAILURE.search(log)
    if failure:
        raise SpiceError(f"{deck_path}: {failure.group(0).strip()}")


def _execute(key, deck):
    """Run a deck in build/runs/KEY and read its outputs."""
    folder = BUILD / "runs" / key[:16]
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    deck_path = folder / f"{deck.name}.sp"
    deck_path.write_text(deck.text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, capture_output=True,
                            text=True, env=environment)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = result.stdout + result.stderr
    (folder / "ngspice.txt").write_text(log)
    check_run(deck_path, result.returncode, log)
    results = {"_cpu_s": (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)}
    for name in deck.outputs:
        path = folder / name
        if not path.is_file():
            raise SpiceError(f"{deck_path}: no output {name}")
        try:
            results[name] = read_wrdata(path)
        except ValueError as error:
            raise SpiceError(f"{deck_path}: {name} unreadable: {error}") from None
    return results


def _memory():
    return Memory(BUILD / "cache", verbose=0)


def run(deck):
    """Run one deck, or take its result from the cache when the deck and its files are unchanged."""
    key = deck_key(deck)
    cached = _memory().cache(_execute, ignore=["deck"])
    hit = cached.check_call_in_cache(key, deck)
    return dict(cached(key, deck), _cached=hit)


def workers():
    value = os.environ.get("BREMLIM_JOBS")
    if value is None:
        return len(os.sched_getaffinity(0)) or 1
    if not value.isdigit() or int(value) < 1:
        raise SpiceError(f"BREMLIM_JOBS must be a whole number of at least 1, not {value!r}")
    return int(value)


STATS = {"decks": 0, "cached": 0, "points": 0, "cpu_s": 0.0}
_WARMED = False


def _count(deck, output):
    STATS["decks"] += 1
    STATS["points"] += len(deck.outputs)
    STATS["cached"] += int(output["_cached"])
    STATS["cpu_s"] += 0.0 if output["_cached"] else output["_cpu_s"]


def _whole(deck, output, argument):
    return output


def run_each(decks, jobs=None):
    """The outputs of the decks in their order, each as soon as it is there, while the pool runs on."""
    decks = list(decks)
    return work_each(_whole, decks, [None] * len(decks), jobs)


def run_all(decks, jobs=None):
    return list(run_each(decks, jobs))


# runs worked up where they ran

# This import sits here because a line added above _execute would move it and throw away joblib's cache.
import multiprocessing

WORKING_FOLDER = f"<working folder>{os.sep}"
_portable_hashes = {}


def _portable_hash(path, here):
    stat = path.stat()
    key = (str(path), stat.st_mtime_ns, stat.st_size, here)
    if key not in _portable_hashes:
        text = path.read_bytes().replace(here.encode(), WORKING_FOLDER.encode())
        _portable_hashes[key] = hashlib.sha256(text).hexdigest()
    return _portable_hashes[key]


def run_id(deck):
    """A deck's identity that does not change with the checkout's folder, where deck_key does.

    The working folder's path is replaced by a token in the deck, in the paths of the files it reads and
    in their text. The text matters because a strap netlist names its source netlist by absolute path.
    """
    here = f"{Path.cwd()}{os.sep}"
    files = list(included_files(deck.text)) + [Path(extra).resolve() for extra in deck.extra_files]
    digest = hashlib.sha256(deck.text.replace(here, WORKING_FOLDER).encode())
    for name, path in sorted((str(path).replace(here, WORKING_FOLDER), path) for path in dict.fromkeys(files)):
        digest.update(f"{name}:{_portable_hash(path, here)}".encode())
    return digest.hexdigest()


def _run_and_work(task):
    work, deck, argument = task
    output = run(deck)
    return output["_cached"], output["_cpu_s"], work(deck, output, argument)


def _counted(deck, done):
    cached, cpu_s, result = done
    _count(deck, {"_cached": cached, "_cpu_s": cpu_s})
    return result


def work_each(work, decks, arguments, jobs=None):
    """work(deck, output, argument) of each deck in their order, done in the process that ran the deck.

    Only what work returns comes back from a worker, never the deck's outputs. work must be a module-level
    function, and whatever it reads besides its argument must be in place before the call.
    """
    global _WARMED
    jobs = jobs or workers()
    tasks = [(work, deck, argument) for deck, argument in zip(decks, arguments, strict=True)]
    if jobs == 1 or len(tasks) <= 1:
        for task in tasks:
            yield _counted(task[1], _run_and_work(task))
        return
    if not _WARMED:
        # Run the first deck here: joblib clears a cache whose function code has changed on its first call,
        # and workers that all do that at once race on the same files.
        done = _run_and_work(tasks[0])
        _WARMED = True
        yield _counted(tasks[0][1], done)
        tasks = tasks[1:]
    # Every deck is queued at once, so the workers run on while the caller works through earlier outputs.
    # The workers are forked, not spawned, so they inherit every table the caller filled before this call
    # and nothing large is pickled with each deck.
    with ProcessPoolExecutor(max_workers=jobs, mp_context=multiprocessing.get_context("fork")) as pool:
        for task, done in zip(tasks, pool.map(_run_and_work, tasks)):
            yield _counted(task[1], done)
