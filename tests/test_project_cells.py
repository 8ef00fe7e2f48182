import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import project_cells  # noqa: E402

NETLIST = """* cells
.subckt watrail_sampler RAIL MID HOLD PHI PHIB VSSA
X1 HOLD VSSA sky130_fd_pr__cap_mim_m3_1 l=30 w=30
Cw3 HOLD VSSA 8.8e-14
.ends watrail_sampler
.subckt watrail_divider RAIL MID FOOT ENA VSSA
R1 RAIL MID 15k
.ends watrail_divider
"""

OWN = """.subckt watrail_sampler RAIL MID HOLD PHI PHIB VSSA
Xchold_X0 HOLD VSSA sky130_fd_pr__cap_mim_m3_1 l=30 w=30
Cw3 HOLD VSSA 9.0e-15
.ends watrail_sampler
"""


def project(tmp_path, cells):
    for cell, text in cells.items():
        folder = tmp_path / "build" / "layout" / cell
        folder.mkdir(parents=True)
        (folder / f"{cell}.extracted.spice").write_text(text)
    return tmp_path


def test_swaps_only_the_cells_with_an_extraction(tmp_path):
    root = project(tmp_path, {"watrail_sampler": OWN})
    text, swapped = project_cells.swap(NETLIST, root)
    assert swapped == ["watrail_sampler"]
    assert "Cw3 HOLD VSSA 9.0e-15" in text
    assert "8.8e-14" not in text
    assert "R1 RAIL MID 15k" in text
    assert text.count(".subckt watrail_sampler") == 1


def test_a_cell_defined_twice_fails(tmp_path):
    root = project(tmp_path, {"watrail_sampler": OWN})
    with pytest.raises(ValueError, match="2 times"):
        project_cells.swap(NETLIST + NETLIST, root)


def test_an_extraction_of_another_cell_fails(tmp_path):
    root = project(tmp_path, {"watrail_sampler": OWN.replace("watrail_sampler", "watrail_buffer")})
    with pytest.raises(ValueError, match="does not define watrail_sampler"):
        project_cells.swap(NETLIST, root)


def test_a_missing_or_empty_netlist_fails(tmp_path):
    with pytest.raises(ValueError, match="no .subckt"):
        project_cells.swap("* nothing here\n", tmp_path)
    run = subprocess.run([sys.executable, str(ROOT / "tools" / "project_cells.py"), str(tmp_path / "none.spice"),
                          str(tmp_path)], capture_output=True, text=True)
    assert run.returncode != 0 and "project_cells:" in run.stderr
