# ----------------------------------------------------------------------------
# test_misslist.py    the listed-miss reader and verdict
# ----------------------------------------------------------------------------
import pytest

import misslist


def test_parse_reads_id_and_reason():
    text = "# comment\n\ntests/test_a.py::test_one  fails at ss for now\n"
    assert misslist.parse(text) == {"tests/test_a.py::test_one": "fails at ss for now"}


@pytest.mark.parametrize("line", [
    "tests/test_a.py::test_one",
    "tests/test_a.py::test_one too short",
    "test_one has no pytest id here",
])
def test_garbled_line_fails(line):
    with pytest.raises(misslist.MissListError):
        misslist.parse(line + "\n")


def test_twice_listed_fails():
    line = "tests/test_a.py::test_one  fails at ss for now\n"
    with pytest.raises(misslist.MissListError):
        misslist.parse(line + line)


def test_judge_splits_failures():
    listed = {"t::a": "reason", "t::b": "reason", "t::c": "reason"}
    failed = {"t::a", "t::x"}
    ran = {"t::a", "t::b", "t::x"}
    misses, unlisted, stale, missing = misslist.judge(listed, failed, ran)
    assert misses == ["t::a"]
    assert unlisted == ["t::x"]
    assert stale == ["t::b"]
    assert missing == ["t::c"]


def test_shipped_list_parses():
    misslist.parse(misslist.MISSES.read_text())
