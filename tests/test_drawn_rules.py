from pathlib import Path

from jacora import rules

ARRAY = Path("build/gds/jacora_array.gds")


# Signoff's command benches must read a netlist, which a geometry script
# has none of, so the drawn array is held to our own two rules here.
def test_drawn_array_meets_lub_and_wide_metal_space():
    dbu, shapes = rules.read_cell(ARRAY, "jacora_array")
    violations, worst = rules.latchup(dbu, shapes)
    assert violations == 0
    assert 0 < worst < rules.TIE_REACH
    assert rules.wide_space(dbu, shapes) == {layer: 0 for layer, *_ in rules.WIDE_SPACE}
