# ---------------------------------------------------------------------------
# spicerun.py   the project's own ngspice runs
# ---------------------------------------------------------------------------
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from phabit import kit

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

# ngspice sets its own thread count, 2 unless num_threads says otherwise,
# and so overrides OMP_NUM_THREADS: with that variable at 1 an offset deck
# still used 11.9 s of CPU time in 6.2 s. Each deck sets one thread in its
# control section before its first analysis.
ONE_THREAD = re.compile(r"^\s*\.control\s*\n\s*set num_threads=1\s*$", re.M | re.I)


class SpiceError(Exception):
    pass


def run(deck, workdir, name, outputs=()):
    if not ONE_THREAD.search(deck):
        raise SpiceError(f"deck {name} does not start its control section with set num_threads=1")
    work = Path(workdir)
    work.mkdir(parents=True, exist_ok=True)
    (work / f"{name}.sp").write_text(deck)
    shutil.copyfile(kit.spiceinit(), work / ".spiceinit")

    # Old results are removed first, so that a run that writes nothing
    # cannot be read as a pass.
    for output in outputs:
        (work / output).unlink(missing_ok=True)
    env = dict(os.environ, PDK=kit.KIT, OMP_NUM_THREADS="1")
    log = work / f"{name}.log"
    try:
        with open(log, "w") as out:
            result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=work, env=env,
                                    stdout=out, stderr=subprocess.STDOUT, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as e:
        raise SpiceError(f"ngspice did not run ({e})") from None
    if result.returncode != 0:
        raise SpiceError(f"ngspice failed with code {result.returncode}, see {log}")
    for output in outputs:
        if not (work / output).is_file():
            raise SpiceError(f"ngspice wrote no {output}, see {log}")
    return log.read_text()


def figures(text, names):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match[1] in names:
            if match[1] in found:
                raise SpiceError(f"figure {match[1]} is printed more than once")
            try:
                value = float(match[2])
            except ValueError:
                raise SpiceError(f"figure {match[1]} is not a number: {match[2]}") from None
            if not math.isfinite(value):
                raise SpiceError(f"figure {match[1]} is not finite: {match[2]}")
            found[match[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceError(f"run printed no {', '.join(missing)}")
    return found
