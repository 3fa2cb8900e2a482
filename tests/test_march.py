import pytest

from jacora import march
from jacora.march import ONES, Fault, Macro, Memory

ZEROS = [0] * march.WORDS
ALL_ONES = [ONES] * march.WORDS


# MARCH C- SEQUENCE
def test_march_has_160_operations_10_a_word():
    operations = march.march_c_minus()
    assert len(operations) == 160
    for word in range(16):
        assert sum(1 for operation in operations if operation.word == word) == 10


def test_elements_in_order_with_their_directions():
    operations = march.march_c_minus()
    shape = [
        (0, [("write", 0)], range(16)),
        (1, [("read", 0), ("write", ONES)], range(16)),
        (2, [("read", ONES), ("write", 0)], range(16)),
        (3, [("read", 0), ("write", ONES)], range(15, -1, -1)),
        (4, [("read", ONES), ("write", 0)], range(15, -1, -1)),
        (5, [("read", 0)], range(16)),
    ]
    expected = [(element, kind, word, data) for element, steps, order in shape
                for word in order for kind, data in steps]
    assert [(op.element, op.kind, op.word, op.data) for op in operations] == expected


def test_descending_elements_start_at_the_top_word():
    operations = march.march_c_minus()
    assert operations[80][:3] == ("read", 15, 0)
    assert operations[112][:3] == ("read", 15, ONES)
    assert operations[144][:3] == ("read", 0, 0)


# REFERENCE OUTCOMES, WORKED BY HAND
def test_fault_free_run_passes():
    assert march.reference(march.random_contents(7)) == (True, 0, None)


def test_stuck_at_1_fails_at_the_first_r0():
    # element 1 reads word 3 at operation 16 + 2 * 3
    assert march.reference(ZEROS, Fault("stuck-at-1", 3, 5)) == (False, 3, 22)


def test_stuck_at_0_fails_at_the_first_r1():
    # element 2 reads word 9 at operation 48 + 2 * 9
    assert march.reference(ALL_ONES, Fault("stuck-at-0", 9, 0)) == (False, 9, 66)


def test_rising_transition_fails_at_the_first_r1():
    assert march.reference(ZEROS, Fault("rising transition", 4, 2)) == (False, 4, 56)


def test_falling_transition_fails_in_the_descending_r0():
    # from zeros the first w0 changes nothing, so the failed w0 of element 2
    # is read by element 3, which reaches word 7 after words 15 to 8
    assert march.reference(ZEROS, Fault("falling transition", 7, 1)) == (False, 7, 96)


def test_falling_transition_onto_stored_ones_fails_at_the_first_r0():
    assert march.reference(ALL_ONES, Fault("falling transition", 7, 1)) == (False, 7, 30)


def test_every_single_cell_fault_is_detected():
    faults = march.every_fault()
    assert len(faults) == 4 * 16 * 16
    for index, fault in enumerate(faults):
        outcome = march.reference(march.random_contents(index), fault)
        assert not outcome.test_pass and outcome.fail_addr == fault.word


# MEMORY FAULTS
def written(fault, start, *writes, word=5):
    memory = Memory([start] * 16, fault)
    for data in writes:
        memory.write(word, data)
    return memory.read(word)


def test_stuck_at_0_holds_its_bit_low():
    fault = Fault("stuck-at-0", 5, 3)
    assert written(fault, ONES) == ONES & ~0x8
    assert written(fault, 0, ONES) == ONES & ~0x8
    assert written(fault, 0, ONES, word=6) == ONES


def test_stuck_at_1_holds_its_bit_high():
    fault = Fault("stuck-at-1", 5, 15)
    assert written(fault, 0) == 0x8000
    assert written(fault, ONES, 0) == 0x8000
    assert written(fault, ONES, 0, word=4) == 0


def test_rising_transition_keeps_a_stored_zero():
    fault = Fault("rising transition", 5, 0)
    assert written(fault, 0, ONES) == ONES - 1
    assert written(fault, ONES, 0, ONES) == ONES - 1
    assert written(fault, ONES, ONES) == ONES
    assert written(fault, 0, ONES, word=2) == ONES


def test_falling_transition_keeps_a_stored_one():
    fault = Fault("falling transition", 5, 0)
    assert written(fault, ONES, 0) == 1
    assert written(fault, 0, ONES, 0) == 1
    assert written(fault, 0, 0) == 0
    assert written(fault, ONES, 0, word=2) == 0


def test_unknown_fault_kind_fails():
    with pytest.raises(ValueError, match="unknown fault kind"):
        Memory(ZEROS, Fault("bridging", 0, 0))


# CLOCKED MODEL
def test_q_follows_a_read_after_the_access_time():
    macro = Macro([0x1234] * 16, q=0xBEEF)
    assert macro.rising_edge(10.0, en=1, we=0, a=2, d=0) == 0x1234
    assert macro.q(10.0 + march.ACCESS_NS - 0.01) == 0xBEEF
    assert macro.q(10.0 + march.ACCESS_NS) == 0x1234


def test_q_holds_through_writes_and_idle_cycles():
    macro = Macro(ZEROS, q=0)
    macro.rising_edge(10.0, en=1, we=1, a=4, d=0xA5A5)
    assert macro.rising_edge(30.0, en=1, we=0, a=4, d=0) == 0xA5A5
    assert macro.rising_edge(50.0, en=1, we=1, a=4, d=0x5A5A) is None
    assert macro.rising_edge(70.0, en=0, we=0, a=4, d=0) is None
    assert macro.q(89.0) == 0xA5A5
    assert macro.rising_edge(90.0, en=1, we=0, a=4, d=0) == 0x5A5A
    assert macro.q(91.0) == 0xA5A5
    assert macro.q(92.0) == 0x5A5A


def test_idle_edge_writes_nothing():
    macro = Macro(ZEROS)
    macro.rising_edge(10.0, en=0, we=1, a=1, d=ONES)
    assert macro.memory.read(1) == 0


def test_model_reads_through_its_fault():
    macro = Macro(ZEROS, Fault("stuck-at-1", 2, 4))
    assert macro.rising_edge(10.0, en=1, we=0, a=2, d=0) == 0x10


# SEQUENCE CHECK
def samples(operations):
    return [march.pins(operation) for operation in operations]


def test_sequence_of_march_c_minus_matches():
    reference = march.march_c_minus()
    assert march.sequence_errors(samples(reference), reference) == []


def test_read_data_pins_are_not_compared():
    assert march.pins(march.Operation("read", 3, ONES, 2)) == ("read", 3, None)
    assert march.pins(march.Operation("write", 3, ONES, 1)) == ("write", 3, ONES)


def test_skipped_read_is_caught():
    reference = march.march_c_minus()
    seen = samples(reference)
    del seen[80]
    errors = march.sequence_errors(seen, reference)
    assert errors[0] == "159 operations, expected 160"
    assert "9 on word 15" in errors[1]
    assert errors[2] == "operation 80 was write of 0xffff to word 15, expected read of word 15"


def test_wrong_direction_is_caught_with_the_same_count():
    reference = march.march_c_minus()
    seen = samples(reference)
    seen[80:112] = [(kind, 15 - word, data) for kind, word, data in seen[80:112]]
    assert march.sequence_errors(seen, reference) == ["operation 80 was read of word 0, expected read of word 15"]


def test_wrong_write_data_is_caught():
    reference = march.march_c_minus()
    seen = samples(reference)
    seen[17] = ("write", 0, 0)
    assert march.sequence_errors(seen, reference) == [
        "operation 17 was write of 0x0000 to word 0, expected write of 0xffff to word 0"]
