# ----------------------------------------------------------------------------
# misslist.py    reads tests/misses and judges a test session
# ----------------------------------------------------------------------------
from pathlib import Path

MISSES = Path(__file__).with_name("misses")


class MissListError(ValueError):
    pass


def parse(text):
    """Map each listed test id to its reason; a line without a reason is an error."""
    entries = {}
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2 or len(parts[1].split()) < 3:
            raise MissListError(f"tests/misses line {number}: give the test id and a reason of three words or more")
        test_id, reason = parts
        if "::" not in test_id:
            raise MissListError(f"tests/misses line {number}: {test_id!r} is not a pytest id")
        if test_id in entries:
            raise MissListError(f"tests/misses line {number}: {test_id} is listed twice")
        entries[test_id] = reason
    return entries


def judge(listed, failed, ran):
    """Split a session's failures into listed misses, unlisted failures and stale entries."""
    misses = sorted(test for test in failed if test in listed)
    unlisted = sorted(test for test in failed if test not in listed)
    stale = sorted(test for test in listed if test in ran and test not in failed)
    missing = sorted(test for test in listed if test not in ran)
    return misses, unlisted, stale, missing
