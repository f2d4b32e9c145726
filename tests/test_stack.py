import klayout.db as db
import pytest

from yolt import stack
from yolt import template as t
from yolt.cells import yolt_buf_2, yolt_th22_1, yolt_th23_1, yolt_th34w2_1
from yolt.pcells import LayoutError
from yolt.stack import Fet

INVERTER_N = [Fet("A", "Y", "VGND")]
INVERTER_P = [Fet("A", "Y", "VPWR")]
TH22_N = [Fet("B", "n1", "VGND"), Fet("A", "Z", "n1"), Fet("Y", "Z", "n2"), Fet("A", "n2", "VGND"), Fet("B", "n2", "VGND"),
          Fet("Z", "Y", "VGND")]
TH22_P = [Fet("B", "p1", "VPWR"), Fet("A", "Z", "p1"), Fet("Y", "Z", "p2"), Fet("A", "p2", "VPWR"), Fet("B", "p2", "VPWR"),
          Fet("Z", "Y", "VPWR")]


def test_th22_needs_no_break():
    plan = stack.orders(TH22_N, TH22_P, "Z")[0]
    assert plan.breaks == 0
    assert plan.gates[0] == "Z"
    assert sorted(plan.gates) == sorted(fet.gate for fet in TH22_N)


def test_strips_with_other_gates_are_refused():
    with pytest.raises(LayoutError, match="same gates"):
        stack.orders(TH22_N, TH22_P[:-1] + [Fet("A", "Y", "VPWR")], "Z")


def test_placement_fills_whole_sites():
    placement = stack.place(stack.orders(TH22_N, TH22_P, "Z")[0], {"A", "B", "Y"})
    assert [x for x, _ in placement.gates] == [480 * (n + 1) for n in range(6)]
    assert placement.width == 7 * t.SITE_WIDTH


def test_break_takes_two_sites():
    plan = stack.Plan(["A", "B"], [("Y", "VGND"), ("Y", "VGND")], [("Y", "n"), ("n", "VPWR")])
    placement = stack.place(plan, {"A", "B", "Y"})
    assert [x for x, _ in placement.gates] == [480, 480 + 960]
    assert sorted(column.x for column in placement.columns if column.side == "n") == [265, 695, 1225, 1655]


def test_band_rows():
    assert stack.Band(t.PFET_WIDTH).rows == t.POLY_ROWS
    assert stack.Band(t.NARROW_PFET_WIDTH).rows == t.POLY_ROWS + (t.HIGH_POLY_ROW,)
    for row, y, kind in stack.Band(t.NARROW_PFET_WIDTH).access():
        assert y in t.met1_tracks() or y == 555


# A one-gate cell has no contact column on a vertical track, so each pin reaches a track along its row.
def test_inverter_network_is_drawn_with_its_pins():
    layout = db.Layout()
    cell, width = stack.build(layout, "probe_inverter", INVERTER_N, INVERTER_P, ["A"], first="A")
    texts = {shape.text_string for index in layout.layer_indexes() for shape in cell.shapes(index).each() if shape.is_text()}
    assert width == 2 * t.SITE_WIDTH
    assert {"A", "Y", "VPWR", "VGND"} <= texts


# Routed first, Z rises through every row at x = 0.265 um and then along a row, which leaves the A gate at 0.48 um no
# row for its pad, though no single step does. The router names that gate, fixes its pad and routes Z again.
def test_net_that_starves_a_gate_over_several_steps_routes_again():
    band = stack.Band(t.PFET_WIDTH)
    plan = stack.orders(yolt_buf_2.NFETS, yolt_buf_2.PFETS, "A")[0]
    placement = stack.place(plan, {"A", "X"})
    assert placement.gates[0] == (480, "A")
    nets = {net: stack.terminals_of(placement, net, band) for net in ("A", "X", "Z")}
    grid = stack.route(placement, nets, ["Z", "X", "A"], pins=["A", "X"], band=band)
    assert sorted(grid.pads) == [480, 960, 1440]
    assert set(grid.reserved) == {"A", "X"}


def test_no_gate_order_is_an_error():
    with pytest.raises(stack.RoutingError, match="no gate order"):
        stack.build(db.Layout(), "probe_none", TH22_N, TH22_P, ["A", "B"], plans=0)


def test_generated_th23_keeps_its_width():
    layout = db.Layout()
    cell = yolt_th23_1.build(layout)
    boundary = db.Region(cell.shapes(layout.layer(235, 4))).bbox()
    assert boundary.width() == 12 * t.SITE_WIDTH
    assert yolt_th22_1.WIDTH == 7 * t.SITE_WIDTH


def test_th23_routes_within_its_count_of_tries_and_not_one_below():
    yolt_th23 = (yolt_th23_1.NFETS, yolt_th23_1.PFETS, yolt_th23_1.INPUTS)
    cell, width = stack.build(db.Layout(), "probe_th23", *yolt_th23, limit=64)
    assert width == 12 * t.SITE_WIDTH
    with pytest.raises(stack.RoutingError, match="probe_th23: no gate order could be wired after 63 failed"):
        stack.build(db.Layout(), "probe_th23", *yolt_th23, limit=63)


def refused(name, nfets, pfets):
    with pytest.raises(stack.RoutingError) as error:
        stack.build(db.Layout(), name, nfets, pfets, yolt_th34w2_1.INPUTS, p_width=t.NARROW_PFET_WIDTH)
    assert f"after {stack.ROUTING_TRIES} failed routing tries" in str(error.value)
    assert str(error.value).startswith(f"{name}:")
    assert f"net {error.value.net} failed most" in str(error.value)
    return error.value


# The GOTO NULL pfet gated by D with its p3 end moved to u leaves p3 a dead end, and no gate order of this network can
# be wired.
def test_network_that_cannot_be_wired_fails_within_its_count():
    pfets = [Fet("D", "u", "Z") if fet == Fet("D", "p3", "Z") else fet for fet in yolt_th34w2_1.PFETS]
    error = refused("probe_th34w2_dead_end", yolt_th34w2_1.NFETS, pfets)
    assert error.net in {fet.gate for fet in pfets} | {fet.one for fet in pfets} | {fet.other for fet in pfets}


# The nfet gated by C with its VGND end moved to m2, in GOTO DATA (on k) or in HOLD DATA (on h). No gate order of
# either network can be wired.
@pytest.mark.parametrize("end", [pytest.param("k", id="goto_data"), pytest.param("h", id="hold_data")])
def test_th34w2_with_c_moved_to_m2_fails_within_its_count(end):
    nfets = [Fet("C", end, "m2") if fet == Fet("C", end, "VGND") else fet for fet in yolt_th34w2_1.NFETS]
    assert nfets != yolt_th34w2_1.NFETS
    error = refused(f"probe_th34w2_c_{end}_m2", nfets, yolt_th34w2_1.PFETS)
    assert error.net in {net for fet in nfets + yolt_th34w2_1.PFETS for net in (fet.gate, fet.one, fet.other)}
