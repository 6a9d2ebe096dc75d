import collections
import functools

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.types import Logic

from model.duty import FFE_OFF

CK1_PS = 640
WCK_DELAY_PS = 50          # divider delay of the word clock behind CK1
DETECTOR_LAG = 20          # word clocks for the RC filters to settle, 25.6 ns

RUN_TAPS = (3, 21, 8)
BRING_UP_LIMIT = 12000     # word clocks; a calibration takes about 2,800

ADDR_CTRL, ADDR_TAPS, ADDR_DCC, ADDR_STATUS, ADDR_WAITS, ADDR_FIXED = range(6)
MODE_DATA, MODE_PRBS, MODE_1010, MODE_FIXED = range(4)
STATES = ["idle", "bias", "load", "cal", "run", "error"]
PATTERN_PHASE = {0x5555: 0, 0xAAAA: 1}


def signed(value, width):
    return value - (1 << width) if value & (1 << (width - 1)) else value


def taps_word(pre, main, post):
    return pre | (main << 2) | (post << 7)


def ctrl_word(start=1, mode=MODE_DATA, ffe_off=0, dcc_manual=0):
    return start | (mode << 1) | (ffe_off << 3) | (dcc_manual << 4)


def waits_word(bias, settle, calibration):
    return bias | (settle << 10) | (calibration << 16)


# REFERENCE SEARCH
# The loop's intended result, found by scanning every code of the model rather than by approximation.

def _lowest_positive(read, low, high):
    for code in range(low, high + 1):
        if read(code):
            return code
    return high + 1


def expected_trim(model):
    flips = []
    for swap in (0, 1):
        flips.append(_lowest_positive(lambda trim: model.decision(0, trim, swap, 1, 0, RUN_TAPS), -32, 31))
    return min(31, (flips[0] + flips[1]) // 2)


def expected_flips(model, trim, taps):
    """Sum of the four flip codes at these taps, or ('fail', end stop)."""
    flips = []
    for swap in (0, 1):
        for phase in (0, 1):
            def positive(code):
                return model.decision(code, trim, swap, 0, phase, taps) ^ swap ^ phase
            flip = _lowest_positive(positive, -64, 63)
            if flip == -64:
                return ("fail", -64)
            if flip == 64:
                return ("fail", 63)
            flips.append(flip)
    return ("ok", sum(flips))


def expected_calibration(model, taps):
    trim = expected_trim(model)
    result = {"trim": trim, "fail": False, "code_run": None, "code_ffe_off": None}
    status, run_sum = expected_flips(model, trim, taps)
    if status == "fail":
        result.update(fail=True, code=run_sum, code_run=0, code_ffe_off=0)
        return result
    result["code_run"] = run_sum // 4
    status, off_sum = expected_flips(model, trim, FFE_OFF)
    if status == "fail":
        result.update(fail=True, code=off_sum, code_ffe_off=0)
        return result
    result["code_ffe_off"] = off_sum // 4

    # one rounding over all eight flips
    result["code"] = (run_sum + off_sum) // 8
    return result


# BENCH

class Bench:
    """Clocks, register port and the duty detector model around soartx_logic."""

    def __init__(self, dut, model, bias_delay=40):
        self.dut = dut
        self.bias_delay = bias_delay        # word clocks from en to bias_ok, None for never
        self.use_model(model)

    def use_model(self, model):
        self.model = model
        self._decide = functools.lru_cache(maxsize=None)(self._decision)

    async def start(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.reg_write.value = 0
        dut.reg_address.value = 0
        dut.reg_write_data.value = 0
        dut.data.value = 0
        dut.bias_ok.value = 0
        dut.det_out.value = 0
        Clock(dut.ck1, CK1_PS, unit="ps").start()
        await Timer(WCK_DELAY_PS, unit="ps")
        Clock(dut.wck, 2 * CK1_PS, unit="ps").start()
        cocotb.start_soon(self._slice())
        await self.reset()

    async def reset(self):
        await FallingEdge(self.dut.wck)
        self.dut.rst_n.value = 0
        await self.cycles(4)
        await FallingEdge(self.dut.wck)
        self.dut.rst_n.value = 1
        await self.cycles(2)

    async def cycles(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.wck)

    # REGISTER PORT
    async def write(self, address, value):
        await FallingEdge(self.dut.wck)
        self.dut.reg_address.value = address
        self.dut.reg_write_data.value = value
        self.dut.reg_write.value = 1
        await FallingEdge(self.dut.wck)
        self.dut.reg_write.value = 0

    async def read(self, address):
        await FallingEdge(self.dut.wck)
        self.dut.reg_address.value = address
        await Timer(10, unit="ps")
        return int(self.dut.reg_read_data.value)

    async def status(self):
        word = await self.read(ADDR_STATUS)
        state = (word >> 8) & 7
        return {"ready": word & 1, "dcc_done": (word >> 1) & 1, "dcc_fail": (word >> 2) & 1,
                "timeout": (word >> 3) & 1, "tap_error": (word >> 4) & 1,
                "state": STATES[state] if state < len(STATES) else f"unused {state}"}

    async def codes(self):
        word = await self.read(ADDR_DCC)
        return {"code": signed(word & 0x7F, 7), "trim": signed((word >> 8) & 0x3F, 6),
                "code_run": signed((word >> 16) & 0x7F, 7), "code_ffe_off": signed((word >> 24) & 0x7F, 7)}

    async def wait_for(self, condition, limit):
        """Waits up to limit word clocks for condition(status), checking every 16."""
        for _ in range(0, limit, 16):
            status = await self.status()
            if condition(status):
                return status
            await self.cycles(16)
        return await self.status()

    # SLICE
    # Pads, detector and bias generator as seen by the logic. The detector answers for the settings of
    # DETECTOR_LAG word clocks ago, so a read taken before its filters settle gets a stale decision.
    def _pins(self):
        dut = self.dut
        values = [dut.en.value, dut.c.value, dut.t.value, dut.swap.value, dut.cal.value,
                  dut.pre_en.value, dut.main_en.value, dut.post_en.value, dut.lane.value]
        if not all(value.is_resolvable for value in values):
            return None
        en, code, trim, swap, cal, pre, main, post, lane = (int(value) for value in values)
        taps = (pre, main, post) if en else (0, 0, 0)
        return (signed(code, 7), signed(trim, 6), swap, cal, taps, lane)

    def _decision(self, pins):
        if pins is None:
            return None
        code, trim, swap, cal, taps, lane = pins
        if cal or sum(taps) == 0:
            return self.model.decision(code, trim, swap, cal, 0, taps)
        phase = PATTERN_PHASE.get(lane)
        if phase is None:
            return None
        return self.model.decision(code, trim, swap, cal, phase, taps)

    async def _slice(self):
        dut = self.dut
        history = collections.deque(maxlen=DETECTOR_LAG + 1)
        enabled = 0
        while True:
            await FallingEdge(dut.wck)
            pins = self._pins()
            history.append(pins)
            decision = self._decide(history[0])
            if decision is None:
                # Neither phase of 1010 is on the pads, or a control is unknown, so the decision is X.
                dut.det_out.value = Logic("X")
            else:
                dut.det_out.value = decision

            enabled = enabled + 1 if (dut.en.value.is_resolvable and int(dut.en.value)) else 0
            dut.bias_ok.value = int(self.bias_delay is not None and enabled > self.bias_delay)


# SEQUENCES

async def bring_up(bench, taps=RUN_TAPS, ffe_off=0):
    await bench.write(ADDR_TAPS, taps_word(*taps))
    await bench.write(ADDR_CTRL, ctrl_word(start=1, ffe_off=ffe_off))
    return await bench.wait_for(lambda status: status["state"] in ("run", "error"), BRING_UP_LIMIT)


def pins(dut):
    return {"en": int(dut.en.value), "code": signed(int(dut.c.value), 7), "trim": signed(int(dut.t.value), 6),
            "taps": (int(dut.pre_en.value), int(dut.main_en.value), int(dut.post_en.value)),
            "swap": int(dut.swap.value), "cal": int(dut.cal.value)}
