# ============================================================================
# test_pending.py    listed misses agree with the failing test cases
# ============================================================================

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MISS = re.compile(r"pocsteer:miss:([A-Za-z0-9_\-]+)")


def pending_misses(text):
    names = set()
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        match = MISS.match(line.split()[0])
        if match:
            names.add(match.group(1))
    return names


def test_misses():
    """Every xfail miss in the tests has a pending row, and every row a test."""
    in_tests = set()
    for path in (ROOT / "tests").glob("test_*.py"):
        if path.name == "test_pending.py":
            continue
        in_tests |= set(MISS.findall(path.read_text()))
    in_pending = pending_misses((ROOT / "signoff" / "pending").read_text())
    assert in_tests == in_pending


def test_reader_takes_rows_and_skips_comments():
    text = "# pocsteer:miss:commented\npocsteer:miss:a_b   reason\nprims:drc  other\npocsteer:miss:*  any\n"
    assert pending_misses(text) == {"a_b"}
