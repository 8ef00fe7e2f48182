"""Swaps the project's own extraction into a netlist of cells.

signoff hands a bench its netlist of every cell (SIGNOFF_NETLIST), with the drawn cells
on its own Magic extraction. Each cell that has build/layout/CELL/CELL.extracted.spice
(written by tools/watrail_extract.py) is replaced by that extraction; the others are
kept as they are. Usage: project_cells.py NETLIST ROOT > OUT. The cells swapped are
named on stderr.
"""

import re
import sys
from pathlib import Path


def swap(text, root):
    """Returns text with each cell that has a project extraction under root replaced,
    and the list of the cells replaced."""
    cells = re.findall(r"(?mi)^\.subckt\s+(\S+)", text)
    if not cells:
        raise ValueError("the netlist defines no .subckt")
    swapped = []
    for cell in cells:
        own = Path(root) / "build" / "layout" / cell / f"{cell}.extracted.spice"
        if not own.is_file():
            continue
        body = own.read_text()
        if not re.search(rf"(?mi)^\.subckt\s+{re.escape(cell)}\s", body):
            raise ValueError(f"{own} does not define {cell}")
        pattern = rf"(?msi)^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b[^\n]*\n"
        text, count = re.subn(pattern, lambda _: body, text)
        if count != 1:
            raise ValueError(f"{cell} is defined {count} times in the netlist")
        swapped.append(cell)
    return text, swapped


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: project_cells.py NETLIST ROOT")
    try:
        text, swapped = swap(Path(argv[1]).read_text(), argv[2])
    except (OSError, ValueError) as error:
        sys.exit(f"project_cells: {error}")
    for cell in swapped:
        print(f"* {cell}: build/layout/{cell}/{cell}.extracted.spice", file=sys.stderr)
    sys.stdout.write(text)


if __name__ == "__main__":
    main(sys.argv)
