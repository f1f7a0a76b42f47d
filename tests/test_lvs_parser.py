"""The netgen verdict is read strictly: each failure form in tests/cases is refused."""
from pathlib import Path

import pytest

from idleringbench.check.lvs import parse_netgen

CASES = Path(__file__).parent / "cases" / "netgen"


def test_clean_report_passes():
    assert parse_netgen((CASES / "match.txt").read_text(), None).ok


@pytest.mark.parametrize("case", ["property_errors.txt", "pin_mismatch.txt", "net_mismatch.txt",
                                  "no_verdict.txt"])
def test_failure_forms_fail(case):
    res = parse_netgen((CASES / case).read_text(), None)
    assert not res.ok and res.reasons


def test_json_badnets_fail():
    data = [{"name": ["c", "c"], "badnets": [["x"]], "badelements": []}]
    assert not parse_netgen((CASES / "match.txt").read_text(), data).ok
