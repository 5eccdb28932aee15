# ---------------------------------------------------------------------------
# conftest.py   stage-2 fixtures: kit and extracted bitcell
# ---------------------------------------------------------------------------
import os
import subprocess

import pytest

from phabit.values import ROOT

EXTRACTED = ROOT / "build" / "extracted" / "bitcell.spice"


@pytest.fixture(scope="session", autouse=True)
def ihp_pdk():
    # The machine's default PDK is sky130A.
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("PDK", "ihp-sg13g2")
        yield


@pytest.fixture(scope="session")
def extracted_bitcell(ihp_pdk):
    env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["signoff", "extract", "signoff/column.toml", "bitcell"],
                            cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode == 0, f"signoff extract failed:\n{result.stdout}{result.stderr}"
    assert EXTRACTED.is_file(), f"signoff extract did not write {EXTRACTED.relative_to(ROOT)}"
    return EXTRACTED
