"""Parallel ngspice runs, one folder and one thread each."""

import os
import queue
import re
import shutil
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

# ngspice reports these and keeps going, so the output is read for them wherever they stand.
FATAL = re.compile(
    r"error|can't find|could not find|not found|timestep too small|singular matrix|"
    r"no such vector|is not available|unknown (?:parameter|model|subckt)|aborted|fatal",
    re.IGNORECASE,
)

# The deck's title is echoed and may hold a cell's name, which is no message.
TITLE = re.compile(r"^\s*Circuit:\s")

# Hang guard for one deck; a deck that hits it fails.
TIMEOUT_S = 600


class RunError(Exception):
    pass


def cores():
    """Cores this process may run on, which taskset or a container can make fewer than the machine's."""
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def spiceinit(osdi_lines):
    return "\n".join(["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"] + osdi_lines) + "\n"


def joined(stdout, stderr):
    """stdout then stderr, with stderr on a fresh line so that no message is glued to stdout's last line."""
    if stdout and stderr and not stdout.endswith("\n"):
        stdout += "\n"
    return stdout + stderr


def fatal_lines(text):
    return [line.strip() for line in text.splitlines() if FATAL.search(line) and not TITLE.match(line)]


class Pool:
    """Runs decks in worker folders, as many at once as there are workers."""

    def __init__(self, root, osdi_lines, workers=None):
        self.root = Path(root)
        self.workers = workers or cores()
        self.folders = queue.Queue()
        self.count = 0
        self.lock = threading.Lock()
        if self.root.exists():
            shutil.rmtree(self.root)
        for index in range(self.workers):
            folder = self.root / f"worker{index}"
            folder.mkdir(parents=True)
            (folder / ".spiceinit").write_text(spiceinit(osdi_lines))
            self.folders.put(folder)

    def run(self, job):
        """Run one job: a deck with its runs; returns the folder's result files by run key. Threads may call it
        at once, and it counts the job's transients."""
        with self.lock:
            self.count += job.transients
        folder = self.folders.get()
        try:
            for stale in folder.glob("run*.txt"):
                stale.unlink()
            deck = folder / "deck.sp"
            deck.write_text(job.deck)
            return job.collect(folder, ngspice(folder, deck.name, job.name))
        finally:
            self.folders.put(folder)

    def map(self, jobs):
        jobs = list(jobs)
        with ThreadPoolExecutor(max_workers=self.workers) as executor:
            return list(executor.map(self.run, jobs))


def ngspice(folder, deck, name, environment=None, timeout=TIMEOUT_S):
    """Run ngspice on the deck in folder, writing deck.out there; return its output, or fail on any error."""
    try:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment, capture_output=True, text=True,
                                timeout=timeout)
    except subprocess.TimeoutExpired:
        raise RunError(f"{name}: ngspice passed {timeout} s") from None
    output = joined(result.stdout, result.stderr)
    (Path(folder) / "deck.out").write_text(output)

    # fail on exit code or fatal lines
    if result.returncode != 0:
        raise RunError(f"{name}: ngspice exited {result.returncode}: {tail(output)}")
    fatal = fatal_lines(output)
    if fatal:
        raise RunError(f"{name}: ngspice reported {fatal[0]!r}")
    return output


def tail(text, count=5):
    return " | ".join(text.strip().splitlines()[-count:])
