"""The divider bench's toggle count and power-up task, read from a yolt_macro netlist.

python tests/icarus/power_up.py NETLIST OUT
"""

import re
import sys
from pathlib import Path

SET = re.compile(r"^\s*yolt_th33_1 \w+ \(.*\.Y\(ring_divide(\d+)_set\)\);$", re.M)


def toggles(netlist):
    """Numbers of the toggles whose master set gate the netlist holds, which must run from 0 without a gap."""
    numbers = sorted(int(number) for number in SET.findall(netlist))
    if not numbers or numbers != list(range(len(numbers))):
        raise ValueError(f"the netlist's divider set gates are numbered {numbers}, not 0 upwards")
    return numbers


def include(netlist):
    numbers = toggles(netlist)
    lines = [f"localparam TOGGLES = {len(numbers)};", "", "task power_up;", "  input level;", "  begin"]
    lines += [f"    $deposit(macro.ring_divide{number}_set, level);" for number in numbers]
    lines += ["  end", "endtask", ""]
    return "\n".join(lines)


def main(argv=None):
    netlist, out = map(Path, sys.argv[1:] if argv is None else argv)
    try:
        text = include(netlist.read_text())
    except (OSError, ValueError) as error:
        sys.exit(f"power_up: {error}")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)


if __name__ == "__main__":
    main()
