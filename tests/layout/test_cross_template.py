import importlib.util
import os
import re
import stat
import sys
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("cross_template", Path(__file__).with_name("cross_template.py"))
cross_template = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cross_template)

NAND = """* {name}, extracted by Magic
.subckt {name} A B Y VGND VNB VPB VPWR
X0 Y A VPWR VPB sky130_fd_pr__{pfet} ad=0.2 pd=2.2 as=0.2 ps=2.2 w=0.79 l=0.15
X1 VPWR B Y VPB sky130_fd_pr__{pfet} ad=0.2 pd=2.2 as=0.2 ps=2.2 w=0.79 l=0.15
X2 Y A n1 VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.4 as=0.1 ps=1.4 w={width} l=0.15
X3 n1 {gate} VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.4 as=0.1 ps=1.4 w=0.42 l=0.15
Cw0 A VGND {cap}
Cw1 Y VPWR {cap}
Cw2 n1 VNB {cap}
.ends {name}
"""
# A known miss as it would be listed for an hvt pfet on one template
PFET_CLASSES = (r"device classes sky130_fd_pr__pfet_01v8_hvt \(\d+\) in t272 "
                r"against sky130_fd_pr__pfet_01v8 \(\d+\) in t333")

TAP = """* {name}, extracted by Magic
.subckt {name} VGND VPWR
Cw0 VGND VPWR {cap}
.ends {name}
"""


# Both templates' netlists of one cell, where t333 takes the changes in second
def write_pair(tmp_path, first=None, second=None, cell="nand2"):
    extracted = tmp_path / "extracted"
    extracted.mkdir(exist_ok=True)
    values = {"pfet": "pfet_01v8", "width": "0.42", "gate": "B", "cap": "1.2e-17"}
    for template, changes in (("t272", first), ("t333", second)):
        name = f"kudu_{template}__{cell}"
        (extracted / f"{name}.spice").write_text(NAND.format(name=name, **{**values, **(changes or {})}))
    return extracted


def check(tmp_path, cell="nand2"):
    return cross_template.check_one(cell, tmp_path / "extracted", tmp_path / "out")


def main(tmp_path, capsys, cell="nand2"):
    status = cross_template.main(["--extracted", str(tmp_path / "extracted"), "--out", str(tmp_path / "out"),
                                  "--cells", cell])
    return status, capsys.readouterr().out.splitlines()[0]


# Stand-in for netgen, first on PATH
def fake_netgen(tmp_path, monkeypatch, body):
    folder = tmp_path / "bin"
    folder.mkdir()
    path = folder / "netgen"
    path.write_text(f"#!{sys.executable}\n{body}\n")
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def test_identical_pair_passes_whatever_the_caps(tmp_path):
    write_pair(tmp_path, second={"cap": "3.4e-16"})
    assert check(tmp_path) == ("pass", "")
    folder = tmp_path / "out" / "nand2"
    assert (folder / "netgen.report").is_file() and (folder / "netgen.log").is_file()
    assert "Cw" not in (folder / "kudu_t333__nand2.spice").read_text()


def test_wider_device_fails(tmp_path):
    write_pair(tmp_path, second={"width": "0.50"})
    outcome, reason = check(tmp_path)
    assert outcome == "mismatch"
    assert reason.startswith("property error sky130_fd_pr__nfet_01v8")
    assert "w 0.42 in t272 against 0.5 in t333" in reason


def test_swapped_gate_fails(tmp_path):
    write_pair(tmp_path, second={"gate": "A"})
    outcome, reason = check(tmp_path)
    assert outcome == "mismatch"
    assert re.fullmatch(r"Net: \w+ \(.*\) in t272 against Net: \w+ \(.*\) in t333", reason)


def test_other_model_fails_with_its_classes(tmp_path):
    write_pair(tmp_path, first={"pfet": "pfet_01v8_hvt"})
    outcome, reason = check(tmp_path)
    assert outcome == "mismatch"
    assert reason == ("device classes sky130_fd_pr__pfet_01v8_hvt (2) in t272 "
                      "against sky130_fd_pr__pfet_01v8 (2) in t333")
    assert re.fullmatch(PFET_CLASSES, reason)


def test_missing_netlist_fails(tmp_path):
    write_pair(tmp_path)
    (tmp_path / "extracted" / "kudu_t333__nand2.spice").unlink()
    outcome, reason = check(tmp_path)
    assert outcome == "error" and reason.startswith("no netlist ")


def test_netlist_without_the_subcircuit_fails(tmp_path):
    extracted = write_pair(tmp_path)
    path = extracted / "kudu_t333__nand2.spice"
    path.write_text(path.read_text().replace("kudu_t333__nand2", "kudu_t333__nor2"))
    outcome, reason = check(tmp_path)
    assert outcome == "error" and reason.endswith("has no .subckt kudu_t333__nand2")


@pytest.mark.parametrize("body, message", [
    ("", "netgen wrote no report"),
    ("import sys\nopen(sys.argv[-1], 'w').write('Subcircuit summary:\\n')", "has no final result"),
    ("import os, signal\nos.kill(os.getpid(), signal.SIGSEGV)", "netgen was killed by SIGSEGV"),
], ids=["silent", "no verdict", "crash"])
def test_netgen_without_a_verdict_fails(tmp_path, monkeypatch, body, message):
    write_pair(tmp_path)
    fake_netgen(tmp_path, monkeypatch, body)
    outcome, reason = check(tmp_path)
    assert outcome == "error" and message in reason


def test_missing_netgen_or_setup_fails(tmp_path, monkeypatch):
    write_pair(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    setup = tmp_path / "nokit/sky130A/libs.tech/netgen/sky130A_setup.tcl"
    assert check(tmp_path) == ("error", f"no netgen setup {setup}")
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    assert check(tmp_path) == ("error", "netgen is not on PATH")


# netgen leaves cells without devices unchecked, so the ports decide
@pytest.mark.parametrize("second, expected", [
    (TAP, ("pass", "no devices, ports compared")),
    (TAP.replace("VGND VPWR\n", "VGND VPWR VPB\n"),
     ("mismatch", "ports VGND VPWR in t272 against VGND VPB VPWR in t333")),
    (TAP.replace("Cw0", "X0 VGND VPWR VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\nCw0"),
     ("mismatch", "0 devices in t272 against 1 in t333")),
], ids=["both empty", "other ports", "one empty"])
def test_cells_without_devices(tmp_path, second, expected):
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    for template, text in (("t272", TAP), ("t333", second)):
        name = f"kudu_{template}__tap_1"
        (extracted / f"{name}.spice").write_text(text.format(name=name, cap="1e-16"))
    assert check(tmp_path, "tap_1") == expected


# Known misses
@pytest.fixture
def nand2_miss(monkeypatch):
    monkeypatch.setattr(cross_template, "KNOWN_MISSES", {"nand2": PFET_CLASSES})


def test_known_miss_with_its_reason(tmp_path, capsys, nand2_miss):
    write_pair(tmp_path, first={"pfet": "pfet_01v8_hvt"})
    status, line = main(tmp_path, capsys)
    assert status == 0
    assert line.startswith("MISS nand2: device classes sky130_fd_pr__pfet_01v8_hvt (2) in t272")


def test_known_miss_with_another_reason(tmp_path, capsys, nand2_miss):
    write_pair(tmp_path, first={"pfet": "pfet_01v8_hvt"}, second={"gate": "A", "pfet": "pfet_01v8_hvt"})
    status, line = main(tmp_path, capsys)
    assert status == 1
    assert line.startswith("FAIL nand2: Net: ")
    assert line.endswith(f"(a known miss, expected {PFET_CLASSES})")


def test_known_miss_that_passes(tmp_path, capsys, nand2_miss):
    write_pair(tmp_path)
    assert main(tmp_path, capsys) == (0, "PASS nand2 (known miss: take it off KNOWN_MISSES)")


def test_plain_failure_fails_the_run(tmp_path, capsys):
    write_pair(tmp_path, second={"width": "0.50"})
    status, line = main(tmp_path, capsys)
    assert status == 1 and line.startswith("FAIL nand2: property error ")


def test_every_entry_is_a_pattern():
    for cell, expected in cross_template.KNOWN_MISSES.items():
        assert cross_template.miss_pattern(expected).pattern, cell
