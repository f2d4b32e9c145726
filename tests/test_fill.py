import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
LEF = ROOT / "lef"
LISTED = re.compile(r"(placed|filled) (\S+) (yolt_fill_\d+) (\d+) (\d+) (\S+) (\S+)")


@dataclass
class Fill:
    code: int
    text: str
    placed: dict = field(default_factory=dict)
    filled: dict = field(default_factory=dict)
    messages: list = field(default_factory=list)

    def name_at(self, *placement):
        names = [name for name, where in self.placed.items() if where == at(*placement)]
        assert len(names) == 1, f"{placement} in {self.placed}"
        return names[0]


def at(master, row, site, orient):
    return (master, row, site, orient, "PLACED")


def run_case(case, folder):
    environment = dict(os.environ, LEF_DIR=str(LEF))
    environment.setdefault("FLOW_HOME", "/opt/orfs/flow")
    run = subprocess.run(["openroad", "-no_init", "-exit", str(CASES / f"fill_{case}.tcl")], cwd=folder,
                         env=environment, capture_output=True, text=True, timeout=120)
    fill = Fill(run.returncode, run.stdout + run.stderr)
    for line in run.stdout.splitlines():
        if line.startswith(("placed ", "filled ")):
            match = LISTED.fullmatch(line)
            assert match, f"unparsed line: {line}"
            stage, name, master, row, site, orient, status = match.groups()
            listing = fill.placed if stage == "placed" else fill.filled
            listing[name] = (master, int(row), int(site), orient, status)
        elif line.startswith("fill: "):
            fill.messages.append(line)
    return fill


def run_passing(case, folder):
    fill = run_case(case, folder)
    assert fill.code == 0, fill.text[-2000:]
    return fill


# flow

def test_block_sources_fill():
    text = (ROOT / "flow/block.tcl").read_text()
    assert "source [file join [file dirname [info script]] fill.tcl]" in text
    for name in ("instances_of", "use_every_filler", "fill_gaps"):
        assert f"proc {name} " not in text


# cuts

def test_one_unused_size_cut_from_first_in_row_order(tmp_path):
    fill = run_passing("one_unused", tmp_path)
    assert sorted(fill.placed.values()) == sorted([
        at("yolt_fill_4", 0, 0, "R0"), at("yolt_fill_1", 0, 5, "R0"),
        at("yolt_fill_8", 1, 8, "MX"), at("yolt_fill_8", 2, 0, "R0"),
    ])

    # ROW_1 comes before ROW_2 even though ROW_2's yolt_fill_8 lies further left, and yolt_fill_4 is passed over
    # because it is placed only once.
    source = fill.name_at("yolt_fill_8", 1, 8, "MX")
    assert fill.messages == [
        f"fill: {source} (yolt_fill_8) cut into 4 yolt_fill_2",
        "fill: yolt_fill_8 1, yolt_fill_4 1, yolt_fill_2 4, yolt_fill_1 1",
    ]
    kept = {name: where for name, where in fill.placed.items() if name != source}
    pieces = {f"FILLER_CUT_{k}": at("yolt_fill_2", 1, 8 + 2 * k, "MX") for k in range(4)}
    assert fill.filled == kept | pieces


def test_row_order_not_creation_order(tmp_path):
    fill = run_passing("creation_order", tmp_path)
    assert sorted(fill.placed.values()) == sorted([
        at("yolt_fill_4", 0, 0, "R0"), at("yolt_fill_1", 0, 5, "R0"),
        at("yolt_fill_8", 1, 0, "MX"), at("yolt_fill_8", 2, 0, "R0"),
    ])
    assert "FILLER_EARLY_2_0" in fill.placed

    source = fill.name_at("yolt_fill_8", 1, 0, "MX")
    assert fill.messages[0] == f"fill: {source} (yolt_fill_8) cut into 4 yolt_fill_2"
    assert fill.filled["FILLER_EARLY_2_0"] == at("yolt_fill_8", 2, 0, "R0")


def test_cascade_cuts_widest_unused_first(tmp_path):
    fill = run_passing("cascade", tmp_path)
    assert sorted(fill.placed.values()) == [at("yolt_fill_8", 1, 0, "MX"), at("yolt_fill_8", 2, 0, "R0")]

    source = fill.name_at("yolt_fill_8", 1, 0, "MX")
    kept = fill.name_at("yolt_fill_8", 2, 0, "R0")
    assert fill.messages == [
        f"fill: {source} (yolt_fill_8) cut into 2 yolt_fill_4",
        "fill: FILLER_CUT_0 (yolt_fill_4) cut into 2 yolt_fill_2",
        "fill: FILLER_CUT_2 (yolt_fill_2) cut into 2 yolt_fill_1",
        "fill: yolt_fill_8 1, yolt_fill_4 1, yolt_fill_2 1, yolt_fill_1 2",
    ]
    assert fill.filled == {
        "FILLER_CUT_4": at("yolt_fill_1", 1, 0, "MX"),
        "FILLER_CUT_5": at("yolt_fill_1", 1, 1, "MX"),
        "FILLER_CUT_3": at("yolt_fill_2", 1, 2, "MX"),
        "FILLER_CUT_1": at("yolt_fill_4", 1, 4, "MX"),
        kept: at("yolt_fill_8", 2, 0, "R0"),
    }


def test_no_filler_placed_twice_stops(tmp_path):
    fill = run_case("none_twice", tmp_path)
    assert fill.code != 0
    assert "fill: yolt_fill_4 is unused and no filler placed twice can be cut into it" in fill.text
    assert sorted(fill.placed.values()) == [
        at("yolt_fill_1", 0, 15, "R0"), at("yolt_fill_2", 0, 9, "R0"),
        at("yolt_fill_2", 0, 12, "R0"), at("yolt_fill_8", 0, 0, "R0"),
    ]
    assert fill.filled == {}
    assert not any("cut into" in message for message in fill.messages)


def test_every_size_present_cuts_nothing(tmp_path):
    fill = run_passing("every_size", tmp_path)
    assert sorted(fill.placed.values()) == [
        at("yolt_fill_1", 0, 17, "R0"), at("yolt_fill_2", 0, 14, "R0"),
        at("yolt_fill_4", 0, 9, "R0"), at("yolt_fill_8", 0, 0, "R0"),
    ]
    assert fill.filled == fill.placed
    assert fill.messages == ["fill: yolt_fill_8 1, yolt_fill_4 1, yolt_fill_2 1, yolt_fill_1 1"]


# blocks other than the test macro

def test_only_the_test_macro_places_every_size():
    assert re.search(r"^set fill_every_size 1$", (ROOT / "flow/yolt_macro.tcl").read_text(), re.M)
    assert "fill_every_size" not in (ROOT / "flow/yolt_central.tcl").read_text()
    assert "set fill_every_size 0\n" in (ROOT / "flow/block.tcl").read_text()


def test_block_may_leave_a_size_unused(tmp_path):
    (tmp_path / "macro").mkdir()
    (tmp_path / "block").mkdir()
    macro = run_case("none_twice", tmp_path / "macro")
    block = run_passing("none_twice_block", tmp_path / "block")
    assert macro.code != 0
    assert block.placed == macro.placed
    assert block.filled == block.placed
    assert block.messages == ["fill: yolt_fill_8 1, yolt_fill_4 0, yolt_fill_2 2, yolt_fill_1 1"]


def test_garbled_setting_stops(tmp_path):
    fill = run_case("garbled_setting", tmp_path)
    assert fill.code != 0
    assert "fill: fill_every_size is 'maybe', not a boolean" in fill.text
    assert fill.placed == {} and fill.filled == {}
