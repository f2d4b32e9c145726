"""The divider bench's toggle count, read from a yolt_macro netlist.

python tests/icarus/toggles.py NETLIST OUT
"""

import re
import sys
from pathlib import Path

MASTER = re.compile(r"^\s*yolt_th22n_1 ring_divide_stage(\d+)_master \(", re.M)


def toggles(netlist):
    """Numbers of the toggles whose master the netlist holds, which must run from 0 without a gap."""
    numbers = sorted(int(number) for number in MASTER.findall(netlist))
    if not numbers or numbers != list(range(len(numbers))):
        raise ValueError(f"the netlist's divider masters are numbered {numbers}, not 0 upwards")
    return numbers


def include(netlist):
    return f"localparam TOGGLES = {len(toggles(netlist))};\n"


def main(argv=None):
    netlist, out = map(Path, sys.argv[1:] if argv is None else argv)
    try:
        text = include(netlist.read_text())
    except (OSError, ValueError) as error:
        sys.exit(f"toggles: {error}")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)


if __name__ == "__main__":
    main()
