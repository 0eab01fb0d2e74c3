# SPICE netlist writer

import argparse
import io
import re
import sys
from pathlib import Path

import hdl21 as h

from .cells import GENERATORS, ports_of
from .design import DESIGN, DesignError


class NetlistError(RuntimeError):
    """A netlist that cannot be written as asked."""


def title(cell):
    return f"* {cell}, written by urban_lattice.netlist from the design table"


def subckt_ports(text):
    """Ports of every .SUBCKT in the text, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    found = {}
    for line in joined.splitlines():
        words = line.split()
        if words and words[0].upper() == ".SUBCKT":
            found[words[1]] = tuple(words[2:])
    return found


def netlist_text(cell, design=DESIGN):
    """SPICE text of one cell and every own subcircuit below it."""
    if cell not in GENERATORS:
        raise NetlistError(f"unknown cell '{cell}'; the cells are {', '.join(GENERATORS)}")
    module = GENERATORS[cell](design)

    # Netlist through Hdl21
    buffer = io.StringIO()
    h.netlist(module, buffer, fmt="spice")
    lines = buffer.getvalue().splitlines()

    # Replace Hdl21's header comment with the title line
    while lines and (lines[0].startswith("*") or not lines[0].strip()):
        lines.pop(0)
    text = "\n".join([title(cell), ""] + lines).rstrip() + "\n"

    # Guard the fixed port orders
    ports = subckt_ports(text)
    if cell not in ports:
        raise NetlistError(f"{cell}: Hdl21 wrote no .SUBCKT {cell}")
    for name, order in ports.items():
        wanted = ports_of(name, design)
        if wanted != order:
            raise NetlistError(f"{cell}: .SUBCKT {name} has ports {' '.join(order)}, "
                               f"expected {' '.join(wanted or ('(not an own cell)',))}")
    return text


def write_netlist(cell, path, design=DESIGN):
    """Write one cell's netlist to path and return the path."""
    text = netlist_text(cell, design)
    path = Path(path)
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    except OSError as error:
        raise NetlistError(f"cannot write {path}: {error.strerror or error}") from error
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m urban_lattice.netlist",
                                     description="Write the SPICE netlist of each named cell.")
    parser.add_argument("--out", required=True, type=Path, help="folder for CELL.spice")
    parser.add_argument("cells", nargs="+", metavar="CELL", help=", ".join(GENERATORS))
    args = parser.parse_args(argv)

    # Refuse unknown names before writing anything
    unknown = [cell for cell in args.cells if cell not in GENERATORS]
    if unknown:
        parser.error(f"unknown cell {', '.join(repr(cell) for cell in unknown)}; "
                     f"the cells are {', '.join(GENERATORS)}")

    # Write each cell
    try:
        for cell in args.cells:
            path = write_netlist(cell, args.out / f"{cell}.spice")
            print(f"netlist: wrote {path}", flush=True)
    except (NetlistError, DesignError) as error:
        print(f"netlist: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
