import json
import re
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from yolt import characterise, liberty, logic

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build/extracted"
TT = characterise.CORNERS["tt"]
TT_LIBERTY = ROOT / "lib" / liberty.file_name(TT)
KIT_FETS = characterise.MODELS.parent / "continuous/models_fet.spice"
EPSILON_0 = 8.854e-12


def root_with(tmp_path, name, change=None):
    """A work tree holding one extracted netlist, optionally rewritten line by line."""
    folder = tmp_path / "root/build/extracted"
    folder.mkdir(parents=True)
    text = (EXTRACTED / f"{name}.spice").read_text()
    if change:
        text = "\n".join(change(line) for line in text.splitlines()) + "\n"
    (folder / f"{name}.spice").write_text(text)
    return tmp_path / "root"


def liberty_files(folder):
    return sorted(folder.rglob("*.lib"))


def cell_section(text, cell):
    start = text.index(f"cell ({cell})")
    end = text.find("  cell (", start + 1)
    return text[start:end if end > 0 else None]


def pin_section(text, pin):
    start = text.index(f"pin ({pin})")
    end = text.find("    pin (", start + 1)
    return text[start:end if end > 0 else None]


def table(text, kind):
    found = re.search(rf"\b{kind} \(\w+\) \{{\s*values \((.*?)\) ;", text, re.S)
    rows = re.findall(r'"([^"]*)"', found[1])
    return np.array([[float(value) for value in row.split(",")] for row in rows])


def template_index(text, template):
    found = re.search(rf"lu_table_template \({template}\) \{{(.*?)\}}", text, re.S)
    return [np.array([float(value) for value in re.search(rf'index_{n} \("([^"]*)"\)', found[1])[1].split(",")])
            for n in (1, 2)]


def bilinear(slews, loads, values, slew, load):
    i = int(np.clip(np.searchsorted(slews, slew) - 1, 0, len(slews) - 2))
    j = int(np.clip(np.searchsorted(loads, load) - 1, 0, len(loads) - 2))
    x = (slew - slews[i]) / (slews[i + 1] - slews[i])
    y = (load - loads[j]) / (loads[j + 1] - loads[j])
    return ((1 - x) * (1 - y) * values[i, j] + x * (1 - y) * values[i + 1, j]
            + (1 - x) * y * values[i, j + 1] + x * y * values[i + 1, j + 1])


def kit_toxe(device):
    text = KIT_FETS.read_text()
    found = re.search(rf"^\.subckt\s+{device}\s.*?\btoxe\s*=\s*([0-9.eE+-]+)", text, re.S | re.M)
    return float(found[1])


# slowest side state

def test_slowest_unequal_in_either_order():
    cases = [(3e-9, "a"), (5e-9, "b")]
    assert logic.slowest(cases)[1] == "b"
    assert logic.slowest(reversed(cases))[1] == "b"


def test_slowest_tie_keeps_first():
    assert logic.slowest([(4e-9, "a"), (4e-9, "b")])[1] == "a"
    assert logic.slowest([(4e-9, "b"), (4e-9, "a")])[1] == "b"


def test_slowest_empty():
    with pytest.raises(ValueError):
        logic.slowest([])


# characteriser failures

def test_missing_netlist(tmp_path):
    with pytest.raises(characterise.CharacteriseError, match="no extracted netlist"):
        characterise.characterise("yolt_inv_1", TT, root=tmp_path)
    assert not liberty_files(tmp_path)


def test_missing_netlist_from_command(tmp_path, capsys, monkeypatch):
    # The sessions take their root from a default bound at import, so a patched ROOT never reaches them.
    # We register a cell that has no netlist instead, which the forked workers inherit.
    inverter = logic.GATES["yolt_inv_1"]
    monkeypatch.setitem(logic.GATES, "nokit_inv_1", replace(inverter, name="nokit_inv_1"))
    lib = tmp_path / "lib"
    lib.mkdir()
    assert characterise.main(["--corners", "tt", "--jobs", "1", "--lib", str(lib), "nokit_inv_1"]) != 0
    assert "no extracted netlist" in capsys.readouterr().err
    assert not any(lib.iterdir())


def test_unknown_cell(tmp_path, capsys):
    lib = tmp_path / "lib"
    lib.mkdir()
    assert characterise.main(["--corners", "tt", "--lib", str(lib), "nokit_cell"]) != 0
    assert "unknown corner or cell: nokit_cell" in capsys.readouterr().err
    assert not any(lib.iterdir())


def test_garbled_netlist(tmp_path):
    root = root_with(tmp_path, "yolt_inv_1", lambda line: line + "\n%%% garbled" if line.startswith("X0 ") else line)
    with pytest.raises(characterise.CharacteriseError, match=r"yolt_inv_1\.spice:4: cannot read the line '%%% garbled'"):
        characterise.characterise("yolt_inv_1", TT, root=root)
    assert not liberty_files(root)
    assert not (root / "build/characterise").exists()


def test_ngspice_failure(tmp_path):
    # No model bin of the low-threshold nfet covers a width of 0.36 um, so ngspice stops.
    root = root_with(tmp_path, "yolt_inv_1", lambda line: line.replace("w=0.42", "w=0.36") if line.startswith("X0 ") else line)
    with pytest.raises(characterise.CharacteriseError, match="ngspice failed"):
        characterise.characterise("yolt_inv_1", TT, root=root)
    folder = root / "build/characterise/tt/yolt_inv_1"
    assert (folder / "ngspice.log").is_file()
    assert not (folder / "points.json").exists()
    assert not liberty_files(root)


# mid-point delay, design review R9

def test_inverter_delay_between_grid_points(tmp_path):
    slew = float(np.sqrt(TT.slews[2] * TT.slews[3]))
    load = float(np.sqrt(TT.loads[2] * TT.loads[3]))
    middle = replace(TT, name="tt_mid", slews=(slew,), loads=(load,))
    record = characterise.characterise("yolt_inv_1", middle, root=root_with(tmp_path, "yolt_inv_1"))
    simulated = liberty.arc_tables(middle, record)

    text = TT_LIBERTY.read_text()
    slews, loads = template_index(text, "delay_grid")
    output = pin_section(cell_section(text, "yolt_inv_1"), "Y")
    for kind, edge in (("cell_rise", 1), ("cell_fall", 0)):
        expected = bilinear(slews, loads, table(output, kind), slew * 1e9, load * 1e15)
        delay = simulated["A", edge]["delay"][0, 0] * 1e9
        assert abs(delay / expected - 1) < 0.03, f"{kind}: simulated {delay:.4g} ns, table {expected:.4g} ns"


# hand calculations

def test_inverter_input_capacitance():
    oxide = {device: 3.9 * EPSILON_0 / kit_toxe(device)
             for device in ("sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8")}
    hand = 0.15e-6 * (0.42e-6 * oxide["sky130_fd_pr__nfet_01v8_lvt"] + 1.11e-6 * oxide["sky130_fd_pr__pfet_01v8"])
    text = pin_section(cell_section(TT_LIBERTY.read_text(), "yolt_inv_1"), "A")
    measured = float(re.search(r"capacitance : (\S+) ;", text)[1]) * 1e-15
    assert 0.7 * hand < measured < 1.4 * hand, f"{measured * 1e15:.4g} fF against {hand * 1e15:.4g} fF"


def test_inverter_switching_energy():
    text = TT_LIBERTY.read_text()
    _, loads = template_index(text, "delay_grid")
    output = pin_section(cell_section(text, "yolt_inv_1"), "Y")
    swing = loads[-1] * TT.vdd ** 2
    rise, fall = table(output, "rise_power")[:, -1], table(output, "fall_power")[:, -1]
    assert np.all(abs((rise + swing) / swing - 1) < 0.1), f"rise {rise} fJ against C V^2 {swing:.4g} fJ"
    assert np.all(abs(fall) < 0.1 * swing), f"fall {fall} fJ against C V^2 {swing:.4g} fJ"


# gmin cross-check, design review R5

def th22_leakage():
    cases = json.loads((ROOT / "build/characterise/ss/yolt_th22_1.leakage/leakage.json").read_text())
    mine = [case for case in cases if case["cell"] == "yolt_th22_1"]
    assert len(mine) == len(logic.states(logic.GATES["yolt_th22_1"]))
    return mine


def mean(cases, gmin=None):
    return sum(case["power"] if gmin is None else case["cross_checks"][gmin] for case in cases) / len(cases)


def test_th22_ss_leakage_independent_of_gmin():
    cases = th22_leakage()
    assert characterise.GMIN == 1e-18
    assert abs(mean(cases, "1e-19") / mean(cases) - 1) < 0.01, (mean(cases), mean(cases, "1e-19"))


# The plan's gmin of 1e-15 moves TH22's ss leakage by about 70% at 1e-16, so every run moved to 1e-18. The case stays
# as a listed miss under miss:gmin_1e-15 in signoff/pending, and fails the suite once it no longer misses.
@pytest.mark.xfail(strict=True, reason="listed miss miss:gmin_1e-15 in signoff/pending")
def test_th22_ss_leakage_at_the_plans_gmin():
    cases = th22_leakage()
    assert abs(mean(cases, "1e-16") / mean(cases, "1e-15") - 1) < 0.01, (mean(cases, "1e-15"), mean(cases, "1e-16"))
