from yolt import logic

TH22N = logic.GATES["yolt_th22n_1"]
TH23 = logic.GATES["yolt_th23_1"]


def test_rst_asserts_from_every_held_high_state():
    arcs = logic.arcs(TH22N)[("RST", 0)]
    assert sorted(arc.start.vector for arc in arcs) == [(0, 1, 0), (1, 0, 0), (1, 1, 0)]
    assert {arc.sense for arc in arcs} == {"negative_unate"}


def test_rst_releases_only_from_data():
    arcs = logic.arcs(TH22N)[("RST", 1)]
    assert [(arc.start.vector, arc.start.output) for arc in arcs] == [((1, 1, 1), 0)]
    assert arcs[0].sense == "negative_unate"


def test_data_arcs_need_rst_low():
    for (pin, _), arcs in logic.arcs(TH22N).items():
        if pin != "RST":
            assert all(arc.start.vector[2] == 0 for arc in arcs)


def test_slowest_rst_state_in_either_order():
    arcs = logic.arcs(TH22N)[("RST", 0)]
    delays = [3e-6, 9e-6, 5e-6]
    forward = logic.slowest(zip(delays, arcs))
    backward = logic.slowest(reversed(list(zip(delays, arcs))))
    assert forward[1] is backward[1] is arcs[1]


def test_th23_holds_with_one_input_high():
    for vector in ((1, 0, 0), (0, 1, 0), (0, 0, 1)):
        assert TH23.next(vector, 0) == 0 and TH23.next(vector, 1) == 1
    assert TH23.next((1, 1, 0), 0) == 1 and TH23.next((0, 0, 0), 1) == 0


def test_weighted_input_counts_twice():
    gate = logic.GATES["yolt_th34w2_1"]
    assert gate.next((1, 1, 0, 0), 0) == 1
    assert gate.next((0, 1, 1, 0), 0) == 0
    assert gate.next((0, 1, 1, 1), 0) == 1
    assert gate.next((1, 0, 0, 0), 1) == 1
