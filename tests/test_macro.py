import re

import pytest

from yolt import macro


def test_instance_named_as_net_fails():
    module = macro.Module("clash", ["a"], ["y"], [])
    module.add("y", "yolt_inv_1", A="a", Y="y")
    with pytest.raises(ValueError, match="instances named as nets: y"):
        module.verilog()


def test_instance_named_apart_from_nets():
    module = macro.Module("apart", ["a"], ["y"], [])
    module.add("inverter", "yolt_inv_1", A="a", Y="y")
    assert "  yolt_inv_1 inverter (.A(a), .Y(y));" in module.verilog().splitlines()


# An edge 10 * 2**k times the half period asks for k toggles.
@pytest.mark.parametrize("toggles", [5, 9])
def test_macro_names_apart_at_any_divider(toggles):
    figures = {("ss", "yolt_inv_4_edge"): 2.0 ** toggles * 1e-4, ("ss", "ring_rail_half_period"): 1e-3}
    module = macro.macro(figures)
    sets = [instance for instance in module.instances if re.fullmatch(r"ring_divide_stage\d+_set", instance.name)]
    assert len(sets) == toggles
    module.verilog()
