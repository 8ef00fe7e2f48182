import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import watrail_extract as extract  # noqa: E402

CASES = ROOT / "tests" / "cases"
MAGICRC = f"{os.environ.get('PDK_ROOT', '/opt/pdk')}/sky130A/libs.tech/magic/sky130A.magicrc"


def draw(script, folder):
    folder.mkdir(parents=True, exist_ok=True)
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, str(script)], cwd=folder,
                         stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr


def extracted(cell, folder, schematic, capsys):
    code = extract.main([cell, str(folder), str(schematic)])
    out = capsys.readouterr()
    assert code == 0, out.err
    text = (folder / f"{cell}.extracted.spice").read_text()
    devices = {words[0]: words for words in map(str.split, text.splitlines()) if words and words[0].startswith("X")}
    capacitors = {}
    for words in map(str.split, text.splitlines()):
        if words and words[0].startswith("Cw"):
            capacitors[frozenset(words[1:3])] = float(words[3])
    return out.out, devices, capacitors


def parameters(words):
    return {key: float(value) for key, value in (word.split("=") for word in words if "=" in word)}


def test_lone_mim_comes_back_as_the_device_alone(tmp_path, capsys):
    draw(CASES / "lone_mim.tcl", tmp_path)
    report, devices, capacitors = extracted("lone_mim", tmp_path, CASES / "lone_mim.spice", capsys)
    assert len(devices) == 1
    assert capacitors.get(frozenset(("TOP", "BOT")), 0.0) < 1e-15
    # Magic's own term across the plate, which the extraction drops
    removed = float(re.search(r"plate_term_removed_ff = (\S+)", report)[1])
    assert removed == pytest.approx(44.7, abs=1.0)
    # the bottom plate's capacitance to the substrate is wiring and stays
    assert capacitors[frozenset(("BOT", "VSSA"))] > 5e-15


def test_shorted_dummy_gets_its_own_strips(tmp_path, capsys):
    draw(ROOT / "layout" / "watrail_sampler.tcl", tmp_path)
    _, devices, _ = extracted("watrail_sampler", tmp_path, ROOT / "netlist" / "watrail_sampler.spice", capsys)
    dummies = [words for words in devices.values() if words[1] == words[3] == "HOLD" and "nfet" in words[5]]
    assert len(dummies) == 2
    for words in dummies:
        values = parameters(words)
        assert values["w"] == pytest.approx(11.0)
        assert values["as"] == pytest.approx(3.19) and values["ad"] == pytest.approx(3.19)
        assert values["ps"] == pytest.approx(22.58) and values["pd"] == pytest.approx(22.58)
    # HOLD's n+ diffusion is counted once: three 11 um strips of the switch and four dummy strips
    hold = 0.0
    for words in devices.values():
        if "nfet" in words[5]:
            values = parameters(words)
            hold += values["ad"] * (words[1] == "HOLD") + values["as"] * (words[3] == "HOLD")
    assert hold == pytest.approx(3 * 3.19 + 4 * 3.19, abs=0.01)


HIERARCHY = """\
.subckt cap_cell top bottom VSUBS
X0 top bottom sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 top bottom 9.0f
C1 bottom VSUBS 2.0f
.ends
.subckt dummy_cell d g s b
X0 d g s b sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
.ends
.subckt block A B VSSA
Xc A B VSSA cap_cell
Xd A B A VSSA dummy_cell
C0 A B 0.5f
.ends
"""


def test_wiring_beside_the_plate_keeps_its_coupling():
    text, report = extract.correct(HIERARCHY, "block", ["A", "B", "VSSA"], "VSSA")
    assert "Cw0 A B 5e-16" in text
    assert "Cw1 B VSSA 2e-15" in text
    assert report[0] == "plate_term_removed_ff = 9"
    assert any(line.startswith("own strips Xd_X0") for line in report)


def test_a_device_shorted_inside_its_own_cell_fails():
    shorted = HIERARCHY.replace("X0 d g s b sky130_fd_pr__nfet", "X0 d g d b sky130_fd_pr__nfet")
    with pytest.raises(extract.ExtractError):
        extract.correct(shorted, "block", ["A", "B", "VSSA"], "VSSA")


def test_an_unlabelled_port_fails():
    with pytest.raises(extract.ExtractError):
        extract.correct(HIERARCHY, "block", ["A", "B", "C"], "VSSA")


@pytest.mark.parametrize("text", [
    HIERARCHY.replace("C0 top bottom 9.0f", "C0 top bottom nine"),
    HIERARCHY.replace(".ends\n.subckt block", ".subckt block"),
    HIERARCHY.replace("Xd A B A VSSA dummy_cell", "Xd A B A dummy_cell"),
    "",
])
def test_a_garbled_extraction_fails(text):
    with pytest.raises(extract.ExtractError):
        extract.correct(text, "block", ["A", "B", "VSSA"], "VSSA")


def test_missing_extraction_or_layout_fails(tmp_path, capsys):
    schematic = CASES / "lone_mim.spice"
    assert extract.main(["lone_mim", str(tmp_path), str(schematic), "--hierarchy", str(tmp_path / "absent.spice")]) == 1
    assert extract.main(["lone_mim", str(tmp_path), str(schematic)]) == 1
    assert "error" in capsys.readouterr().err


NESTED = """\
.subckt leaf A VSSA
X0 A n1 VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
C0 n1 VSSA 1.0f
.ends
.subckt macro A VSSA
Xxleaf A VSSA leaf
C0 xleaf/n1# VSSA -0.4f
C1 A VSSA 2.0f
.ends
"""


def test_a_leaf_net_meets_the_correction_made_above_it():
    text, _ = extract.correct(NESTED, "macro", ["A", "VSSA"], "VSSA")
    assert "Cw1 VSSA xleaf_n1 6e-16" in text
    assert text.count("xleaf_n1 6e-16") == 1


WIRES = """\
.subckt macro_wires PHI PHIB VSSA
C0 PHI VSSA 12.0f
C1 PHI PHIB 3.0f
C2 PHIB VSSA 20.0f
C3 PHI PHI 7.0f
.ends
"""


def test_wire_loads_count_substrate_and_coupling_once_each():
    loads = extract.wire_loads(WIRES, "macro_wires", ["PHIB", "PHI"])
    assert loads["PHI"] == pytest.approx(15e-15)
    assert loads["PHIB"] == pytest.approx(23e-15)


@pytest.mark.parametrize("text,nets", [
    (WIRES, ["PHI", "ENA"]),
    (WIRES.replace("20.0f", "-20.0f"), ["PHI"]),
    (WIRES.replace("C0 PHI VSSA 12.0f", "C0 PHI VSSA twelve"), ["PHI"]),
    (WIRES.replace("macro_wires", "other"), ["PHI"]),
])
def test_wire_loads_fail_on_a_missing_net_or_a_bad_netlist(text, nets):
    with pytest.raises(extract.ExtractError):
        extract.wire_loads(text, "macro_wires", nets)
