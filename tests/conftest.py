# ---------------------------------------------------------------------------
# conftest.py   listed misses checked against the collected suite
# ---------------------------------------------------------------------------
import os
from pathlib import Path

import pytest

from phabit.pending import PendingError, check_misses, collected_from, read_pending

ROOT = Path(__file__).resolve().parents[1]
PENDING = ROOT / "signoff" / "pending"


# The check runs before -k and -m deselection so that it always sees the
# whole tree. It is off unless PHABIT_PENDING_CHECK=1, because a single file
# run would report every other listed miss as missing.
@pytest.hookimpl(tryfirst=True)
def pytest_collection_modifyitems(session, config, items):
    if os.environ.get("PHABIT_PENDING_CHECK") != "1":
        return
    try:
        problems = check_misses(read_pending(PENDING), collected_from(items, ROOT), ROOT)
    except PendingError as error:
        raise pytest.UsageError(str(error)) from None
    if problems:
        lines = "\n  ".join(problems)
        raise pytest.UsageError(f"{PENDING.relative_to(ROOT)} disagrees with the suite:\n  {lines}")
