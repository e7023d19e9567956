"""Run one CI stage and report its wall and core time."""

import glob
import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

LOG = Path("build/stages.tsv")
BUILD = Path("build")

# Make sets this once per invocation, so the log holds the stages of one run.
RUN = "OPWOR_RUN"


class StageError(Exception):
    pass


def clear(patterns):
    """Remove what the patterns match, files and folders, all of it under build/."""
    root = BUILD.resolve()
    for pattern in patterns:
        if Path(pattern).is_absolute() or root not in (Path.cwd() / pattern).resolve().parents:
            raise StageError(f"{pattern} is not under {BUILD}/")
        for match in sorted(glob.glob(pattern)):
            path = Path(match)
            if path.is_dir() and not path.is_symlink():
                shutil.rmtree(path)
            else:
                path.unlink(missing_ok=True)


def log(name, wall, core, code):
    """Append one row, starting the log afresh when the run differs from the one it holds."""
    run = os.environ.get(RUN, "")
    header = f"# run {run}\n"
    LOG.parent.mkdir(parents=True, exist_ok=True)
    if not run or not LOG.is_file() or LOG.read_text().partition("\n")[0] + "\n" != header:
        LOG.write_text(header)
    with LOG.open("a") as handle:
        handle.write(f"{name}\t{wall:.1f}\t{core:.1f}\t{code}\n")


def run(name, command, clears=()):
    clear(clears)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    print(f"stage {name}: {' '.join(command)}", flush=True)
    code = subprocess.call(command)
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    core = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    print(f"stage {name}: wall {wall:.1f} s, core {core:.1f} s, exit {code}", flush=True)

    # drop a failed stage's outputs
    if code != 0 and clears:
        clear(clears)
        print(f"stage {name}: removed {' '.join(clears)}", flush=True)
    log(name, wall, core, code)
    return code


def main(argv):
    usage = "usage: python -m opwor.stage NAME [--clear PATTERN]... COMMAND [ARGS...]"
    words = list(argv[1:])
    if not words or words[0].startswith("-"):
        print(usage, file=sys.stderr)
        return 2
    name = words.pop(0)

    # read the patterns to clear
    clears = []
    while words and words[0] == "--clear":
        if len(words) < 2:
            print(usage, file=sys.stderr)
            return 2
        clears += words[1].split()
        words = words[2:]
    if not words:
        print(usage, file=sys.stderr)
        return 2

    try:
        return run(name, words, clears)
    except StageError as error:
        print(f"stage {name}: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
