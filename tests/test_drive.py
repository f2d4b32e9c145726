import re
from pathlib import Path

import pytest

from yolt import characterise, logic, verilog

ROOT = Path(__file__).resolve().parent.parent
LIBS = {"tt": ROOT / "lib/yolt_tt_0p50v_25c.lib", "ss": ROOT / "lib/yolt_ss_0p50v_n40c.lib"}

# Hand counts of doc/characterisation.rst: the output stage's nfet and pfet widths against INV_1's one finger each
WIDTH_RATIOS = {"yolt_inv_4": 4.0, "yolt_buf_2": 2.0}


def load_slope(lib_text, cell, edge, output="Y"):
    """ns per fF of the cell's delay between the two heaviest loads, at the second input slew."""
    body = verilog.block(lib_text, rf"cell \({re.escape(cell)}\)\s*\{{")
    output = verilog.block(body, rf"pin \({output}\)\s*\{{")
    rows = re.findall(r'"([^"]*)"', verilog.block(output, rf"cell_{edge} \(\w+\)\s*\{{"))
    delays = [float(word) for word in rows[verilog.SLEW_INDEX].split(",")]
    loads = characterise.LOADS
    return (delays[-1] - delays[-2]) / ((loads[-1] - loads[-2]) * 1e15)


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("cell", sorted(WIDTH_RATIOS))
def test_drive_against_the_hand_count(cell, edge, corner):
    text = LIBS[corner].read_text()
    ratio = load_slope(text, "yolt_inv_1", edge) / load_slope(text, cell, edge, logic.GATES[cell].output)
    assert ratio == pytest.approx(WIDTH_RATIOS[cell], rel=0.25), f"{cell} {edge} at {corner}: {ratio:.3f}"


def test_slope_reads_the_heaviest_loads():
    table = ", ".join(f"{value:g}" for value in (1, 2, 3, 4, 10, 40))
    text = (f'cell (probe) {{ pin (Y) {{ timing () {{ cell_rise (delay_grid) {{ values ("0, 0, 0, 0, 0, 0", "{table}") ; }} }} }} }}')
    loads = characterise.LOADS
    assert load_slope(text, "probe", "rise") == pytest.approx(30 / ((loads[-1] - loads[-2]) * 1e15))
