from pathlib import Path

import pytest

from yolt import period
from yolt.period import Library, PeriodError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
SLEWS, LOADS = (10.0, 20.0), (1.0, 2.0)

# Every delay table is base + per_slew * slew + per_load * load, in ns, so that interpolation gives it exactly.
TH22_ARCS = {"rise": (100.0, 1.0, 10.0), "fall": (90.0, 3.0, 10.0)}
TH22D_ARCS = {"rise": (140.0, 1.0, 10.0), "fall": (130.0, 3.0, 10.0)}
CELLS = {
    "yolt_th22n_1": ({"A": 3.0, "B": 3.5, "RST": 1.5}, {("B", edge): arc for edge, arc in TH22_ARCS.items()}
                     | {("A", edge): (80.0, 1.0, 10.0) for edge in ("rise", "fall")}
                     | {("RST", edge): (50.0, 0.0, 0.0) for edge in ("rise", "fall")}),
    "yolt_th22d_1": ({"A": 3.0, "B": 3.5, "RST": 1.5}, {("B", edge): arc for edge, arc in TH22D_ARCS.items()}
                     | {("A", edge): (80.0, 1.0, 10.0) for edge in ("rise", "fall")}
                     | {("RST", edge): (50.0, 0.0, 0.0) for edge in ("rise", "fall")}),
    "yolt_th12_1": ({"A": 2.0, "B": 2.0}, {("A", "rise"): (30.0, 1.0, 0), ("A", "fall"): (20.0, 0.5, 0),
                                          ("B", "rise"): (35.0, 1.0, 0), ("B", "fall"): (25.0, 0.5, 0)}),
    "yolt_inv_1": ({"A": 1.0}, {("A", "rise"): (10.0, 1.0, 0), ("A", "fall"): (5.0, 2.0, 0)}),
    "yolt_th23_1": ({"A": 4.0, "B": 4.0, "C": 4.0}, {("A", "rise"): (50.0, 1.0, 2.0), ("A", "fall"): (40.0, 1.0, 2.0),
                                                    ("B", "rise"): (55.0, 1.0, 2.0), ("B", "fall"): (38.0, 1.0, 2.0),
                                                    ("C", "rise"): (60.0, 0, 0), ("C", "fall"): (60.0, 0, 0)}),
}


def table(arc):
    base, per_slew, per_load = arc
    return ", ".join(f'"{", ".join(f"{base + per_slew * s + per_load * c:g}" for c in LOADS)}"' for s in SLEWS)


def liberty_text(cells=CELLS):
    lines = ["library (synthetic) {", "  lu_table_template (delay_grid) {", f'    index_1 ("{SLEWS[0]:g}, {SLEWS[1]:g}") ;',
             f'    index_2 ("{LOADS[0]:g}, {LOADS[1]:g}") ;', "  }"]
    for name, (inputs, arcs) in cells.items():
        lines.append(f"  cell ({name}) {{")
        for pin, capacitance in inputs.items():
            lines += [f"    pin ({pin}) {{", "      direction : input ;", f"      capacitance : {capacitance:g} ;", "    }"]
        lines += ["    pin (Y) {", "      direction : output ;"]
        for pin in inputs:
            lines += ["      timing () {", f'        related_pin : "{pin}" ;', "        timing_type : combinational ;"]
            for edge in ("rise", "fall"):
                values = table(arcs[pin, edge])
                lines += [f"        cell_{edge} (delay_grid) {{", f"          values ({values}) ;", "        }",
                          f"        {edge}_transition (delay_grid) {{", f"          values ({values}) ;", "        }"]
            lines.append("      }")
        lines += ["    }", "  }"]
    return "\n".join(lines + ["}", ""])


@pytest.fixture
def library(tmp_path):
    path = tmp_path / "synthetic.lib"
    path.write_text(liberty_text())
    return Library(path)


# interpolation

def test_interpolation_gives_the_table_at_its_points():
    rows = [[1.0, 2.0], [3.0, 5.0]]
    assert period.interpolate(SLEWS, LOADS, rows, 20.0, 1.0) == 3.0
    assert period.interpolate(SLEWS, LOADS, rows, 10.0, 2.0) == 2.0


def test_interpolation_between_and_past_the_points():
    rows = [[1.0, 2.0], [3.0, 5.0]]
    # Halfway in both: the mean of the four corners
    assert period.interpolate(SLEWS, LOADS, rows, 15.0, 1.5) == pytest.approx(2.75)
    # Past the last slew by one step: the slew's slope carries on, 3 + (3 - 1) at the first load
    assert period.interpolate(SLEWS, LOADS, rows, 30.0, 1.0) == pytest.approx(5.0)
    # Below the first load by one step: 1 - (2 - 1) at the first slew
    assert period.interpolate(SLEWS, LOADS, rows, 10.0, 0.0) == pytest.approx(0.0)


def test_interpolation_on_a_wider_grid_picks_the_bracketing_points():
    slews, loads = (1.0, 3.0, 9.0), (1.0, 4.0)
    rows = [[1.0, 1.0], [3.0, 3.0], [4.0, 4.0]]
    assert period.interpolate(slews, loads, rows, 6.0, 1.0) == pytest.approx(3.5)
    assert period.interpolate(slews, loads, rows, 2.0, 1.0) == pytest.approx(2.0)


# the slowest arc

@pytest.mark.parametrize("candidates, expected", [([(2.0, "A"), (3.0, "B")], (3.0, "B")),
                                                  ([(3.0, "A"), (2.0, "B")], (3.0, "A")),
                                                  ([(3.0, "A"), (3.0, "B")], (3.0, "A"))])
def test_worst_arc_is_the_slowest(candidates, expected):
    assert period.worst(candidates) == expected


def test_worst_of_no_arc_fails():
    with pytest.raises(PeriodError):
        period.worst([])


def test_library_delay_follows_its_table(library):
    assert library.delay("yolt_th22n_1", "B", "fall", 12.0, 1.5) == pytest.approx(90 + 3 * 12 + 10 * 1.5)
    assert library.capacitance("yolt_th22n_1", "B") == 3.5


# ring sum against a hand sum

RING_CELLS = {f"ring_stage{s}_rail{k}": "yolt_th22n_1" for s in range(3) for k in (0, 1)} | {
    "ring_stage0_rail1": "yolt_th22d_1"} | {f"ring_stage{s}_complete": "yolt_th12_1" for s in range(3)} | {
    f"ring_stage{s}_request": "yolt_inv_1" for s in range(3)}
RING_LOADS = {f"ring{s}_{net}": 1.0 for s in range(3) for net in ("rail0", "rail1", "complete", "request")}


def request_slew(net, edge):
    slews = {"request": (4.0, 2.0), "complete": (6.0, 3.0), "rail0": (8.0, 4.0), "rail1": (8.0, 4.0)}[net.split("_")[-1]]
    return slews[0] if edge == "rise" else slews[1]


def test_ring_sum_by_hand(library):
    total, steps = period.ring_sum(library, RING_CELLS, RING_LOADS, request_slew)
    # Each stage: the slower TH12 pin, B, rises in 35 + 8 = 43 ns after a rail's 8 ns rise and falls in
    # 25 + 0.5 * 4 = 27 ns after its 4 ns fall. INV falls in 5 + 2 * 6 = 17 ns after the completion's 6 ns rise and
    # rises in 10 + 3 = 13 ns after its 3 ns fall.
    # The rail of the stage before takes its B arc at 1 fF, rising with the request's 4 ns slew and falling with 2 ns:
    # TH22N rises in 100 + 4 + 10 = 114 and falls in 90 + 3 * 2 + 10 = 106 ns, TH22D in 154 and 146 ns. Stage 0 has
    # the TH22D on rail 1, which is the slower.
    assert total == pytest.approx(3 * (43 + 27 + 17 + 13) + (114 + 106) + (154 + 146) + (114 + 106))
    assert len(steps) == 18
    assert ("ring_stage0_rail1 B", "rise", pytest.approx(154.0)) in steps


def test_ring_sum_with_slews_swapped_differs(library):
    def swapped(net, edge):
        return request_slew(net, period.OPPOSITE[edge])

    right, _ = period.ring_sum(library, RING_CELLS, RING_LOADS, request_slew)
    wrong, _ = period.ring_sum(library, RING_CELLS, RING_LOADS, swapped)
    # With every net's rise and fall slews exchanged, each stage's TH22 pair takes 4 ns more, its TH12 pair 2 ns less
    # and its INV pair 3 ns less.
    assert wrong == pytest.approx(right + 3 * (4 - 2 - 3))


def test_chain_sum_by_hand(library):
    cells = {f"chain_stage{k}": "yolt_th23_1" for k in range(32)}
    loads = {f"chain{k}": 8.0 for k in range(32)}
    # B is the slower pin on the rise, 55 + 20 + 2 * 8 = 91 ns, after a first stage at 55 + 5 + 16 = 76 ns.
    assert period.chain_sum(library, cells, loads, "rise", 5.0, 20.0) == pytest.approx(76 + 31 * 91)
    # A is the slower on the fall, 40 + 20 + 16 = 76 ns, after 40 + 5 + 16 = 61 ns.
    assert period.chain_sum(library, cells, loads, "fall", 5.0, 20.0) == pytest.approx(61 + 31 * 76)


def test_net_loads_add_wire_and_pins(library):
    block = ({"one": "yolt_inv_1", "two": "yolt_th12_1"}, {"one": {"A": "n1", "Y": "n2"}, "two": {"A": "n2", "B": "n2", "Y": "n3"}},
             ["n1"], ["n3"])
    loads = period.net_loads(block, {"n1": 1e-15, "n2": 2.5e-15, "n3": 0.0}, library)
    assert loads == {"n1": pytest.approx(2.0), "n2": pytest.approx(6.5), "n3": pytest.approx(0.0)}


def test_net_without_wire_fails(library):
    block = ({"one": "yolt_inv_1"}, {"one": {"A": "n1", "Y": "n2"}}, ["n1"], ["n2"])
    with pytest.raises(PeriodError, match="no net n1"):
        period.net_loads(block, {"n2": 1e-15}, library)


# Liberty and bench log inputs

def test_missing_liberty_fails(tmp_path):
    with pytest.raises(PeriodError, match="no Liberty file"):
        Library(tmp_path / "absent.lib")


def test_liberty_cut_short_fails(tmp_path):
    path = tmp_path / "cut.lib"
    path.write_text(liberty_text()[:1500])
    with pytest.raises(PeriodError):
        Library(path).delay("yolt_th12_1", "A", "rise", 10.0, 1.0)


def test_liberty_table_of_the_wrong_size_fails(tmp_path):
    path = tmp_path / "short.lib"
    path.write_text(liberty_text().replace('values ("40, 40", "50, 50")', 'values ("40, 40")', 1))
    with pytest.raises(PeriodError, match="does not fit"):
        Library(path).delay("yolt_th12_1", "A", "rise", 10.0, 1.0)


def test_bench_log_is_read(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("stages_alternating = 3\nperiod_us = 4.74733\n")
    assert period.read_figures(path) == {"stages_alternating": 3.0, "period_us": 4.74733}


def test_missing_bench_log_fails(tmp_path):
    with pytest.raises(PeriodError, match="no bench log"):
        period.read_figures(tmp_path / "post.log")


def test_garbled_bench_log_fails():
    with pytest.raises(PeriodError, match="cannot read"):
        period.read_figures(CASES / "period_garbled_post.txt")


def test_figure_absent_from_a_log_fails():
    with pytest.raises(PeriodError, match="no figure period_us"):
        period.figure({"stages_alternating": 3.0}, "period_us", "post.log")


# misses against the pending list

def rows(measured):
    return [("tt", "ring period", measured, 1.0), ("ss", "chain rise", 1.0, 1.0)]


@pytest.mark.parametrize("measured, missed", [(1.2001, True), (1.1999, False), (0.7999, True), (0.8001, False)])
def test_miss_just_past_the_limit(measured, missed):
    assert period.misses(rows(measured)) == (["miss:ring_period:tt"] if missed else [])


def test_chain_miss_names_its_edge():
    assert period.misses([("ss", "chain fall", 2.0, 1.0)]) == ["miss:chain_delay:ss:fall"]


def test_unlisted_miss_is_a_complaint(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# open items\nbrief:study:vmin   make vmin\n")
    assert period.check(rows(1.5), pending) == ["miss:ring_period:tt is a miss that signoff/pending does not list"]


def test_listed_row_that_no_longer_misses_is_a_complaint(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("miss:ring_period:tt   ring 30% slow\n")
    assert period.check(rows(1.0), pending) == ["miss:ring_period:tt is listed in signoff/pending but no longer misses"]


def test_listed_miss_is_no_complaint(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("miss:ring_period:tt   ring 50% slow\n")
    assert period.check(rows(1.5), pending) == []


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(PeriodError, match="no pending list"):
        period.check(rows(1.0), tmp_path / "pending")
