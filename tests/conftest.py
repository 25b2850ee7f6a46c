# ----------------------------------------------------------------------------
# conftest.py  Test set-up shared by the measurement tests
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import pytest

PENDING = Path(__file__).resolve().parents[1] / "signoff" / "pending"


def pending_keys():
    """Keys of the open items in signoff/pending."""
    return {line.split()[0] for line in PENDING.read_text().splitlines() if line.strip() and not line.startswith("#")}


def listed_miss(key):
    """Mark for a case that signoff/pending lists as a miss under key.

    Such a case runs and must fail (strict), so it shows as a listed miss and
    does not fail the run; once it passes the run fails until the key leaves
    the list. A case whose key is not listed must pass.
    """
    return pytest.mark.xfail(key in pending_keys(), reason=f"listed in signoff/pending as {key}", strict=True)
