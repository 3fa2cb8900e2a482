import numpy as np
import pytest

from jacora.selftest import SelfTestError, logic_level, operations, result

VDD = 1.2
PERIOD = 20e-9


def clocked(cycles, pins):
    """Vectors of a run with rising clock edges at 20, 40, ... ns, each pin given a level a cycle."""
    time = np.arange(0, (cycles + 1) * PERIOD + 1e-9, 0.1e-9)
    vectors = {"time": time}
    phase = (time % PERIOD) / PERIOD
    vectors["v(clk)"] = np.where((phase < 0.5) & (time >= PERIOD), VDD, 0.0)
    for name, levels in pins.items():
        wave = np.zeros_like(time)
        for cycle, level in enumerate(levels):
            # valid from mid-cycle before the edge of cycle + 1 to mid-cycle after it
            inside = (time >= (cycle + 0.5) * PERIOD) & (time < (cycle + 1.5) * PERIOD)
            wave[inside] = level * VDD
        vectors[f"v({name})"] = wave
    return vectors


def test_operations_are_read_from_the_pins_before_each_edge():
    pins = {"mem_en": [1, 0, 1], "mem_we": [1, 1, 0], "mem_a0": [1, 0, 0], "mem_a1": [0, 0, 1],
            "mem_a2": [0, 0, 0], "mem_a3": [1, 0, 1], "mem_d0": [1, 0, 0]}
    taken = operations(clocked(3, pins), VDD)
    assert taken == [(True, 9, 1), (False, 10, 0)]


def test_result_is_read_at_the_end():
    pins = {"test_done": [0, 1], "test_pass": [0, 0], "fail_addr0": [0, 0], "fail_addr1": [1, 1],
            "fail_addr2": [0, 0], "fail_addr3": [1, 1]}
    vectors = clocked(2, pins)
    vectors["time"] = vectors["time"][vectors["time"] < 2.2 * PERIOD]
    for name in pins:
        vectors[f"v({name})"] = vectors[f"v({name})"][:vectors["time"].size]
    assert result(vectors, VDD) == (1, 0, 10)


def test_a_level_between_the_rails_fails():
    with pytest.raises(SelfTestError):
        logic_level(0.6, VDD, "test_pass")
    assert logic_level(1.0, VDD, "x") == 1 and logic_level(0.1, VDD, "x") == 0


def test_a_missing_pin_fails():
    vectors = clocked(2, {"mem_en": [1, 1]})
    with pytest.raises(SelfTestError):
        operations(vectors, VDD)
