#!/usr/bin/env python3
"""Type the [[cell]] entries that simulate the sequencer's kit cells from the kit's layout.

signoff takes parasitics = "c" for a kit cell only from a [[cell]] entry of that
name, so the configuration lists every sky130_fd_sc_hd cell of the routed sequencer.
The entries stand last in the configuration, below MARKER, and --write renews them
there after the flow has changed its cells.
"""

import argparse
import sys
from pathlib import Path

KIT_PREFIX = "sky130_fd_sc_hd__"
NETLIST = "build/sequencer/kumux_sequencer.spice"
CONFIG = "signoff/kumux.toml"
MARKER = "# the sequencer's kit cells, typed by scripts/kit_cells.py from the flow's final netlist"
NOTE = """\
# each is simulated from the kit's own layout, extracted with capacitance only; parasitics
# in [library] would reach the project's cells and not the kit's
"""


class KitCellError(Exception):
    pass


def kit_cells(netlist):
    """Sorted names of the kit cells that the netlist instantiates."""
    path = Path(netlist)
    if not path.is_file():
        raise KitCellError(f"{path} does not exist; make sequencer writes it")
    cells = set()
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0][0] in "Xx" and fields[-1].startswith(KIT_PREFIX):
            cells.add(fields[-1])
    if not cells:
        raise KitCellError(f"{path} holds no {KIT_PREFIX} instance")
    return sorted(cells)


def entries(cells):
    # schematic = "" takes away [library]'s analog/{cell}.spice, which a kit cell does not have
    blocks = [f'[[cell]]\nname = "{cell}"\nschematic = ""\nparasitics = "c"\n' for cell in cells]
    return MARKER + "\n" + NOTE + "\n".join(blocks)


def split(config):
    """The configuration's text above the marker, and the entries below it."""
    text = Path(config).read_text()
    head, found, tail = text.partition(MARKER + "\n")
    if not found:
        raise KitCellError(f"{config} has no line {MARKER!r}")
    return head, MARKER + "\n" + tail


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--netlist", default=NETLIST)
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--write", action="store_true", help="renew the entries in the configuration")
    args = parser.parse_args(argv)
    try:
        wanted = entries(kit_cells(args.netlist))
        head, present = split(args.config)
    except KitCellError as error:
        print(f"kit_cells: {error}", file=sys.stderr)
        return 1
    if args.write:
        Path(args.config).write_text(head + wanted)
        return 0
    if present != wanted:
        print(f"kit_cells: the entries in {args.config} differ from the cells of {args.netlist}; "
              "run python3 scripts/kit_cells.py --write", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
