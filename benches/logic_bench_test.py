"""Tuning logic tests against the replica model"""

import os
import pathlib
import sys

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from puktune import model  # noqa: E402

CLOCK_NS = 62.5
LOCK_LIMIT = 64
# Edges to wait for LOCK before a search counts as hung
LOCK_WAIT = 200
START_CODE = 12
SWEEP_PERCENT = range(-15, 16)
MODES = (0, 1, 2, 3)
# S1, S2, S3 and LOW in each mode
CONTROLS = {0: (1, 0, 0, 0), 1: (0, 0, 1, 0), 2: (0, 1, 0, 1), 3: (0, 0, 0, 1)}
CONTROL_NAMES = ("s1", "s2", "s3", "low")
BEYOND_PERCENT = ((-30, -30), (-30, -15), (-15, -30), (-20, -20), (30, 30), (30, 15), (15, 30), (20, 20))
# One of R and C at 30% leaves the RC product just inside the bank's reach, at codes 0, 1, 30 or 31
EDGE_PERCENT = ((-30, 0), (0, -30), (30, 0), (0, 30))
# R at +7.5% reverses the coarse search
REVERSAL_PERCENT = (7.5, 0.0)
RESET_POINTS = (3, 16, 17, 19, 21, 22, 25, 28, 31, 33)
# Just after a rising edge, and just after the falling edge that strobes in HOLD
RESET_OFFSETS_NS = (7, 38)
RETUNE_PERCENT = ((0.0, 0.0), (7.5, 0.0), (-15.0, 15.0), (10.0, -5.0), (-12.0, -9.0), (14.0, 14.0))
# Every ordered pair of two modes
MODE_CHANGES = tuple((first, second) for first in MODES for second in MODES if first != second)
# Time from RST_N falling to the look at the controls, well before the next clock edge
CONTROLS_DELAY_NS = 1
TYPICAL = model.typical()


class Case:
    """One die and mode, with the model's answers computed once."""

    def __init__(self, r_percent, c_percent, mode):
        self.r_percent = r_percent
        self.c_percent = c_percent
        self.mode = mode
        self.parameters = TYPICAL.scaled(1 + r_percent / 100, 1 + c_percent / 100)
        self.replica = model.Replica(self.parameters, mode)
        self.name = f"mode{mode}/r{r_percent:+05.1f}/c{c_percent:+05.1f}"
        self._decisions = {}
        self._answers = {}

    def decisions(self, code):
        if code not in self._decisions:
            self._decisions[code] = tuple(int(value) for value in self.replica.decisions(code))
        return self._decisions[code]

    def answer(self, name):
        if name not in self._answers:
            if name == "exhaustive":
                self._answers[name] = int(model.exhaustive_code(self.replica))
            elif name == "nearest":
                self._answers[name] = int(model.nearest_code(self.parameters, self.mode))
            else:
                result = model.search(self.replica)
                self._answers[name] = (int(result.code), int(result.cycles))
        return self._answers[name]

    def vcomp_text(self, *codes):
        return ", ".join(f"VCOMP {1e3 * self.replica.vcomp(code):.2f} mV at {code}" for code in sorted(set(codes)))

    @property
    def rc_scale(self):
        return (1 + self.r_percent / 100) * (1 + self.c_percent / 100)


def controls(mode, code):
    """S1, S2, S3, LOW and LCODE of a mode at a code."""
    levels = dict(zip(CONTROL_NAMES, CONTROLS[mode]))
    levels["lcode"] = code if levels["low"] else 0
    return levels


class Recorder:
    """Check lines of one test, closed by their count."""

    def __init__(self, test_name):
        folder = pathlib.Path(os.environ.get("LOGIC_CHECKS", "."))
        self.path = folder / f"checks_{test_name}.txt"
        self.path.unlink(missing_ok=True)
        self.count = 0
        self.misses = 0
        self.file = self.path.open("w")

    def record(self, passed, name, detail, listed=False):
        """A miss of a listed check is written as such and counts apart."""
        self.count += 1
        self.misses += not passed and not listed
        status = "pass" if passed else "listed" if listed else "miss"
        self.file.write(f"check {status} {name}: {detail}\n")

    def close(self):
        self.file.write(f"checks end {self.count}\n")
        self.file.close()


class Harness:
    """Clock, reset and the comparators, which latch the replica's decisions at each strobe."""

    def __init__(self, dut, recorder):
        self.dut = dut
        self.recorder = recorder
        self.case = None
        self.strobes = 0
        self.latched_mode = None

    async def start(self):
        dut = self.dut
        dut.rst_n.value = 1
        dut.mode.value = 0
        dut.dec_l.value = 0
        dut.dec_h.value = 0
        dut.dec_m.value = 0
        Clock(dut.clk, CLOCK_NS, unit="ns").start()
        cocotb.start_soon(self.comparators())
        await FallingEdge(dut.clk)

    async def comparators(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.strb)
            self.strobes += 1
            value = dut.code.value
            if not value.is_resolvable:
                self.recorder.record(False, "strobe", f"code {value} is unknown at the strobe")
                levels = (0, 0, 0)
            elif self.case is None:
                self.recorder.record(False, "strobe", "strobe with no replica attached")
                levels = (0, 0, 0)
            else:
                levels = self.case.decisions(int(value))
            dut.dec_l.value, dut.dec_h.value, dut.dec_m.value = levels

    def outputs(self, names=("code", "lock", "rboff", "phr", "phi", "strb") + CONTROL_NAMES + ("lcode",)):
        dut = self.dut
        values = {name: getattr(dut, name).value for name in names}
        if not all(value.is_resolvable for value in values.values()):
            return None
        return {name: int(value) for name, value in values.items()}

    def check_controls(self, label, mode, code, when):
        """S1 to LOW must follow the table for the mode, and LCODE the code in the low modes."""
        state = self.outputs(CONTROL_NAMES + ("lcode",))
        expected = controls(mode, code)
        self.recorder.record(state == expected, f"{label}/controls",
                             f"mode {mode} {when}: {state}, expected {expected}")

    async def reset(self, label, cycles, at_once=False):
        """Set MODE and hold RST_N low, from a falling edge unless at once, and check the state it forces."""
        dut = self.dut
        if not at_once:
            await FallingEdge(dut.clk)
        mode = self.case.mode
        dut.mode.value = mode
        dut.rst_n.value = 0

        # Check the controls before any clock edge, since the latch is open all through reset
        await Timer(CONTROLS_DELAY_NS, unit="ns")
        await ReadOnly()
        self.check_controls(f"{label}/reset", mode, START_CODE, f"{CONTROLS_DELAY_NS} ns into reset")
        self.latched_mode = mode

        for _ in range(cycles):
            await RisingEdge(dut.clk)
        await ReadOnly()
        state = self.outputs()
        expected = {"code": START_CODE, "lock": 0, "rboff": 0, "phr": 1, "phi": 0, "strb": 0}
        expected.update(controls(mode, START_CODE))
        self.recorder.record(state == expected, f"{label}/reset_state", f"outputs {state} in reset, expected {expected}")
        await FallingEdge(dut.clk)
        dut.rst_n.value = 1

    async def run(self, limit=LOCK_WAIT):
        """Count rising edges from the release up to the one that sets LOCK."""
        dut = self.dut
        for cycles in range(1, limit + 1):
            await RisingEdge(dut.clk)
            await ReadOnly()
            if dut.lock.value.is_resolvable and int(dut.lock.value) == 1:
                return int(dut.code.value) if dut.code.value.is_resolvable else None, cycles
        return None, None

    async def hold(self, label, code, cycles):
        """After LOCK the code, LOCK, the replica bias and the mode's controls must stay put, with no strobe."""
        strobes = self.strobes
        steady = True
        expected = controls(self.latched_mode, code)
        for _ in range(cycles):
            await RisingEdge(self.dut.clk)
            await ReadOnly()
            state = self.outputs()
            if (state is None or state["code"] != code or state["lock"] != 1 or state["rboff"] != 1
                    or any(state[name] != value for name, value in expected.items())):
                steady = False
        self.recorder.record(steady and self.strobes == strobes, f"{label}/holds",
                             f"code {code} and mode {self.latched_mode} controls held {cycles} cycles: "
                             f"{'yes' if steady else 'no'}, strobes after LOCK {self.strobes - strobes}")

    async def tune(self, label, case, reset_cycles=2, at_once=False):
        self.case = case
        await self.reset(label, reset_cycles, at_once)
        code, cycles = await self.run()
        if code is not None:
            self.check_controls(label, case.mode, code, f"at LOCK with code {code}")
        return code, cycles


def expected(recorder, label, case, name):
    """The model's answer, or a miss where the model can't give one."""
    try:
        return case.answer(name)
    except (ValueError, ArithmeticError) as error:
        recorder.record(False, f"{label}/{name}", f"the model raised: {error}")
        return None


def judge(recorder, label, case, code, cycles, saturate=None):
    """Check one locked search against the model."""
    if code is None:
        for check in ("lock", "exhaustive", "nearest" if saturate is None else "saturated", "model_search"):
            recorder.record(False, f"{label}/{check}", f"no LOCK with a known code within {LOCK_WAIT} cycles")
        return

    recorder.record(cycles <= LOCK_LIMIT, f"{label}/lock", f"LOCK after {cycles} cycles, limit {LOCK_LIMIT}")
    exhaustive = expected(recorder, label, case, "exhaustive")
    if exhaustive is not None:
        recorder.record(code == exhaustive, f"{label}/exhaustive",
                        f"code {code}, exhaustive {exhaustive}" +
                        ("" if code == exhaustive else f", {case.vcomp_text(code, exhaustive)}"))
    if saturate is None:
        nearest = expected(recorder, label, case, "nearest")
        if nearest is not None:
            # Exact: a final code other than the nearest one is a listed miss
            recorder.record(code == nearest, f"{label}/nearest",
                            f"code {code}, nearest {nearest}" +
                            ("" if code == nearest else f", {case.vcomp_text(code, nearest)}"), listed=True)
    else:
        recorder.record(code == saturate, f"{label}/saturated", f"code {code}, end of range {saturate}")
    answer = expected(recorder, label, case, "search")
    if answer is not None:
        model_code, model_cycles = answer
        recorder.record(code == model_code and cycles == model_cycles, f"{label}/model_search",
                        f"code {code} after {cycles} cycles, model search code {model_code} after {model_cycles}")


async def begin(dut, test_name):
    recorder = Recorder(test_name)
    harness = Harness(dut, recorder)
    await harness.start()
    return recorder, harness


@cocotb.test()
async def sweep(dut):
    """Every R and C from -15% to +15% in 1% steps, in every mode."""
    recorder, harness = await begin(dut, "sweep")
    for mode in MODES:
        for r_percent in SWEEP_PERCENT:
            for c_percent in SWEEP_PERCENT:
                case = Case(r_percent, c_percent, mode)
                label = f"sweep/{case.name}"
                code, cycles = await harness.tune(label, case)
                judge(recorder, label, case, code, cycles)
                if code is not None:
                    await harness.hold(label, code, 3)
            dut._log.info("mode %d, R %+d%% swept, %d misses so far", mode, r_percent, recorder.misses)
    recorder.close()


@cocotb.test()
async def reset_in_search(dut):
    """RST_N asserted part way through a search, then a full search."""
    recorder, harness = await begin(dut, "reset_in_search")
    first = Case(*REVERSAL_PERCENT, 0)
    for point in RESET_POINTS:
        for offset in RESET_OFFSETS_NS:
            for second in (first, Case(-12.0, -9.0, 0), Case(12.0, 10.0, 1), Case(-6.0, 8.0, 2),
                           Case(9.0, -11.0, 3)):
                label = f"reset_in_search/edge{point}+{offset}ns/{second.name}"
                harness.case = first
                await harness.reset(f"{label}/first", 2)
                for _ in range(point):
                    await RisingEdge(dut.clk)
                await Timer(offset, unit="ns")
                code, cycles = await harness.tune(label, second, reset_cycles=3, at_once=True)
                judge(recorder, label, second, code, cycles)
    recorder.close()


@cocotb.test()
async def retune_after_lock(dut):
    """RST_N pulsed again after LOCK, on the same die and after a drift."""
    recorder, harness = await begin(dut, "retune_after_lock")
    for r_percent, c_percent in RETUNE_PERCENT:
        for mode in MODES:
            case = Case(r_percent, c_percent, mode)
            drifted = Case(r_percent - 4.0, c_percent + 2.0, mode)
            for step, current in (("first", case), ("again", case), ("drifted", drifted)):
                label = f"retune_after_lock/{case.name}/{step}"
                code, cycles = await harness.tune(label, current, reset_cycles=4)
                judge(recorder, label, current, code, cycles)
                if code is not None:
                    await harness.hold(label, code, 40)
    recorder.close()


@cocotb.test()
async def code_holds_until_retune(dut):
    """MODE changed while locked: the code and the controls hold, and a re-tune finds the new mode's.

    The replica's answers switch with MODE. The transistor re-tune across a MODE change is
    make retune.
    """
    recorder, harness = await begin(dut, "code_holds_until_retune")
    for r_percent, c_percent in RETUNE_PERCENT:
        cases = {mode: Case(r_percent, c_percent, mode) for mode in MODES}
        for first_mode, second_mode in MODE_CHANGES:
            before, after = cases[first_mode], cases[second_mode]
            label = f"code_holds_until_retune/{before.name}/to_mode{second_mode}"
            code, cycles = await harness.tune(f"{label}/before", before, reset_cycles=4)
            judge(recorder, f"{label}/before", before, code, cycles)

            # Change MODE with RST_N high, which must move nothing until the re-tune
            await FallingEdge(dut.clk)
            dut.mode.value = second_mode
            harness.case = after
            if code is not None:
                await harness.hold(f"{label}/changed", code, 20)
            code, cycles = await harness.tune(f"{label}/after", after, reset_cycles=4)
            judge(recorder, f"{label}/after", after, code, cycles)
    recorder.close()


@cocotb.test()
async def beyond_range(dut):
    """R and C past the bank's range saturate at code 0 or 31, and LOCK still rises; one alone stays in reach."""
    recorder, harness = await begin(dut, "beyond_range")
    for mode in MODES:
        for r_percent, c_percent in BEYOND_PERCENT:
            case = Case(r_percent, c_percent, mode)
            label = f"beyond_range/{case.name}"
            code, cycles = await harness.tune(label, case)
            judge(recorder, label, case, code, cycles, saturate=31 if case.rc_scale < 1 else 0)
        for r_percent, c_percent in EDGE_PERCENT:
            case = Case(r_percent, c_percent, mode)
            label = f"beyond_range/edge/{case.name}"
            code, cycles = await harness.tune(label, case)
            judge(recorder, label, case, code, cycles)
    recorder.close()
