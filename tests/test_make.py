# ---------------------------------------------------------------------------
# test_make.py   make stops on a wrong or missing kit
# ---------------------------------------------------------------------------
import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def kitcheck(env_changes, *args):
    env = {k: v for k, v in os.environ.items() if not k.startswith("MAKE")}
    for key, value in env_changes.items():
        if value is None:
            env.pop(key, None)
        else:
            env[key] = value
    return subprocess.run(["make", "-s", "--no-print-directory", "kitcheck", *args],
                          cwd=ROOT, env=env, capture_output=True, text=True)


def test_kit_found():
    result = kitcheck({})
    assert result.returncode == 0, result.stderr
    assert "ihp-sg13g2" in result.stdout


def test_machine_default_pdk_is_overridden():
    result = kitcheck({"PDK": "sky130A"})
    assert result.returncode == 0, result.stderr


def test_pdk_on_command_line_stops_make():
    result = kitcheck({}, "PDK=sky130A")
    assert result.returncode != 0
    assert "PDK is sky130A, but PDK=ihp-sg13g2 is required" in result.stderr


def test_pdk_root_unset_stops_make():
    result = kitcheck({"PDK_ROOT": None})
    assert result.returncode != 0
    assert "PDK_ROOT is not set" in result.stderr


def test_missing_kit_stops_make(tmp_path):
    result = kitcheck({"PDK_ROOT": str(tmp_path)})
    assert result.returncode != 0
    assert f"{tmp_path}/ihp-sg13g2 does not exist" in result.stderr


def test_kit_without_models_stops_make(tmp_path):
    (tmp_path / "ihp-sg13g2" / "libs.tech").mkdir(parents=True)
    result = kitcheck({"PDK_ROOT": str(tmp_path)})
    assert result.returncode != 0
    assert "models does not exist" in result.stderr
