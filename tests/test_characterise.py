import functools
import json
import re
import shutil
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from yolt import baseline, characterise, liberty, logic

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build/extracted"
TT = characterise.CORNERS["tt"]
TT_LIBERTY = ROOT / "lib" / liberty.file_name(TT)
BASELINE = ROOT / "tests/cases/characterise_baseline.csv"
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
    stale = ROOT / "build/characterise/tt/nokit_inv_1"
    stale.mkdir(parents=True, exist_ok=True)
    try:
        (stale / "points.json").write_text("{}")
        assert characterise.main(["--corners", "tt", "--jobs", "1", "--lib", str(lib), "nokit_inv_1"]) != 0
        assert not (stale / "points.json").exists()
    finally:
        shutil.rmtree(stale)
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
    assert (folder / "slews0-5/ngspice.log").is_file()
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


# largest time step

def test_step_follows_the_fastest_output_edge_under_a_short_ramp():
    load = TT.loads[3]
    floor = characterise.SHORTEST_RAMP * TT.fastest_edge(load) * (characterise.UPPER - characterise.LOWER)
    assert TT.largest_step(0.99 * floor, load) == TT.largest_step(0.5 * floor, load)
    assert TT.largest_step(1.01 * floor, load) > TT.largest_step(floor, load)
    assert TT.largest_step(TT.slews[0], load) == pytest.approx(TT.fastest_edge(load) / 8 / 20)


def test_step_follows_the_ramp_up_to_the_settling_scale():
    load = TT.loads[0]
    cap = 2 * TT.scale(load) * (characterise.UPPER - characterise.LOWER)
    assert TT.largest_step(0.99 * cap, load) < TT.largest_step(cap, load)
    assert TT.largest_step(1.01 * cap, load) == TT.largest_step(cap, load)
    assert TT.largest_step(TT.slews[-1], load) == pytest.approx(2 * TT.scale(load) / 20)


def test_step_unchanged_where_the_ramp_set_it_before():
    # Where the ramp lies between the floor and the settling edge, the rule is the one the baseline was made with.
    for corner in characterise.CORNERS.values():
        for slew in corner.slews:
            for load in corner.loads:
                ramp = slew / (characterise.UPPER - characterise.LOWER)
                if characterise.SHORTEST_RAMP * corner.fastest_edge(load) <= ramp:
                    assert corner.largest_step(slew, load) == pytest.approx(min(ramp, 2 * corner.scale(load)) / 20)


# sessions

def test_session_slews_by_count():
    limit = characterise.SESSION_TRANSIENTS
    loads = len(TT.loads)
    assert characterise.session_slews(TT, [None] * (limit // loads)) == [(0,), (1,), (2,), (3,), (4,), (5,)]
    assert characterise.session_slews(TT, [None] * (limit // loads + 1)) == [(0,), (1,), (2,), (3,), (4,), (5,)]
    assert characterise.session_slews(TT, [None] * (limit // loads // 2)) == [(0, 1), (2, 3), (4, 5)]
    assert characterise.session_slews(TT, [None] * (limit // loads // 2 + 1)) == [(0,), (1,), (2,), (3,), (4,), (5,)]
    assert characterise.session_slews(TT, [None]) == [(0, 1, 2, 3, 4, 5)]


def test_session_plan_of_the_cells():
    sessions = {name: characterise.session_slews(TT, logic.sequences(gate)) for name, gate in logic.GATES.items()}
    assert len(sessions["yolt_inv_1"]) == 1 and len(sessions["yolt_th22_1"]) == 1
    assert len(sessions["yolt_th34w2_1"]) == len(TT.slews)
    for name, parts in sessions.items():
        assert sorted(number for part in parts for number in part) == list(range(len(TT.slews))), name


def points_of(slews, loads, sequences):
    return [{"slew": slew, "load": load, "sequence": n, "arcs": [], "quiet": [], "charges": []}
            for slew in slews for load in loads for n in range(sequences)]


def test_merge_writes_the_whole_cell(tmp_path):
    parts = [points_of(TT.slews[3:], TT.loads, 2), points_of(TT.slews[:3], TT.loads, 2)]
    record = characterise.merge("yolt_th22_1", TT, parts, root=tmp_path)
    written = json.loads((tmp_path / "build/characterise/tt/yolt_th22_1/points.json").read_text())
    assert written == record
    assert [(point["slew"], point["load"], point["sequence"]) for point in record["points"]] == \
        [(slew, load, n) for slew in TT.slews for load in TT.loads for n in range(2)]


def test_merge_missing_session(tmp_path):
    with pytest.raises(characterise.CharacteriseError, match="hold 60 of 72 transients"):
        characterise.merge("yolt_th22_1", TT, [points_of(TT.slews[1:], TT.loads, 2)], root=tmp_path)
    assert not (tmp_path / "build/characterise/tt/yolt_th22_1/points.json").exists()


def test_merge_twice_measured(tmp_path):
    parts = [points_of(TT.slews, TT.loads, 2), points_of(TT.slews[:1], TT.loads[:1], 1)]
    with pytest.raises(characterise.CharacteriseError, match="two sessions measured"):
        characterise.merge("yolt_th22_1", TT, parts, root=tmp_path)


def test_longest_session_unequal_in_either_order():
    assert characterise.longest_session({"a": 3.0, "b": 5.0}) == "b"
    assert characterise.longest_session({"b": 5.0, "a": 3.0}) == "b"


def test_longest_session_tie_keeps_first():
    assert characterise.longest_session({"a": 4.0, "b": 4.0}) == "a"
    assert characterise.longest_session({"b": 4.0, "a": 4.0}) == "b"


def test_longest_session_none():
    with pytest.raises(ValueError):
        characterise.longest_session({})


def test_settling_retry_in_a_session(tmp_path, capsys):
    # A settling scale of 2 ns is far too short for the inverter, so the first window fails and the session retries.
    short = replace(TT, name="tt_short", slews=(TT.slews[0],), loads=(TT.loads[0],), base=2e-9, per_farad=0.0)
    points = characterise.session("yolt_inv_1", short, (0,), root=root_with(tmp_path, "yolt_inv_1"))
    assert len(points) == 1 and len(points[0]["arcs"]) == 2
    out = capsys.readouterr().out
    assert "slew0 pass 1: 0 of 1 transients" in out
    assert "slew0 pass 2: 1 of 1 transients" in out or "slew0 pass 3: 1 of 1 transients" in out


def test_settling_never_reached_in_a_session(tmp_path):
    # Nine windows of the first slew still end long before the heaviest load has settled.
    never = replace(TT, name="tt_never", slews=(TT.slews[0],), loads=(TT.loads[-1],), base=0.1e-9, per_farad=0.0)
    with pytest.raises(characterise.CharacteriseError, match="1 transients never settled"):
        characterise.session("yolt_inv_1", never, (0,), root=root_with(tmp_path, "yolt_inv_1"))
    assert not (tmp_path / "root/build/characterise/tt_never/yolt_inv_1/points.json").exists()


# against the baseline of the characteriser before the step change

ARCS = [(name, corner, pin, edge, "".join(str(bit) for bit in arc.start.vector), figure)
        for name in baseline.CELLS for corner in characterise.CORNERS
        for (pin, edge), found in sorted(logic.arcs(logic.GATES[name]).items()) for arc in found
        for figure in baseline.FIGURES]


def arc_id(case):
    name, corner, pin, edge, side, figure = case
    return f"{name}-{corner}-{pin}-{'rise' if edge else 'fall'}-{side}-{figure}"


@functools.cache
def compared(name, corner):
    measured = baseline.measured(ROOT / "build/characterise", (name,), (corner,))
    return baseline.compare(stored_baseline(), measured, (name,), (corner,))


@functools.cache
def stored_baseline():
    return baseline.read(BASELINE)


@pytest.mark.parametrize("case", ARCS, ids=arc_id)
def test_points_against_baseline(case):
    name, corner, pin, edge, side, figure = case
    result = compared(name, corner)
    worst, where = result[name, corner, pin, edge, side, figure]
    assert not baseline.over(figure, worst), f"{figure} off by {100 * worst:.3g}% at slew {where[5]}, load {where[6]}"


# the baseline check itself

def stored_case(**change):
    values = {"delay": 2e-7, "slew": 1e-7, "energy": 1e-15} | change
    return {("tt", "yolt_inv_1", "A", 1, "1", 0, 0): values}


def test_bound_just_past_each_limit():
    for figure, limit in baseline.LIMITS.items():
        assert not baseline.over(figure, limit * 0.999)
        assert baseline.over(figure, limit * 1.001)
    assert baseline.over("delay", float("nan"))


def test_deviation_in_both_directions():
    stored = stored_case()
    for factor in (1.011, 0.989):
        new = stored_case(delay=2e-7 * factor)
        (value, _), = [found for key, found in baseline.compare(stored, new, ("yolt_inv_1",), ("tt",)).items() if key[-1] == "delay"]
        assert baseline.over("delay", value)


def test_zero_stored_figure_is_over():
    stored, new = stored_case(energy=0.0), stored_case(energy=1e-30)
    value, _ = baseline.compare(stored, new, ("yolt_inv_1",), ("tt",))["yolt_inv_1", "tt", "A", 1, "1", "energy"]
    assert baseline.over("energy", value)


def test_worst_unequal_in_either_order():
    cases = [(0.002, "a"), (0.004, "b")]
    assert baseline.worst(cases)[1] == "b"
    assert baseline.worst(reversed(cases))[1] == "b"


def test_worst_tie_keeps_first():
    assert baseline.worst([(0.003, "a"), (0.003, "b")])[1] == "a"
    assert baseline.worst([(0.003, "b"), (0.003, "a")])[1] == "b"


def test_worst_of_nothing():
    with pytest.raises(baseline.BaselineError):
        baseline.worst([])


def test_stored_arc_not_measured():
    stored = stored_case() | {("tt", "yolt_inv_1", "A", 0, "0", 0, 0): stored_case()[("tt", "yolt_inv_1", "A", 1, "1", 0, 0)]}
    with pytest.raises(baseline.BaselineError, match="1 stored arcs were not measured"):
        baseline.compare(stored, stored_case(), ("yolt_inv_1",), ("tt",))
    with pytest.raises(baseline.BaselineError, match="1 measured ones are not stored"):
        baseline.compare(stored_case(), stored, ("yolt_inv_1",), ("tt",))


def test_nothing_stored_for_a_corner():
    with pytest.raises(baseline.BaselineError, match="nothing is stored for yolt_inv_1 at ss"):
        baseline.compare(stored_case(), stored_case(), ("yolt_inv_1",), ("tt", "ss"))


def test_baseline_round_trip(tmp_path):
    path = tmp_path / "baseline.csv"
    path.write_text(baseline.text(stored_case(), "nokit"))
    assert path.read_text().startswith("# Generated by yolt/baseline.py from the points of the characteriser at commit nokit")
    (key, values), = baseline.read(path).items()
    assert key == ("tt", "yolt_inv_1", "A", 1, "1", 0, 0)
    assert values == pytest.approx(stored_case()[key], rel=1e-7)


def test_stored_baseline_is_whole():
    stored = baseline.read(BASELINE)
    # every arc of the ten cells with logic, at both corners
    assert BASELINE.stat().st_size < 400_000
    for name in baseline.CELLS:
        arcs = sum(len(found) for found in logic.arcs(logic.GATES[name]).values())
        for corner in characterise.CORNERS.values():
            mine = [key for key in stored if key[:2] == (corner.name, name)]
            assert len(mine) == arcs * len(corner.slews) * len(corner.loads), (name, corner.name)


def test_missing_baseline(tmp_path):
    with pytest.raises(baseline.BaselineError, match="there is no baseline"):
        baseline.read(tmp_path / "baseline.csv")


@pytest.mark.parametrize("change", [
    lambda lines: lines[:2] + [lines[2].replace("e-", "x-", 1)] + lines[3:],
    lambda lines: lines[:2] + [lines[2] + ",1"] + lines[3:],
    lambda lines: lines[:2] + [lines[2].replace("ss,", "nokit,", 1)] + lines[3:],
    lambda lines: lines[:2] + [lines[2].replace(",1e-06,", ",1.5e-06,", 1)] + lines[3:],
    lambda lines: lines[:3] + [lines[2]] + lines[3:],
    lambda lines: lines[1:],
    lambda lines: lines[:2],
], ids=["number", "fields", "corner", "off-grid", "twice", "no-generator-line", "empty"])
def test_garbled_baseline(tmp_path, change):
    lines = BASELINE.read_text().splitlines()
    path = tmp_path / "baseline.csv"
    path.write_text("\n".join(change(lines)) + "\n")
    with pytest.raises(baseline.BaselineError):
        baseline.read(path)


def test_missing_points(tmp_path):
    with pytest.raises(baseline.BaselineError, match="there is no .*points.json"):
        baseline.measured(tmp_path, ("yolt_inv_1",), ("tt",))


@pytest.mark.parametrize("text", ["{", '{"points": [{"slew": 1e-8}]}', '{"points": []}'], ids=["json", "fields", "empty"])
def test_garbled_points(tmp_path, text):
    folder = tmp_path / "tt/yolt_inv_1"
    folder.mkdir(parents=True)
    (folder / "points.json").write_text(text)
    with pytest.raises(baseline.BaselineError):
        baseline.measured(tmp_path, ("yolt_inv_1",), ("tt",))


# models: the kit's corner section less the families that no extracted cell uses

def test_model_lines_hold_the_corner_parameters_and_fet_models():
    lines = characterise.model_lines("ss")
    assert any(line.endswith("continuous/parameters_fet_ss.spice") for line in lines)
    assert any(line.endswith("continuous/models_fet.spice") for line in lines)
    assert not any("models_bjt" in line or "corners/" in line for line in lines)


def test_model_lines_of_a_missing_section(tmp_path):
    library = tmp_path / "models.lib.spice"
    library.write_text(".lib tt\n.include continuous/models_fet.spice\n.endl tt\n")
    with pytest.raises(characterise.CharacteriseError, match="no section nokit"):
        characterise.model_lines("nokit", library)
    library.write_text(".lib tt\n.include continuous/models_bjt.spice\n.endl tt\n")
    with pytest.raises(characterise.CharacteriseError, match="no continuous FET models"):
        characterise.model_lines("tt", library)
    with pytest.raises(characterise.CharacteriseError, match="cannot read"):
        characterise.model_lines("tt", tmp_path / "missing.spice")


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_fet_models_alone_against_the_whole_section(tmp_path, corner):
    # The same operating point of the extracted TH22 with the kit's whole section and with the FET models alone
    process = characterise.CORNERS[corner]
    currents = {}
    for name, models in (("whole", [f".lib {characterise.MODELS} {process.process}"]), ("fets", characterise.model_lines(process.process))):
        folder = tmp_path / name
        folder.mkdir()
        lines = ["* one operating point", *models, f".include {EXTRACTED / 'yolt_th22_1.spice'}",
                 f".option {characterise.OPTIONS}", f".temp {process.temp:g}", "vpwr vpwr 0 0.5", "vpb vpb 0 0.5",
                 "vgnd vgnd 0 0", "vnb vnb 0 0", "va a 0 0.5", "vb b 0 0", "xdut a b vgnd vnb vpb vpwr y yolt_th22_1",
                 ".nodeset v(y)=0.5 v(xdut.z)=0", ".control", "op", "print i(vpwr) v(y)", "quit", ".endc", ".end"]
        (folder / "deck.sp").write_text("\n".join(lines) + "\n")
        log = characterise.ngspice(folder, 2).read_text()
        currents[name] = float(re.search(r"^i\(vpwr\)\s*=\s*(\S+)", log, re.M)[1])
    assert currents["fets"] != 0
    assert currents["fets"] == pytest.approx(currents["whole"], rel=1e-9)


# stored results of an earlier run

def test_stored_results_of_a_missing_cell(tmp_path):
    with pytest.raises(characterise.CharacteriseError, match="no stored points"):
        characterise.stored("yolt_th22_1", TT, root=tmp_path)


def test_stored_results_of_another_cell(tmp_path):
    folder = tmp_path / "build/characterise/tt"
    (folder / "yolt_th22_1").mkdir(parents=True)
    (folder / "yolt_th22_1/points.json").write_text(json.dumps({"cell": "yolt_th23_1", "corner": "tt", "points": []}))
    with pytest.raises(characterise.CharacteriseError, match="holds no points of yolt_th22_1"):
        characterise.stored("yolt_th22_1", TT, root=tmp_path)
    (folder / "yolt_th22_1/points.json").write_text("{garbled")
    with pytest.raises(characterise.CharacteriseError, match="no stored points"):
        characterise.stored("yolt_th22_1", TT, root=tmp_path)


def test_stored_results_need_every_kind(tmp_path):
    folder = tmp_path / "build/characterise/tt"
    (folder / "yolt_th22n_1").mkdir(parents=True)
    (folder / "yolt_th22n_1/points.json").write_text(json.dumps({"cell": "yolt_th22n_1", "corner": "tt", "points": []}))
    with pytest.raises(characterise.CharacteriseError, match="no stored pulse"):
        characterise.stored("yolt_th22n_1", TT, root=tmp_path)
