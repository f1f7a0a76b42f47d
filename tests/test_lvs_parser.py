"""The netgen verdict is read strictly: each failure form in tests/cases is refused."""
import copy
import json
import shutil
from pathlib import Path

import pytest

from idleringbench.check.lvs import (NO_JSON, parse_netgen, parse_netgen_files, port_order_reason,
                                     subckt_ports)

CASES = Path(__file__).parent / "cases" / "netgen"
MATCH = (CASES / "match.txt").read_text()
# netgen -json of a clean cell (c2_1) and of its A/B label swap: "(no matching pin)" for both
MATCH_JSON = json.loads((CASES / "match.json").read_text())


def test_clean_report_passes():
    assert parse_netgen(MATCH, None).ok


@pytest.mark.parametrize("case", ["property_errors.txt", "pin_mismatch.txt", "net_mismatch.txt",
                                  "no_verdict.txt"])
def test_failure_forms_fail(case):
    res = parse_netgen((CASES / case).read_text(), None)
    assert not res.ok and res.reasons


def test_json_badnets_fail():
    data = [{"name": ["c", "c"], "badnets": [["x"]], "badelements": []}]
    res = parse_netgen(MATCH, data)
    assert not res.ok and any(r.startswith("badnets") for r in res.reasons)


def test_no_property_note_passes():
    # netgen's "No property %s found for device %s" (clean block runs print it) has no failure word
    assert parse_netgen((CASES / "no_property_note.txt").read_text(), None).ok


def test_failure_line_with_no_property_fails():
    # a failure pattern ("mismatch") on a line that also says "no property" still fails
    res = parse_netgen((CASES / "no_property_mismatch.txt").read_text(), None)
    assert not res.ok and any("no property match" in r for r in res.reasons)


def with_pins(pins, drop=False):
    data = copy.deepcopy(MATCH_JSON)
    if drop:
        del data[-1]["pins"]
    else:
        data[-1]["pins"] = pins
    return data


def test_identical_pins_pass():
    assert parse_netgen(MATCH, MATCH_JSON).ok
    assert parse_netgen(MATCH, with_pins([["A", "B"], ["A", "B"]])).ok


@pytest.mark.parametrize("pins, why", [
    ([["VNB", "A", "Y"], ["VNB", "a", "Y"]], "pins differ"),             # one pin differs in case
    ([["A", "B"], ["B", "A"]], "pins differ"),                           # same pins, other pairing
    ([["A", "B"], ["A", "(no matching pin)"]], "pins differ"),
    ([["A", "(no matching pin)"], ["A", "(no matching pin)"]], "pins differ"),
    ([["A", "B"], ["A", "B"], ["A", "B"]], "not two lists"),             # three lists
    ([["A", "B"]], "not two lists"),                                     # one list
    ([["A", "B"], ["A", "B", "C"]], "pin lists of 2 and 3"),             # unequal length
    ([[], []], "pin lists of 0 and 0"),                                  # no pins at all
])
def test_pin_rule_fails(pins, why):
    res = parse_netgen(MATCH, with_pins(pins))
    assert not res.ok and any(why in r for r in res.reasons), res.reasons
    assert len(res.reasons) == 1 and "\n" not in res.reasons[0]


def test_missing_pins_fail():
    res = parse_netgen(MATCH, with_pins(None, drop=True))
    assert not res.ok and res.reasons == ["netgen JSON has no pins for the top cell"]


def test_unmatched_pin_from_netgen_fails():
    res = parse_netgen(MATCH, json.loads((CASES / "pins_unmatched.json").read_text()))
    assert not res.ok and any("(no matching pin)" in r for r in res.reasons)


def test_empty_json_fails():
    assert not parse_netgen(MATCH, []).ok


def test_run_without_json_fails(tmp_path):
    jpath = tmp_path / "c2_1.lvs.json"
    res = parse_netgen_files(MATCH, jpath)
    assert not res.ok and res.reasons == [NO_JSON]
    shutil.copy(CASES / "match.json", jpath)
    assert parse_netgen_files(MATCH, jpath).ok


# ---- the port order of the two .subckt lines --------------------------------------------------
PORTS = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]


def test_subckt_ports_as_written():
    text = "* x\n.subckt other Y A\n.ends\n.SUBCKT c2_1 A B VGND\n+ VNB VPB\n+ VPWR Y w=1\nX0\n.ends\n"
    assert subckt_ports(text, "c2_1") == PORTS
    assert subckt_ports(".subckt c A B params: w=1\n", "c") == ["A", "B"]
    assert subckt_ports(".subckt c\n", "c") == []


@pytest.mark.parametrize("text", ["", ".subckt C2_1 A B\n", ".subckt c2_1 A B\n.subckt c2_1 B A\n"])
def test_subckt_ports_none_or_two_refused(text):
    with pytest.raises(ValueError):
        subckt_ports(text, "c2_1")


def test_port_order_equal_passes():
    assert port_order_reason(PORTS, list(PORTS)) is None


@pytest.mark.parametrize("layout, places", [
    (["B", "A", "VGND", "VNB", "VPB", "VPWR", "Y"], ["1: B vs A", "2: A vs B"]),       # first two
    (["A", "B", "VGND", "VNB", "VPB", "Y", "VPWR"], ["6: Y vs VPWR", "7: VPWR vs Y"]),  # last two
    (["Y", "B", "VGND", "VNB", "VPB", "VPWR", "A"], ["1: Y vs A", "7: A vs Y"]),        # in and out
    (["A", "B", "VGND", "VNB", "VPB", "VPWR", "y"], ["7: y vs Y"]),                    # case alone
    (["A", "B", "VGND", "VNB", "VPB", "VPWR"], ["7: (none) vs Y"]),                    # one short
    (PORTS + ["Z"], ["8: Z vs (none)"]),                                               # one more
])
def test_port_order_one_difference_fails(layout, places):
    why = port_order_reason(layout, PORTS)
    assert why is not None and why.startswith("port order differs")
    assert why.split("): ", 1)[1].split("; ") == places, why
