import random
from typing import NamedTuple

WORDS = 16
BITS = 16
ONES = (1 << BITS) - 1
ACCESS_NS = 2.0             # model's clock to Q, inside the 6 ns read access
SEED = 1849

# MARCH C- ELEMENTS
# direction, then (kind, background) of each operation on a word
ELEMENTS = (
    ("up", (("write", 0),)),
    ("up", (("read", 0), ("write", 1))),
    ("up", (("read", 1), ("write", 0))),
    ("down", (("read", 0), ("write", 1))),
    ("down", (("read", 1), ("write", 0))),
    ("up", (("read", 0),)),
)

FAULT_KINDS = ("stuck-at-0", "stuck-at-1", "rising transition", "falling transition")


class Operation(NamedTuple):
    kind: str               # "read" or "write"
    word: int
    data: int               # word written, or word that a read expects
    element: int


class Fault(NamedTuple):
    kind: str
    word: int
    bit: int

    def __str__(self):
        return f"{self.kind} word {self.word} bit {self.bit}"


class Outcome(NamedTuple):
    test_pass: bool
    fail_addr: int
    first_failing_operation: int | None


def march_c_minus(words=WORDS):
    operations = []
    for element, (direction, steps) in enumerate(ELEMENTS):
        order = range(words) if direction == "up" else range(words - 1, -1, -1)
        for word in order:
            for kind, background in steps:
                operations.append(Operation(kind, word, ONES if background else 0, element))
    return operations


def every_fault(words=WORDS, bits=BITS):
    return [Fault(kind, word, bit) for kind in FAULT_KINDS for word in range(words) for bit in range(bits)]


def random_contents(seed, words=WORDS):
    generator = random.Random(seed)
    return [generator.getrandbits(BITS) for _ in range(words)]


# MEMORY WITH ONE FAULTY CELL
class Memory:
    def __init__(self, contents, fault=None):
        if fault is not None and fault.kind not in FAULT_KINDS:
            raise ValueError(f"unknown fault kind {fault.kind!r}")
        self.fault = fault
        self.words = [self._stuck(word, value) for word, value in enumerate(contents)]

    def _stuck(self, word, value):
        fault = self.fault
        if fault is None or fault.word != word:
            return value
        mask = 1 << fault.bit
        if fault.kind == "stuck-at-0":
            return value & ~mask
        if fault.kind == "stuck-at-1":
            return value | mask
        return value

    def write(self, word, data):
        fault = self.fault
        if fault is not None and fault.word == word:
            mask = 1 << fault.bit
            stored = self.words[word] & mask
            if fault.kind == "rising transition" and not stored and data & mask:
                data &= ~mask
            elif fault.kind == "falling transition" and stored and not data & mask:
                data |= mask
        self.words[word] = self._stuck(word, data)

    def read(self, word):
        return self.words[word]


# CLOCKED MACRO
class Macro:
    """Jacora's pins as the controller sees them: a rising CLK edge with EN high
    writes or reads the word at A, and a read's data reaches Q ACCESS_NS later and
    stays until the next read."""

    def __init__(self, contents, fault=None, q=0):
        self.memory = Memory(contents, fault)
        self.updates = [(float("-inf"), q)]

    def rising_edge(self, time_ns, en, we, a, d):
        if not en:
            return None
        if we:
            self.memory.write(a, d)
            return None
        value = self.memory.read(a)
        self.updates.append((time_ns + ACCESS_NS, value))
        return value

    def q(self, time_ns):
        value = None
        for start, update in self.updates:
            if start <= time_ns:
                value = update
        return value


# REFERENCE RUN
def reference(contents, fault=None, words=WORDS):
    memory = Memory(contents, fault)
    failed = None
    for index, operation in enumerate(march_c_minus(words)):
        if operation.kind == "write":
            memory.write(operation.word, operation.data)
        elif failed is None and memory.read(operation.word) != operation.data:
            failed = index
    if failed is None:
        return Outcome(True, 0, None)
    return Outcome(False, march_c_minus(words)[failed].word, failed)


def pins(operation):
    """What a sample of the macro pins shows of an operation: a read's D is not used."""
    return (operation.kind, operation.word, operation.data if operation.kind == "write" else None)


def sequence_errors(seen, expected):
    errors = []
    if len(seen) != len(expected):
        errors.append(f"{len(seen)} operations, expected {len(expected)}")
    wrong = []
    for word in sorted({operation.word for operation in expected}):
        count = sum(1 for sample in seen if sample[1] == word)
        wanted = sum(1 for operation in expected if operation.word == word)
        if count != wanted:
            wrong.append(f"{count} on word {word}")
    if wrong:
        errors.append(f"operations a word {', '.join(wrong)}, expected {len(expected) // WORDS}")
    for index, (observed, wanted) in enumerate(zip(seen, expected)):
        if tuple(observed) != pins(wanted):
            errors.append(f"operation {index} was {describe(observed)}, expected {describe(pins(wanted))}")
            break
    return errors


def describe(sample):
    kind, word, data = sample
    if kind == "read":
        return f"read of word {word}"
    return f"write of {data:#06x} to word {word}"
