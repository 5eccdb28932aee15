# ---------------------------------------------------------------------------
# test_kit.py   kit path and mismatch file checks
# ---------------------------------------------------------------------------
import os
import re
from pathlib import Path

import pytest

from phabit import kit
from phabit.kit import KitError

NAMES = [
    "sg13g2_lv_nmos_delvto_mm",
    "sg13g2_lv_nmos_factuo_mm",
    "sg13g2_lv_pmos_delvto_mm",
    "sg13g2_lv_pmos_factuo_mm",
]


@pytest.fixture(autouse=True)
def ihp_pdk(monkeypatch):
    # The machine's default PDK is sky130A.
    monkeypatch.setenv("PDK", "ihp-sg13g2")


@pytest.fixture
def kit_text():
    return kit.mismatch_lib().read_text()


def kit_value(text, name):
    for line in text.splitlines():
        if line.startswith(".param " + name):
            return float(line.split("=")[1])
    raise AssertionError(name)


# ---------------------------------------------------------------------------
# Environment
# ---------------------------------------------------------------------------

def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        kit.kit_root()


def test_pdk_root_empty(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "")
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        kit.kit_root()


def test_pdk_wrong(monkeypatch):
    monkeypatch.setenv("PDK", "sky130A")
    with pytest.raises(KitError, match="PDK is sky130A, but PDK=ihp-sg13g2 is required"):
        kit.kit_root()


def test_pdk_unset(monkeypatch):
    monkeypatch.delenv("PDK")
    with pytest.raises(KitError, match="PDK=ihp-sg13g2 is required"):
        kit.kit_root()


def test_pdk_root_empty_folder(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError) as err:
        kit.kit_root()
    assert str(tmp_path / "ihp-sg13g2") in str(err.value)


def test_models_folder_missing(monkeypatch, tmp_path):
    (tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError) as err:
        kit.models_dir()
    assert str(tmp_path / "ihp-sg13g2/libs.tech/ngspice/models") in str(err.value)


# ---------------------------------------------------------------------------
# Kit files
# ---------------------------------------------------------------------------

def test_kit_files_found():
    root = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    assert kit.kit_root() == root
    assert kit.models_dir() == root / "libs.tech/ngspice/models"
    assert kit.corner_lib().name == "cornerMOSlv.lib"
    assert kit.spiceinit() == root / "libs.tech/ngspice/.spiceinit"
    assert kit.magicrc() == root / "libs.tech/magic/ihp-sg13g2.magicrc"
    assert kit.mismatch_lib().name == "sg13g2_moslv_mismatch.lib"


@pytest.mark.parametrize("finder, name", [
    (kit.corner_lib, "cornerMOSlv.lib"),
    (kit.spiceinit, ".spiceinit"),
    (kit.magicrc, "ihp-sg13g2.magicrc"),
    (kit.mismatch_lib, "sg13g2_moslv_mismatch.lib"),
])
def test_kit_file_missing(monkeypatch, tmp_path, finder, name):
    (tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match=re.escape(name)):
        finder()


# ---------------------------------------------------------------------------
# Mismatch coefficients
# ---------------------------------------------------------------------------

def test_mismatch_from_kit(kit_text):
    pelgrom = kit.mismatch()
    assert pelgrom["nmos"].a_vt == kit_value(kit_text, NAMES[0]) == 0.0039
    assert pelgrom["nmos"].a_beta == kit_value(kit_text, NAMES[1]) == 0.005
    assert pelgrom["pmos"].a_vt == kit_value(kit_text, NAMES[2]) == 0.0022
    assert pelgrom["pmos"].a_beta == kit_value(kit_text, NAMES[3]) == 0.0033


def test_mismatch_follows_file(tmp_path, kit_text):
    path = tmp_path / "kit_mismatch.lib"
    path.write_text(kit_text.replace("= 0.0039", "= 0.0041"))
    assert kit.mismatch(path)["nmos"].a_vt == 0.0041


def test_mismatch_missing_file(tmp_path):
    path = tmp_path / "absent.lib"
    with pytest.raises(KitError, match=re.escape(str(path))):
        kit.mismatch(path)


def test_mismatch_empty_file(tmp_path):
    path = tmp_path / "empty.lib"
    path.write_text("\n")
    with pytest.raises(KitError, match=re.escape(f"{path} is empty")):
        kit.mismatch(path)


@pytest.mark.parametrize("name", NAMES)
def test_mismatch_parameter_removed(tmp_path, kit_text, name):
    path = tmp_path / "short.lib"
    lines = [line for line in kit_text.splitlines() if name not in line]
    path.write_text("\n".join(lines))
    with pytest.raises(KitError, match=re.escape(f"{path} has no {name}")):
        kit.mismatch(path)


@pytest.mark.parametrize("value", ["abc", "", "0", "-0.0039", "nan", "0.0039x"])
def test_mismatch_bad_value(tmp_path, kit_text, value):
    path = tmp_path / "garbled.lib"
    path.write_text(kit_text.replace("= 0.0022", "= " + value))
    with pytest.raises(KitError) as err:
        kit.mismatch(path)
    assert str(path) in str(err.value)
    assert NAMES[2] in str(err.value)
