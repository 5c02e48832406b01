import importlib.util
import os
import stat
import sys
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("check_cases", Path(__file__).with_name("check_cases.py"))
check_cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(check_cases)
classify = check_cases.classify

UNROUTED = ("net s3 is left unrouted after 200 passes (35 nodes in conflict) in the last of 6 cost schedules, "
            "with 4 site(s) added")
EXPECTED = check_cases.KNOWN_MISSES[("fresh_dfrtp", "t272")]


def test_expected_message_is_a_miss():
    verdict, detail = classify("tool error", UNROUTED, EXPECTED)
    assert verdict == "MISS"
    assert EXPECTED in detail and UNROUTED in detail


@pytest.mark.parametrize("message", [
    "net s3 is left unrouted after 200 passes (35 nodes in conflict) in the last of 6 cost schedules",
    "the drawing refuses net s3 at x 1.2 um",
    UNROUTED + " and more",
    "",
], ids=["no sites added", "other reason", "trailing text", "empty"])
def test_other_message_fails(message):
    verdict, detail = classify("tool error", message, EXPECTED)
    assert verdict == "FAIL"
    assert f"expected {EXPECTED}" in detail
    assert f"got tool error: {message}" in detail


@pytest.mark.parametrize("outcome, message", [
    ("signal", "kudu-shift was killed by SIGSEGV, see x.tool.log"),
    ("crash", "checker error KeyError: 'w'"),
    ("missing", "missing magic, netgen"),
    ("error", "klayout m1.2 x2"),
    ("error", UNROUTED),
], ids=["signal", "crash", "missing tool", "DRC after a build", "tool message from another step"])
def test_known_miss_fails_any_other_way(outcome, message):
    verdict, detail = classify(outcome, message, EXPECTED)
    assert verdict == "FAIL"
    assert f"got {outcome}: {message}" in detail


def test_known_miss_that_passes():
    assert classify("pass", "", EXPECTED) == \
        ("PASS", "(a known miss that now passes: take it off KNOWN_MISSES)")


@pytest.mark.parametrize("outcome, message", [
    ("pass", ""),
    ("tool error", UNROUTED),
])
@pytest.mark.parametrize("expected", ["", "   ", "net (s3", 3], ids=["empty", "blank", "garbled", "number"])
def test_bad_entry_fails(expected, outcome, message):
    verdict, detail = classify(outcome, message, expected)
    assert verdict == "FAIL"
    assert detail.startswith(f"KNOWN_MISSES entry {expected!r}")


# A miss of the kit's findings is listed by their summary, and counts only when every step ran
FINDINGS = r"klayout nsdm\.1 x3; klayout-periphery n/psdm\.1 x3"


@pytest.mark.parametrize("outcome, message, verdict", [
    ("findings", "klayout nsdm.1 x3; klayout-periphery n/psdm.1 x3", "MISS"),
    ("findings", "klayout nsdm.1 x4; klayout-periphery n/psdm.1 x3", "FAIL"),
    ("findings", "klayout nsdm.1 x3; klayout-periphery n/psdm.1 x3; magic nsd.2 x1", "FAIL"),
    ("error", "klayout nsdm.1 x3; klayout-periphery n/psdm.1 x3", "FAIL"),
    ("tool error", "klayout nsdm.1 x3", "FAIL"),
], ids=["listed", "another count", "another tool", "a step failed", "tool stopped"])
def test_findings_miss(outcome, message, verdict):
    assert classify(outcome, message, FINDINGS)[0] == verdict


# Steps stand in for the decks, so the outcome is decided without KLayout or Magic
def checker_with_steps(tmp_path, monkeypatch, periphery):
    monkeypatch.setattr(check_cases.Checker, "require_setup", lambda self: None)
    monkeypatch.setattr(check_cases.Checker, "build_cell", lambda self, sym, template: ("cell", None, None))
    monkeypatch.setattr(check_cases.Checker, "kit_cell", lambda self, name: (name, None, None))
    monkeypatch.setattr(check_cases.Checker, "build_row", lambda self, *arguments: (tmp_path / "row.gds", {}))
    monkeypatch.setattr(check_cases.Checker, "klayout_drc", lambda self, *arguments: [("nsdm.1", "(0,0;1,1)")])
    monkeypatch.setattr(check_cases.Checker, "periphery_drc", periphery)
    monkeypatch.setattr(check_cases.Checker, "magic_drc", lambda self, *arguments: [])
    return check_cases.Checker(tmp_path / "tool", tmp_path / "out")


def test_findings_of_every_step(tmp_path, monkeypatch):
    checker = checker_with_steps(tmp_path, monkeypatch, lambda self, *arguments: [("n/psdm.1", "(0,0;1,1)")])
    with pytest.raises(check_cases.FindingsError, match="^klayout nsdm.1 x1; klayout-periphery n/psdm.1 x1$"):
        checker.check("cells/inv_1.sym", "t272")


def test_findings_beside_a_failed_step(tmp_path, monkeypatch):
    def fails(self, *arguments):
        raise check_cases.CaseError("KLayout wrote no report")
    checker = checker_with_steps(tmp_path, monkeypatch, fails)
    with pytest.raises(check_cases.CaseError) as raised:
        checker.check("cells/inv_1.sym", "t272")
    assert raised.value.outcome == "error"


def test_kit_cell_width_from_its_lef(tmp_path):
    checker = check_cases.Checker(tmp_path / "tool", tmp_path / "out")
    checker.kit_lef = tmp_path / "kit.lef"
    checker.kit_lef.write_text("MACRO kit__one\n  CLASS CORE ;\n  SIZE 0.460 BY 2.720 ;\nEND kit__one\n"
                               "MACRO kit__two\n  CLASS CORE ;\nEND kit__two\n"
                               "MACRO kit__three\n  SIZE 1.380 BY 2.720 ;\nEND kit__three\n")
    name, _, box = checker.kit_cell("kit__one")
    assert (name, box.width(), box.height()) == ("kit__one", 460, 2720)
    # a macro without SIZE must not take the next macro's
    with pytest.raises(check_cases.CaseError, match="has no SIZE for kit__two"):
        checker.kit_cell("kit__two")
    with pytest.raises(check_cases.CaseError, match="has no SIZE for nokit__tap"):
        checker.kit_cell("nokit__tap")


def test_row_without_its_tap_fails(tmp_path):
    layout = check_cases.kdb.Layout()
    layout.create_cell("kudu_t272__inv_1")
    gds = tmp_path / "cell.gds"
    layout.write(str(gds))
    box = check_cases.kdb.Box(0, 0, 1380, 2720)
    checker = check_cases.Checker(tmp_path / "tool", tmp_path / "out")
    with pytest.raises(check_cases.CaseError, match="lacks its cell"):
        checker.build_row("inv_1", "t272", ("kudu_t272__inv_1", gds, box), ("nokit__tap", gds, box))


def test_ordinary_cases():
    assert classify("pass", "", None) == ("PASS", "")
    assert classify("error", "klayout m1.2 x2", None) == ("FAIL", "klayout m1.2 x2")
    assert classify("tool error", UNROUTED, None) == ("FAIL", f"tool error: {UNROUTED}")


def test_every_entry_is_a_pattern():
    for case, expected in check_cases.KNOWN_MISSES.items():
        assert check_cases.miss_pattern(expected).pattern, case


# Stand-ins for the generator, so the tool step is tested without building a cell
def script(folder, body):
    path = folder / "tool"
    path.write_text(f"#!{sys.executable}\n{body}\n")
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return path


def test_absent_tool_is_missing(tmp_path):
    with pytest.raises(check_cases.MissingError, match="could not run"):
        check_cases.run([str(tmp_path / "absent")], tmp_path / "tool.log")


def test_tool_message_is_the_reason(tmp_path):
    tool = script(tmp_path, "import sys\nprint('placing')\n"
                            f"sys.exit(sys.argv[4] + ': {UNROUTED}')")
    checker = check_cases.Checker(tool, tmp_path / "out")
    with pytest.raises(check_cases.ToolError) as raised:
        checker.build_cell("tests/cases/fresh_dfrtp.sym", "t272")
    assert raised.value.outcome == "tool error"
    assert str(raised.value) == UNROUTED
    assert classify(raised.value.outcome, str(raised.value), EXPECTED)[0] == "MISS"


def test_killed_build_is_a_signal(tmp_path):
    tool = script(tmp_path, "import os, signal\nos.kill(os.getpid(), signal.SIGSEGV)")
    checker = check_cases.Checker(tool, tmp_path / "out")
    with pytest.raises(check_cases.SignalError, match="^tool was killed by SIGSEGV, see "):
        checker.build_cell("tests/cases/fresh_dfrtp.sym", "t272")


# Only the case's own cell can be a known miss, so a tap that stops with the same words is a plain error
def test_tap_failure_is_not_a_miss(tmp_path, monkeypatch):
    monkeypatch.setattr(check_cases.Checker, "require_setup", lambda self: None)
    tool = script(tmp_path, f"import sys\nsys.exit(sys.argv[4] + ': {UNROUTED}')")
    outcome, message, _ = check_cases.check_one(tool, tmp_path / "out", "fresh_dfrtp", "t272")
    assert outcome == "error"
    assert message == f"cells/tap_1.sym did not build: {UNROUTED}"
    assert classify(outcome, message, EXPECTED)[0] == "FAIL"


# The periphery deck is run from a copy with its FEOL group on and one thread
DECK = "deep\nFEOL    = false # front-end-of-line checks\nBEOL    = true\nthreads(4)\nif FEOL\nend\n"


def test_periphery_copy_switches_feol_on():
    text = check_cases.periphery_deck(DECK)
    assert text == "deep\nFEOL = true # front-end-of-line checks\nBEOL    = true\nthreads(1)\nif FEOL\nend\n"


def test_kit_periphery_deck_takes_both_switches():
    deck = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/drc/sky130A.lydrc"
    text = check_cases.periphery_deck(deck.read_text())
    assert text.count("\nFEOL = true") == 1 and text.count("\nthreads(1)") == 1


@pytest.mark.parametrize("deck", [
    DECK.replace("FEOL    = false", "FEOL    = true"),
    DECK.replace("FEOL    = false # front-end-of-line checks\n", ""),
    DECK + "FEOL = false\n",
    DECK.replace("threads(4)\n", ""),
    "",
], ids=["already on", "no switch", "two switches", "no thread count", "empty"])
def test_periphery_copy_refuses_other_decks(deck):
    with pytest.raises(check_cases.CaseError, match="lines matching .*, not one"):
        check_cases.periphery_deck(deck)


def report(categories, items):
    names = "".join(f"<category><name>{name}</name></category>" for name in categories)
    found = "".join(f"<item><category>'{rule}'</category><cell>row</cell>"
                    f"<values><value>edge-pair: (4.37,2.337;4.52,2.337)|(4.37,2.34;4.52,2.34)</value></values>"
                    f"</item>" for rule in items)
    return f"<report-database><categories>{names}</categories><items>{found}</items></report-database>"


def kit_drc(tmp_path, text):
    klayout = script(tmp_path, f"import sys\nopen(sys.argv[1], 'w').write({text!r})")
    checker = check_cases.Checker(klayout, tmp_path / "out")
    rdb = tmp_path / "row.lyrdb"
    return checker.kit_drc("row", [str(klayout), str(rdb)], rdb, tmp_path / "drc.log", {},
                           check_cases.PERIPHERY_SENTINEL_RULES)


def test_periphery_finding_is_reported(tmp_path):
    findings = kit_drc(tmp_path, report(check_cases.PERIPHERY_SENTINEL_RULES, ["hvtp.4"]))
    assert findings == [("hvtp.4", "(4.37,2.337;4.52,2.34)")]


# A report without hvtp.4 comes from a run whose FEOL group stayed off
@pytest.mark.parametrize("text, message", [
    (report(("poly.2", "m1.2", "li_OFFGRID"), []), "lacks rules hvtp.4, so a rule group did not run"),
    ("<report-database><categories/></report-database>", "has no categories or items section"),
    ("<report-database><categories>", "does not parse"),
], ids=["FEOL off", "no items", "garbled"])
def test_periphery_report_without_its_rules_fails(tmp_path, text, message):
    with pytest.raises(check_cases.CaseError, match=message):
        kit_drc(tmp_path, text)
