# ----------------------------------------------------------------------------
# conftest.py    listed misses, printed and kept out of the verdict
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))

import misslist  # noqa: E402

_failed = set()
_ran = set()


def pytest_runtest_logreport(report):
    if report.when == "call" or report.outcome == "failed":
        _ran.add(report.nodeid)
    if report.outcome == "failed":
        _failed.add(report.nodeid)


def pytest_sessionfinish(session, exitstatus):
    # the controller of a parallel run judges the misses from every worker's reports
    if hasattr(session.config, "workerinput"):
        return
    if session.config.getoption("collectonly") or session.config.args_have_selection:
        return
    listed = misslist.parse(misslist.MISSES.read_text())
    misses, unlisted, stale, missing = misslist.judge(listed, _failed, _ran)
    reporter = session.config.pluginmanager.get_plugin("terminalreporter")
    write = reporter.write_line if reporter else print
    write("")
    write(f"listed misses (tests/misses): {len(listed)}")
    for test in sorted(listed):
        state = "failed" if test in misses else "did not run" if test in missing else "passed"
        write(f"  {test}  [{state}]  {listed[test]}")
    if stale or missing:
        write("a listed miss that passes or no longer exists must leave tests/misses")
    if exitstatus == 1 and not unlisted and not stale and not missing:
        session.exitstatus = 0
    elif stale or missing:
        session.exitstatus = 1


def pytest_configure(config):
    # a run of a chosen subset keeps pytest's own verdict
    config.args_have_selection = any("::" in arg or arg.startswith("-k") for arg in config.invocation_params.args)
