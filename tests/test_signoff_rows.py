# ---------------------------------------------------------------------------
# test_signoff_rows.py   every sampled row names its corners
# ---------------------------------------------------------------------------
# signoff runs a row with samples and no corners at the typical corner
# alone, so a sampled row that is meant for every corner would never see
# ss_cold. Each sampled row of the configuration names its corners.
import tomllib
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parents[1]
CONFIGS = [ROOT / "signoff" / "column.toml", ROOT / "signoff" / "column.limits.toml"]


def sampled_rows_without_corners(path):
    with open(path, "rb") as f:
        config = tomllib.load(f)
    return [f"{row['name']}: samples and no corners" for row in config.get("spec", [])
            if row.get("samples") and not row.get("corners")]


@pytest.mark.parametrize("path", CONFIGS, ids=lambda path: path.name)
def test_every_sampled_row_names_its_corners(path):
    assert sampled_rows_without_corners(path) == []


def test_the_locked_stretch_rows_run_at_three_corners():
    with open(CONFIGS[1], "rb") as f:
        rows = {row["name"]: row for row in tomllib.load(f)["spec"]}
    for name in ("vddmin", "swing_sigma_charge_share", "swing_sigma_conventional"):
        assert rows[name]["corners"] == ["tt", "ss_cold", "ff_hot"]


@pytest.mark.parametrize("row, problem", [
    ('samples = 40\ncorners = ["tt", "ss_cold"]', None),
    ("samples = 40", "r: samples and no corners"),
    ("samples = 40\ncorners = []", "r: samples and no corners"),
    ('corners = ["tt"]', None),
    ("samples = 0", None),
])
def test_rows_with_and_without_corners(tmp_path, row, problem):
    path = tmp_path / "rows.toml"
    path.write_text(f'[[spec]]\nname = "r"\n{row}\n')
    assert sampled_rows_without_corners(path) == ([] if problem is None else [problem])


def test_garbled_configuration_fails(tmp_path):
    path = tmp_path / "rows.toml"
    path.write_text('[[spec]\nname = "r"\n')
    with pytest.raises(tomllib.TOMLDecodeError):
        sampled_rows_without_corners(path)


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        sampled_rows_without_corners(tmp_path / "none.toml")
