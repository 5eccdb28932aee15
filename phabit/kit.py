# ---------------------------------------------------------------------------
# kit.py   IHP SG13G2 kit paths and mismatch coefficients
# ---------------------------------------------------------------------------
import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"

MISMATCH_PARAMS = {
    ("nmos", "a_vt"): "sg13g2_lv_nmos_delvto_mm",
    ("nmos", "a_beta"): "sg13g2_lv_nmos_factuo_mm",
    ("pmos", "a_vt"): "sg13g2_lv_pmos_delvto_mm",
    ("pmos", "a_beta"): "sg13g2_lv_pmos_factuo_mm",
}

PARAM_LINE = re.compile(r"\s*\.param\s+(\w+)\s*=(.*)", re.IGNORECASE)


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Pelgrom:
    a_vt: float
    a_beta: float


# ---------------------------------------------------------------------------
# Kit paths
# ---------------------------------------------------------------------------

def kit_root():
    root = os.environ.get("PDK_ROOT", "").strip()
    if not root:
        raise KitError("PDK_ROOT is not set")
    pdk = os.environ.get("PDK", "").strip()
    if pdk != KIT:
        found = f"PDK is {pdk}" if pdk else "PDK is not set"
        raise KitError(f"{found}, but PDK={KIT} is required")
    kit = Path(root) / KIT
    for folder in (kit, kit / "libs.tech" / "ngspice" / "models"):
        if not folder.is_dir():
            raise KitError(f"kit folder {folder} does not exist")
    return kit


def _kit_file(path):
    if not path.is_file():
        raise KitError(f"kit file {path} does not exist")
    return path


def models_dir():
    return kit_root() / "libs.tech" / "ngspice" / "models"


def corner_lib():
    return _kit_file(models_dir() / "cornerMOSlv.lib")


def spiceinit():
    return _kit_file(kit_root() / "libs.tech" / "ngspice" / ".spiceinit")


def magicrc():
    return _kit_file(kit_root() / "libs.tech" / "magic" / f"{KIT}.magicrc")


def mismatch_lib():
    return _kit_file(models_dir() / "sg13g2_moslv_mismatch.lib")


# ---------------------------------------------------------------------------
# Mismatch coefficients
# ---------------------------------------------------------------------------

def mismatch(path=None):
    path = mismatch_lib() if path is None else Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeError) as err:
        raise KitError(f"mismatch file {path} cannot be read ({err})") from None
    if not text.strip():
        raise KitError(f"mismatch file {path} is empty")

    # collect .param values
    values = {}
    for line in text.splitlines():
        match = PARAM_LINE.match(line)
        if match:
            rest = re.split(r"[$;]", match.group(2))[0].strip()
            values[match.group(1).lower()] = rest

    result = {"nmos": {}, "pmos": {}}
    for (device, field), name in MISMATCH_PARAMS.items():
        if name not in values:
            raise KitError(f"mismatch file {path} has no {name}")
        try:
            value = float(values[name])
        except ValueError:
            value = math.nan
        if not math.isfinite(value) or value <= 0:
            raise KitError(
                f"mismatch file {path} gives {name} = {values[name]!r}, "
                "which is not a positive number")
        result[device][field] = value
    return {device: Pelgrom(**fields) for device, fields in result.items()}


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

if __name__ == "__main__":
    import sys
    try:
        corner_lib(), spiceinit(), magicrc()
        mismatch()
    except KitError as e:
        print(f"kit: {e}", file=sys.stderr)
        sys.exit(1)
    print(f"kit: {kit_root()}")
