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


TH22D = logic.GATES["yolt_th22d_1"]
TH33 = logic.GATES["yolt_th33_1"]


def test_th22d_rst_asserts_from_every_held_low_state():
    arcs = logic.arcs(TH22D)[("RST", 1)]
    assert sorted(arc.start.vector for arc in arcs) == [(0, 0, 0), (0, 1, 0), (1, 0, 0)]
    assert {arc.start.output for arc in arcs} == {0}
    assert {arc.sense for arc in arcs} == {"positive_unate"}


def test_th22d_rst_releases_only_at_null_inputs():
    arcs = logic.arcs(TH22D)[("RST", 0)]
    assert [(arc.start.vector, arc.start.output) for arc in arcs] == [((0, 0, 1), 1)]
    assert arcs[0].sense == "positive_unate"


def test_th22d_data_arcs_need_rst_low():
    for (pin, _), arcs in logic.arcs(TH22D).items():
        if pin != "RST":
            assert all(arc.start.vector[2] == 0 for arc in arcs)


def test_th22d_reset_pulls_the_state_node():
    for vector in ((0, 0, 1), (1, 0, 1), (0, 1, 1), (1, 1, 1)):
        assert TH22D.next(vector, 0) == 1
        assert TH22D.state_node(vector, 1) == 0
    assert TH22D.state_node((0, 0, 0), 0) == 1
    assert TH22D.state_node((1, 0, 0), 1) == 0


def test_th22d_statetable():
    # written out from the gate's definition
    assert TH22D.rows() == [("L L L", "L"), ("L L H", "H"), ("L H L", "N"), ("L H H", "H"),
                            ("H L L", "N"), ("H L H", "H"), ("H H L", "H"), ("H H H", "H")]


def test_th33_needs_all_three_and_releases_at_none():
    for vector in ((1, 1, 0), (1, 0, 1), (0, 1, 1), (1, 0, 0), (0, 0, 1)):
        assert TH33.next(vector, 0) == 0 and TH33.next(vector, 1) == 1
    assert TH33.next((1, 1, 1), 0) == 1 and TH33.next((0, 0, 0), 1) == 0


def test_forced_side_state_is_measured_from_its_operating_point():
    for gate, release in ((TH22D, (0, 0, 1)), (TH22N, (1, 1, 1))):
        firsts = [sequence.measured.get(1) for sequence in logic.sequences(gate) if sequence.vectors[0] == release]
        assert any(arc and arc.pin == "RST" and arc.start.vector == release for arc in firsts)


def test_held_side_states_keep_the_walk_from_the_forced_start():
    for sequence in logic.sequences(TH23):
        assert sequence.vectors[0] == (0, 0, 0)


def test_combinational_cell_keeps_its_quiet_toggles_first():
    sequence = logic.sequences(logic.GATES["yolt_th12_1"])[0]
    assert sequence.vectors[:4] == [(0, 0), (0, 1), (1, 1), (0, 1)]
    assert sorted(sequence.quiet) == [2, 3]
