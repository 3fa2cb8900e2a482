import json
import os
import random
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, RisingEdge, SimTimeoutError, Timer, with_timeout

from jacora import march

PERIOD_NS = 20                                      # 50 MHz
SETTLE_NS = 1                                       # combinational path before a sample
RUN_TIMEOUT_NS = 400 * PERIOD_NS
REFERENCE = march.march_c_minus()
EXPECTED_CYCLES = len(REFERENCE) + 1                # one falling edge takes the pins, then one an operation
OUTPUTS = ("mem_en", "mem_we", "mem_a", "mem_d", "test_done", "test_pass", "fail_addr")
RESULTS = ("test_done", "test_pass", "fail_addr")


def level(handle):
    value = handle.value
    return int(value) if value.is_resolvable else None


def unknown_bits(dut):
    return {f"{name}[{index}]" for name in OUTPUTS
            for index, bit in enumerate(reversed(str(getattr(dut, name).value))) if bit not in "01"}


def save(name, section):
    folder = Path(os.environ["BIST_RESULTS"])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.json").write_text(json.dumps(section, indent=1))


class Bench:
    def __init__(self, dut, seed):
        self.dut = dut
        self.macro = march.Macro(march.random_contents(seed), q=march.random_contents(seed + 1)[0])
        self.seen = []
        self.unknown_operations = 0
        dut.mem_q.value = self.macro.q(0.0)

    def start(self):
        Clock(self.dut.clk, PERIOD_NS, unit="ns", impl="gpi").start(start_high=False)
        cocotb.start_soon(self.serve())

    def user_pins(self, en=0, we=0, a=0, d=0):
        self.dut.en.value = en
        self.dut.we.value = we
        self.dut.a.value = a
        self.dut.d.value = d

    # MACRO MODEL
    # The pins are sampled at the rising edge, where they have been stable since
    # the falling edge that launched them.
    async def serve(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.clk)
            en = level(dut.mem_en)
            if en == 0:
                continue
            we, address, data = level(dut.mem_we), level(dut.mem_a), level(dut.mem_d)
            if None in (en, we, address, data):
                self.unknown_operations += 1
                continue
            self.seen.append(("write" if we else "read", address, data if we else None))
            value = self.macro.rising_edge(get_sim_time("ns"), en, we, address, data)
            if value is not None:
                await Timer(march.ACCESS_NS, "ns")
                dut.mem_q.value = value

    # ONE MARCH RUN
    async def run(self, contents, fault=None):
        dut = self.dut
        dut.test.value = 0
        self.user_pins()
        await FallingEdge(dut.clk)
        await RisingEdge(dut.clk)
        self.macro = march.Macro(contents, fault, q=self.macro.q(get_sim_time("ns")))
        self.seen = []
        self.unknown_operations = 0

        dut.test.value = 1
        start = get_sim_time("ns")
        try:
            await with_timeout(RisingEdge(dut.test_done), RUN_TIMEOUT_NS, "ns")
            cycles = round((get_sim_time("ns") - start - PERIOD_NS / 2) / PERIOD_NS) + 1
        except SimTimeoutError:
            cycles = None

        # two more cycles, so that any operation after test_done is caught
        await Timer(SETTLE_NS, "ns")
        for _ in range(2):
            await RisingEdge(dut.clk)
        await Timer(SETTLE_NS, "ns")
        result = {
            "cycles": cycles,
            "test_pass": level(dut.test_pass),
            "fail_addr": level(dut.fail_addr),
            "operations": len(self.seen),
            "sequence_errors": march.sequence_errors(self.seen, REFERENCE),
        }
        if self.unknown_operations:
            result["sequence_errors"].append(f"{self.unknown_operations} operations with unknown pins")
        dut.test.value = 0
        return result


def judge(name, result, expected, failed):
    if result["cycles"] != EXPECTED_CYCLES:
        failed.append(f"{name}: test_done after {result['cycles']} cycles, expected {EXPECTED_CYCLES}")
    if result["test_pass"] != int(expected.test_pass):
        failed.append(f"{name}: test_pass {result['test_pass']}, expected {int(expected.test_pass)}")
    if result["fail_addr"] != expected.fail_addr:
        failed.append(f"{name}: fail_addr {result['fail_addr']}, expected {expected.fail_addr}")
    if result["sequence_errors"]:
        failed.append(f"{name}: " + "; ".join(result["sequence_errors"]))


# RESET
# Runs first, while the registers still hold Icarus's X from time zero.
@cocotb.test()
async def reset_outputs_known(dut):
    bench = Bench(dut, march.SEED)
    failed, unknown = [], set()
    checks = 0
    user = (1, 1, 0xA, 0x5A5A)
    dut.rst_n.value = 0
    dut.test.value = 0
    bench.user_pins(*user)
    bench.start()

    async def sample(label, reset_low):
        nonlocal checks
        await Timer(SETTLE_NS, "ns")
        checks += 1
        unknown.update(unknown_bits(dut))
        if reset_low:
            checks += 2
            if any(level(getattr(dut, name)) != 0 for name in RESULTS):
                failed.append(f"reset: results not cleared {label}")
            if (level(dut.mem_en), level(dut.mem_we), level(dut.mem_a), level(dut.mem_d)) != user:
                failed.append(f"reset: macro pins do not follow the user pins {label}")

    await sample("at time zero", True)
    for cycle in range(3):
        await FallingEdge(dut.clk)
        await sample(f"after falling edge {cycle + 1} in reset", True)

    await Timer(PERIOD_NS // 4, "ns")
    dut.rst_n.value = 1
    bench.user_pins()
    for _ in range(3):
        await FallingEdge(dut.clk)
        await sample("after release with test low", False)

    dut.test.value = 1
    for _ in range(40):
        await FallingEdge(dut.clk)
        await sample("during a run", False)

    # reset in the middle of a run, away from any edge
    await Timer(PERIOD_NS // 4, "ns")
    bench.user_pins(*user)
    dut.rst_n.value = 0
    await sample("after a reset during a run", True)
    await FallingEdge(dut.clk)
    await sample("on a falling edge in reset with test high", True)

    await Timer(PERIOD_NS // 4, "ns")
    dut.rst_n.value = 1
    bench.user_pins()
    for _ in range(EXPECTED_CYCLES + 2):
        await FallingEdge(dut.clk)
        await sample("in the run after release", False)
    checks += 1
    if level(dut.test_done) != 1 or level(dut.test_pass) != 1:
        failed.append("reset: the run after a reset released with test high did not pass")
    dut.test.value = 0
    await FallingEdge(dut.clk)
    await sample("with test low again", False)

    save("reset", {"checks": checks, "failed": failed, "unknown_outputs": sorted(unknown)})


# FAULT-FREE RUN
@cocotb.test()
async def march_fault_free(dut):
    bench = Bench(dut, march.SEED + 2)
    dut.rst_n.value = 1
    bench.start()
    contents = march.random_contents(march.SEED + 3)
    result = await bench.run(contents)
    failed = []
    judge("fault-free run", result, march.reference(contents), failed)
    save("fault_free", {"checks": 4, "failed": failed, **result})


# EVERY SINGLE-CELL FAULT
@cocotb.test()
async def march_every_fault(dut):
    bench = Bench(dut, march.SEED + 4)
    dut.rst_n.value = 1
    bench.start()
    runs, failed = [], []
    for index, fault in enumerate(march.every_fault()):
        contents = march.random_contents(march.SEED + 100 + index)
        expected = march.reference(contents, fault)
        result = await bench.run(contents, fault)
        judge(str(fault), result, expected, failed)
        runs.append({"kind": fault.kind, "word": fault.word, "bit": fault.bit,
                     "expected_pass": int(expected.test_pass), "expected_fail_addr": expected.fail_addr,
                     **result})
    save("faults", {"checks": 4 * len(runs), "failed": failed, "runs": runs})


# TEST LOW
@cocotb.test()
async def user_pins_pass_through(dut):
    bench = Bench(dut, march.SEED + 5)
    dut.rst_n.value = 1
    dut.test.value = 0
    bench.user_pins()
    bench.start()
    generator = random.Random(march.SEED + 6)
    failed, checks = [], 0
    for vector in range(48):
        await Timer(generator.randrange(3, PERIOD_NS * 2), "ns")
        pins = (generator.getrandbits(1), generator.getrandbits(1), generator.getrandbits(4),
                generator.getrandbits(16))
        bench.user_pins(*pins)
        await Timer(SETTLE_NS, "ns")
        checks += 2
        seen = (level(dut.mem_en), level(dut.mem_we), level(dut.mem_a), level(dut.mem_d))
        if seen != pins:
            failed.append(f"test low: vector {vector} reached the macro as {seen}, driven {pins}")
        if any(level(getattr(dut, name)) != 0 for name in RESULTS):
            failed.append(f"test low: controller not idle at vector {vector}")
    bench.user_pins()
    save("test_low", {"checks": checks, "failed": failed})
