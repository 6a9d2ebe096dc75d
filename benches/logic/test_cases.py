import copy
import os

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge

from harness import (ADDR_CTRL, ADDR_DCC, ADDR_FIXED, ADDR_TAPS, ADDR_WAITS, BRING_UP_LIMIT, MODE_1010, MODE_DATA,
                     MODE_FIXED, MODE_PRBS, RUN_TAPS, Bench, bring_up, ctrl_word, expected_calibration, pins,
                     taps_word, waits_word)
from model.duty import FFE_OFF, DutyModel, load_blocks
from model.prbs import prbs7_bits

DUTY_ROW_PS = 1.0
SKEWED = {"pre": 2.4, "main": 0.0, "post": -4.8}   # 1 and 2 sigma of one selector pair
SEED_OFFSETS_MV = (-35.3, -19.6, -6.1, 4.4, 13.9, 27.2, 38.5)   # within 3 sigma of 14 mV


def duty_parameters(skew=None):
    duty = copy.deepcopy(load_blocks(os.environ["LOGIC_BLOCKS"])["duty"])
    if skew is not None:
        duty["tap_skew_ps"] = dict(skew)
    return duty


async def bench_for(dut, clock_error_ps=3.0, offset_mv=0.0, skew=None, bias_delay=40):
    model = DutyModel(duty_parameters(skew), clock_error_ps=clock_error_ps, det_offset_extra_mv=offset_mv)
    bench = Bench(dut, model, bias_delay=bias_delay)
    await bench.start()
    return bench


async def check_calibrated(bench, taps):
    """Status, codes against the reference search, pins, and the PRBS residual at the pads."""
    status = await bench.status()
    codes = await bench.codes()
    expect = expected_calibration(bench.model, taps)
    bench.dut._log.info(f"status {status}, codes {codes}, expected {expect}")

    assert status["state"] == "run" and status["ready"], f"not running: {status}"
    assert status["dcc_done"] and not status["dcc_fail"], f"calibration did not end clean: {status}"
    for key in ("code", "trim", "code_run", "code_ffe_off"):
        assert codes[key] == expect[key], f"{key} {codes[key]}, reference search gives {expect[key]}"

    state = pins(bench.dut)
    assert state["code"] == codes["code"] and state["trim"] == codes["trim"], f"pins {state} against {codes}"
    assert state["taps"] == taps and state["en"] == 1, f"driver pins {state}, taps {taps}"
    assert state["swap"] == 0 and state["cal"] == 0, f"detector left swapped or in cal: {state}"

    residual = bench.model.ui_diff_ps(codes["code"], taps, "prbs")
    bench.dut._log.info(f"PRBS UI difference after trim {residual:+.3f} ps")
    assert abs(residual) <= DUTY_ROW_PS, f"PRBS UI difference {residual:+.3f} ps after trim"
    return codes


async def lane_bits(dut, count):
    """Lane words on successive CK1 edges as a bit list, lane bit 0 first."""
    bits = []
    for _ in range(count):
        await RisingEdge(dut.ck1)
        await FallingEdge(dut.ck1)
        word = int(dut.lane.value)
        bits.extend((word >> index) & 1 for index in range(16))
    return bits


def repeats(bits, word):
    """A steady word seen from either lane of its pair; the PRBS7 case checks the order of the halves."""
    expected = [(word >> index) & 1 for index in range(32)]
    return bits in (expected * 2, (expected[16:] + expected[:16]) * 2)


# BRING-UP

@cocotb.test()
async def bring_up_plus_3ps(dut):
    bench = await bench_for(dut, clock_error_ps=3.0)
    await bring_up(bench)
    codes = await check_calibrated(bench, RUN_TAPS)
    assert codes["code"] < 0, "a positive clock error needs a negative code"


@cocotb.test()
async def bring_up_minus_3ps(dut):
    bench = await bench_for(dut, clock_error_ps=-3.0)
    await bring_up(bench)
    codes = await check_calibrated(bench, RUN_TAPS)
    assert codes["code"] > 0, "a negative clock error needs a positive code"


@cocotb.test()
async def detector_offset_plus_42mv(dut):
    bench = await bench_for(dut, clock_error_ps=3.0, offset_mv=42.0)
    await bring_up(bench)
    codes = await check_calibrated(bench, RUN_TAPS)
    assert codes["trim"] <= -26, f"trim {codes['trim']} does not null +42 mV"


@cocotb.test()
async def detector_offset_minus_42mv(dut):
    bench = await bench_for(dut, clock_error_ps=3.0, offset_mv=-42.0)
    await bring_up(bench)
    codes = await check_calibrated(bench, RUN_TAPS)
    assert codes["trim"] >= 26, f"trim {codes['trim']} does not null -42 mV"


@cocotb.test()
async def detector_offset_seeds(dut):
    bench = await bench_for(dut)
    for index, offset in enumerate(SEED_OFFSETS_MV):
        clock_error = 3.0 if index % 2 == 0 else -3.0
        bench.use_model(DutyModel(duty_parameters(), clock_error_ps=clock_error, det_offset_extra_mv=offset))
        await bench.reset()
        await bring_up(bench)
        dut._log.info(f"offset {offset:+.1f} mV, clock error {clock_error:+.1f} ps")
        await check_calibrated(bench, RUN_TAPS)


@cocotb.test()
async def selector_skew(dut):
    bench = await bench_for(dut, clock_error_ps=3.0, skew=SKEWED)
    await bring_up(bench)
    codes = await check_calibrated(bench, RUN_TAPS)
    assert codes["code_run"] - codes["code_ffe_off"] >= 2, f"skew did not separate the two searches: {codes}"


@cocotb.test()
async def single_rounding(dut):
    # Pick a clock error at which the mean of the two rounded search codes would land one code off the
    # rounding of all eight flips, so that the case tells the two apart.
    chosen = None
    for step in range(61):
        clock_error = (step + 1) // 2 * 0.1 * (1 if step % 2 else -1)
        model = DutyModel(duty_parameters(SKEWED), clock_error_ps=clock_error)
        expect = expected_calibration(model, RUN_TAPS)
        if expect["fail"]:
            continue
        two_roundings = (expect["code_run"] + expect["code_ffe_off"] + 1) // 2
        if two_roundings != expect["code"]:
            chosen = (clock_error, two_roundings)
            break
    assert chosen is not None, "no clock error within +-3 ps separates the two roundings"

    clock_error, two_roundings = chosen
    dut._log.info(f"clock error {clock_error:+.1f} ps, two roundings give {two_roundings}")
    bench = await bench_for(dut, clock_error_ps=clock_error, skew=SKEWED)
    await bring_up(bench)
    codes = await check_calibrated(bench, RUN_TAPS)
    assert codes["code"] != two_roundings, f"code {codes['code']} is the mean of the two rounded codes"


# ERRORS

@cocotb.test()
async def clock_error_beyond_range(dut):
    bench = await bench_for(dut, clock_error_ps=20.0)
    status = await bring_up(bench)
    codes = await bench.codes()
    assert status["state"] == "run" and status["ready"], f"lane not running after dcc_fail: {status}"
    assert status["dcc_fail"] and not status["dcc_done"], f"flags {status}"
    assert codes["code"] == -64 and pins(dut)["code"] == -64, f"code {codes['code']}, end stop -64"

    await bench.write(ADDR_CTRL, ctrl_word(start=1, mode=MODE_PRBS))
    words = set()
    for _ in range(16):
        await RisingEdge(dut.ck1)
        await FallingEdge(dut.ck1)
        words.add(int(dut.lane.value))
    assert len(words) > 8, f"lane not running, {len(words)} distinct words"
    status = await bench.status()
    assert status["dcc_fail"], "dcc_fail is not sticky"


@cocotb.test()
async def bias_ok_never_rises(dut):
    bench = await bench_for(dut, clock_error_ps=3.0, bias_delay=None)
    await bench.write(ADDR_WAITS, waits_word(bias=200, settle=32, calibration=8192))
    status = await bring_up(bench)
    state = pins(dut)
    assert status["state"] == "error" and status["timeout"], f"no bias time-out: {status}"
    assert not status["ready"] and not status["dcc_done"], f"flags {status}"
    assert state["en"] == 1 and state["taps"] == RUN_TAPS, f"driver not left on: {state}"
    assert state["code"] == 0 and state["trim"] == 0, f"codes moved: {state}"
    await bench.cycles(500)
    status = await bench.status()
    assert status["state"] == "error" and status["timeout"], f"left the error state: {status}"


@cocotb.test()
async def calibration_timeout(dut):
    bench = await bench_for(dut, clock_error_ps=3.0)
    await bring_up(bench)
    good = await check_calibrated(bench, RUN_TAPS)
    await bench.write(ADDR_WAITS, waits_word(bias=800, settle=32, calibration=300))
    await bench.write(ADDR_TAPS, taps_word(2, 24, 6))
    status = await bench.wait_for(lambda status: status["state"] == "error", 2000)
    state = pins(dut)
    assert status["timeout"] and status["state"] == "error", f"no calibration time-out: {status}"
    assert state["code"] == good["code"] and state["trim"] == good["trim"], f"codes {state}, last good {good}"
    assert state["en"] == 1 and state["taps"] == (2, 24, 6), f"driver {state}"
    assert state["cal"] == 0 and state["swap"] == 0, f"detector left in a search state: {state}"


@cocotb.test()
async def illegal_taps_write(dut):
    bench = await bench_for(dut, clock_error_ps=3.0)
    await bring_up(bench)
    await check_calibrated(bench, RUN_TAPS)
    for taps in ((3, 21, 9), (0, 30, 0), (3, 31, 15)):
        await bench.write(ADDR_TAPS, taps_word(*taps))
        await bench.cycles(8)
        status = await bench.status()
        written = await bench.read(ADDR_TAPS)
        assert written == taps_word(*RUN_TAPS), f"{taps} was taken: TAPS reads {written:#x}"
        assert status["tap_error"], f"{taps} set no tap_error"
        assert status["dcc_done"] and status["state"] == "run", f"{taps} disturbed the run: {status}"
        assert pins(dut)["taps"] == RUN_TAPS, f"{taps} reached the banks"

    await bench.write(ADDR_TAPS, taps_word(*FFE_OFF))
    assert await bench.read(ADDR_TAPS) == taps_word(*FFE_OFF), "main 31 alone was refused"
    await bench.wait_for(lambda status: status["dcc_done"], BRING_UP_LIMIT)
    status = await bench.status()
    assert status["tap_error"], "tap_error is not sticky"


# RECALIBRATION

@cocotb.test()
async def taps_rewrite_after_done(dut):
    bench = await bench_for(dut, clock_error_ps=3.0, skew=SKEWED)
    await bring_up(bench)
    before = await check_calibrated(bench, RUN_TAPS)
    await bench.write(ADDR_TAPS, taps_word(1, 29, 2))
    status = await bench.status()
    assert not status["dcc_done"], f"dcc_done still set after a TAPS write: {status}"
    status = await bench.wait_for(lambda status: status["state"] == "cal", 64)
    assert status["state"] == "cal", f"no recalibration: {status}"
    await bench.wait_for(lambda status: status["dcc_done"], BRING_UP_LIMIT)
    after = await check_calibrated(bench, (1, 29, 2))
    assert after["code_run"] != before["code_run"], "the run-tap search did not see the new taps"


@cocotb.test()
async def ffe_off_after_done(dut):
    bench = await bench_for(dut, clock_error_ps=-3.0, skew=SKEWED)
    await bring_up(bench)
    await check_calibrated(bench, RUN_TAPS)
    await bench.write(ADDR_CTRL, ctrl_word(start=1, ffe_off=1))
    status = await bench.status()
    assert not status["dcc_done"], f"dcc_done still set after ffe_off: {status}"
    await bench.wait_for(lambda status: status["dcc_done"], BRING_UP_LIMIT)
    codes = await check_calibrated(bench, FFE_OFF)
    assert codes["code_run"] == codes["code_ffe_off"], f"FFE off, yet the searches differ: {codes}"


@cocotb.test()
async def reset_mid_calibration(dut):
    bench = await bench_for(dut, clock_error_ps=3.0, offset_mv=20.0)
    await bench.write(ADDR_TAPS, taps_word(*RUN_TAPS))
    await bench.write(ADDR_CTRL, ctrl_word(start=1))
    status = await bench.wait_for(lambda status: status["state"] == "cal", 400)
    assert status["state"] == "cal", f"calibration did not start: {status}"
    await bench.cycles(1200)

    await FallingEdge(dut.wck)
    dut.rst_n.value = 0
    await bench.cycles(3)
    state = pins(dut)
    status = await bench.status()
    assert state == {"en": 0, "code": 0, "trim": 0, "taps": (0, 0, 0), "swap": 0, "cal": 0}, f"in reset {state}"
    assert status["state"] == "idle" and not any(status[key] for key in ("ready", "dcc_done", "dcc_fail",
                                                                          "timeout", "tap_error")), f"{status}"
    await FallingEdge(dut.wck)
    dut.rst_n.value = 1

    await bring_up(bench)
    await check_calibrated(bench, RUN_TAPS)


@cocotb.test()
async def dcc_manual(dut):
    bench = await bench_for(dut, clock_error_ps=3.0)
    await bench.write(ADDR_CTRL, ctrl_word(start=0, dcc_manual=1))
    await bench.write(ADDR_DCC, (17 & 0x7F) | ((-5 & 0x3F) << 8))
    await bench.write(ADDR_CTRL, ctrl_word(start=1, dcc_manual=1))
    status = await bench.wait_for(lambda status: status["state"] in ("run", "error"), 2000)
    codes = await bench.codes()
    assert status["state"] == "run" and not status["dcc_done"], f"{status}"
    assert codes["code"] == 17 and codes["trim"] == -5, f"manual codes not applied: {codes}"
    assert pins(dut)["code"] == 17 and pins(dut)["trim"] == -5, f"pins {pins(dut)}"


# WORD SOURCE

@cocotb.test()
async def prbs7_through_gearbox(dut):
    bench = await bench_for(dut, clock_error_ps=3.0)
    await bring_up(bench)
    await check_calibrated(bench, RUN_TAPS)

    # Data mode sends zeros from the bench first, so the stream opens on the PRBS seed.
    await bench.write(ADDR_CTRL, ctrl_word(start=1, mode=MODE_PRBS))
    bits = await lane_bits(dut, 48)
    reference = [int(bit) for bit in prbs7_bits(len(bits))]
    starts = [lane for lane in range(0, 16) if bits[16 * lane:] == reference[:len(bits) - 16 * lane]]
    assert starts, "the lanes never carry PRBS7 from its seed"
    compared = len(bits) - 16 * starts[0]
    dut._log.info(f"PRBS7 from lane word {starts[0]}, {compared} bits equal to model/prbs.py")
    assert compared >= 2 * 127, f"only {compared} bits compared"


@cocotb.test()
async def patterns_through_gearbox(dut):
    bench = await bench_for(dut, clock_error_ps=3.0)
    await bring_up(bench)

    await bench.write(ADDR_CTRL, ctrl_word(start=1, mode=MODE_1010))
    bits = await lane_bits(dut, 16)
    assert bits[-64:] == [1, 0] * 32, "1010 pattern"

    await bench.write(ADDR_FIXED, 0x1234_5678)
    await bench.write(ADDR_CTRL, ctrl_word(start=1, mode=MODE_FIXED))
    bits = await lane_bits(dut, 16)
    assert repeats(bits[-64:], 0x1234_5678), "fixed word"

    dut.data.value = 0xCAFE_0F0F
    await bench.write(ADDR_CTRL, ctrl_word(start=1, mode=MODE_DATA))
    bits = await lane_bits(dut, 16)
    assert repeats(bits[-64:], 0xCAFE_0F0F), "user data"
