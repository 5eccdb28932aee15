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


class SpiceError(Exception):
    pass


def run(deck, workdir, name, outputs=()):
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
