"""Logic testbench around the slice model"""

import collections
import dataclasses

from cocotb.clock import Clock
from cocotb.triggers import RisingEdge, Timer

from coast.slice_model import Codes, signed9, thermometer_code

# Word clock of 750 MHz, rounded to whole picoseconds
PERIOD_PS = 1334
HALF_PERIOD_PS = PERIOD_PS // 2
UI_PS = 83
DRIVE_DELAY_PS = 100
READ_DELAY_PS = 10
# Deser E's outputs change just before clk_word falls, because clk_word leaves the divider through two
# more inverters, and deser O's one UI later. The latest change over the corners of benches/deser_tb.sp,
# at ff_0c (flow/deser_clock_to_q.py), is taken for both
DESER_E_DELAY_PS = -8
DESER_O_DELAY_PS = -8
# Words between a decision in the slice and its arrival at the logic, for the deserialiser and retiming
LATENCY = 2
RELEASE_WORDS = 4

REGISTERS = {
    "control": 0x00, "mode": 0x01, "window_words": 0x02, "window_limit": 0x03, "settle_windows": 0x04,
    "me_margin": 0x05, "me_limit": 0x06, "dlev_min": 0x07, "min_ones": 0x08, "lms_shift": 0x09,
    "dither_delta": 0x0a, "dither_words": 0x0b, "settle_words": 0x0c, "cal_vote_words": 0x0d,
    "me_last": 0x0e, "ve_best": 0x0f, "status": 0x10, "tap1": 0x11, "tap2": 0x12, "tap3": 0x13,
    "tap4": 0x14, "tap5": 0x15, "dlev": 0x16, "trim_de": 0x17, "trim_do": 0x18, "trim_ee": 0x19,
    "trim_eo": 0x1a, "windows_run": 0x1b, "freeze_low": 0x1c, "freeze_high": 0x1d, "me_least": 0x1e,
    "prbs_errors": 0x1f, "me_best": 0x20, "agree_last": 0x21, "agree_best": 0x22, "agree_limit": 0x23,
}
SIGNED_REGISTERS = {"tap2", "tap3", "tap4", "tap5", "trim_de", "trim_do", "trim_ee", "trim_eo", "agree_last",
                    "agree_best"}
CAUSES = {0: "none", 1: "calibration", 2: "timeout", 3: "tap1", 4: "me", 5: "dlev", 6: "ones", 7: "lock"}
STATES = {0: "idle", 1: "cal", 2: "train", 3: "run", 4: "fail"}
MODES = {"frozen": 0, "tracking": 1, "bypass": 2}
START = 0x1
PRBS_CLEAR = 0x2
EVEN_MASK = 0x5555
ODD_MASK = 0xAAAA


@dataclasses.dataclass
class Outputs:
    """Code ports of rx_logic as driven during one word."""
    tap1_t: int
    taps_s: tuple
    taps_t: tuple
    dlev: int
    trims: tuple
    cal: int
    busy: int
    trained: int
    failed: int
    fail_cause: int

    def codes(self):
        taps = tuple(-thermometer_code(t, 15) if s else thermometer_code(t, 15)
                     for s, t in zip(self.taps_s, self.taps_t))
        de, do, ee, eo = (signed9(trim) for trim in self.trims)
        return Codes(tap1=thermometer_code(self.tap1_t, 63), taps=taps, dlev=self.dlev,
                     trim_de=de, trim_do=do, trim_ee=ee, trim_eo=eo, cal=bool(self.cal))


def unpack(value):
    """Outputs from the codes vector of logic_top."""
    def field(low, width):
        return value >> low & ((1 << width) - 1)

    return Outputs(tap1_t=field(0, 63),
                   taps_s=tuple(field(78 + 16 * n, 1) for n in range(4)),
                   taps_t=tuple(field(63 + 16 * n, 15) for n in range(4)),
                   dlev=field(127, 6), trims=tuple(field(133 + 9 * n, 9) for n in range(4)),
                   cal=field(169, 1), busy=field(170, 1), trained=field(171, 1), failed=field(172, 1),
                   fail_cause=field(173, 3))


class LogicBench:
    """Closes the loops of rx_logic around a slice model, one word a clock cycle."""

    def __init__(self, dut, model, latency=LATENCY):
        self.dut = dut
        self.model = model
        self.latency = latency
        self.words = 0
        self.watchers = []
        self.corrupt = None
        self.outputs = None
        self.last_word = None
        self.pipeline = collections.deque()
        self.clock = None
        self.driven = 0

    async def reset(self, cycles=4):
        """Hold rst_n low with quiet inputs, then release it just after a rising edge."""
        dut = self.dut
        if self.clock is None:
            self.clock = Clock(dut.clk, PERIOD_PS, unit="ps")
            self.clock.start()
        dut.rst_n.value = 0
        dut.slice_word.value = 0
        self.driven = 0
        dut.reg_we.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        for _ in range(cycles):
            await RisingEdge(dut.clk)
        await Timer(DRIVE_DELAY_PS, unit="ps")
        dut.rst_n.value = 1
        self.pipeline.clear()

        # Let the internal reset release pass before the first register access
        await self.run(RELEASE_WORDS)

    def read_outputs(self):
        value = self.dut.codes.value
        try:
            return unpack(value.to_unsigned())
        except ValueError:
            raise AssertionError(f"rx_logic outputs carry X or Z: {value}") from None

    async def step(self, access=None):
        """One word, from just after a rising edge to just after the next.

        The codes are read and the register port is driven first. The word that reaches the logic
        now is driven with the slice's own timing, the even half and err_e at deser E's change and
        the odd half and err_o at deser O's, so that the rising edge takes both halves together.
        """
        dut = self.dut

        # Run the slice under the codes of this cycle
        outputs = self.read_outputs()
        word = self.model.word(outputs.codes())
        self.pipeline.append(word)
        arrived = self.pipeline.popleft() if len(self.pipeline) > self.latency else None
        data, err_e, err_o = (arrived.data, arrived.err_e, arrived.err_o) if arrived else (0, 0, 0)
        if self.corrupt is not None:
            data ^= self.corrupt(self.words) & 0xFFFF

        # Drive the register port for this cycle alone
        if access is None:
            dut.reg_we.value = 0
        else:
            name, value = access
            dut.reg_addr.value = REGISTERS[name]
            dut.reg_we.value = value is not None
            dut.reg_wdata.value = 0 if value is None else value & 0xFFFF

        # Drive each half of the word as its deserialiser changes
        await Timer(HALF_PERIOD_PS - DRIVE_DELAY_PS + DESER_E_DELAY_PS, unit="ps")
        self.driven = (self.driven & (ODD_MASK | 1 << 17)) | (data & EVEN_MASK) | err_e << 16
        dut.slice_word.value = self.driven
        await Timer(UI_PS + DESER_O_DELAY_PS - DESER_E_DELAY_PS, unit="ps")
        self.driven = (data & (EVEN_MASK | ODD_MASK)) | err_e << 16 | err_o << 17
        dut.slice_word.value = self.driven

        for watcher in self.watchers:
            watcher(self.words, outputs, word)
        self.outputs = outputs
        self.last_word = word
        self.words += 1

        # Wait until just after the next rising edge
        await Timer(PERIOD_PS + DRIVE_DELAY_PS - HALF_PERIOD_PS - UI_PS - DESER_O_DELAY_PS, unit="ps")

    async def run(self, words, until=None):
        """Run up to words words, or until until(outputs) holds. Returns the words run."""
        for count in range(words):
            await self.step()
            if until is not None and until(self.outputs):
                return count + 1
        return words

    async def write(self, name, value):
        await self.step((name, value))

    async def read(self, name):
        await self.step((name, None))
        await Timer(READ_DELAY_PS, unit="ps")
        value = self.dut.reg_rdata.value.to_unsigned()
        if name in SIGNED_REGISTERS:
            value = value - 0x10000 if value & 0x8000 else value
        return value

    async def configure(self, registers):
        for name, value in registers.items():
            await self.write(name, value)

    async def codes(self):
        """Tap, level and calibrated trim codes read back through the registers."""
        values = {}
        for name in ("tap1", "tap2", "tap3", "tap4", "tap5", "dlev", "trim_de", "trim_do", "trim_ee",
                     "trim_eo"):
            values[name] = await self.read(name)
        return values

    async def status(self):
        status = await self.read("status")
        freeze = await self.read("freeze_low") | (await self.read("freeze_high")) << 16
        return {"state": STATES.get(status & 0x7, f"unknown {status & 0x7}"),
                "busy": status >> 3 & 1, "trained": status >> 4 & 1, "failed": status >> 5 & 1,
                "fail_cause": CAUSES.get(status >> 8 & 0x7, f"unknown {status >> 8 & 0x7}"),
                "prbs_locked": status >> 12 & 1, "windows_run": await self.read("windows_run"),
                "words_to_freeze": freeze, "me_least": await self.read("me_least"),
                "me_last": await self.read("me_last"), "me_best": await self.read("me_best"),
                "ve_best": await self.read("ve_best"), "agree_last": await self.read("agree_last"),
                "agree_best": await self.read("agree_best"), "prbs_errors": await self.read("prbs_errors")}

    async def train(self, registers=None, mode="frozen", limit=200000, trace_words=None):
        """Start calibration and training, then run until trained or failed, at most limit words.

        Returns (words, trace), the trace holding the codes and the last M_e every trace_words words.
        """
        await self.configure(dict(registers or {}))
        await self.write("mode", MODES[mode])
        await self.write("control", START)
        trace = []
        words = 0
        step = trace_words or limit
        while words < limit:
            ran = await self.run(min(step, limit - words), until=lambda o: o.trained or o.failed)
            words += ran
            if trace_words:
                trace.append({"word": words, **await self.codes(), "me_last": await self.read("me_last"),
                              "agree_last": await self.read("agree_last"),
                              "windows_run": await self.read("windows_run")})
                words += 13
            if self.outputs.trained or self.outputs.failed:
                break
        return words, trace
