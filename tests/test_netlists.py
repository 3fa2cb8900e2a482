from pathlib import Path

import pytest

from jacora import spice

# ngspice 45 renames a VDD node that stands about 100 nodes into a line.
LATEST_SUPPLY_TOKEN = 60
FILES = sorted(Path("spice").glob("*.spice")) + sorted(Path("benches").glob("*.sp"))


@pytest.mark.parametrize("path", FILES, ids=str)
def test_supply_early_in_long_lines(path):
    for line in spice.logical_lines(path.read_text()):
        tokens = line.split()
        if not tokens or tokens[0][0].lower() not in "x." or "vdd" not in map(str.lower, tokens):
            continue
        position = [token.lower() for token in tokens].index("vdd")
        assert position <= LATEST_SUPPLY_TOKEN, f"{path}: VDD is token {position} of {tokens[0]}"

