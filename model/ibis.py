import argparse
import datetime
import json
import math
import re
import resource
import sys
from pathlib import Path

import numpy as np

from model import ibis_file
from model.blocks import (BlocksError, Schedule, TAP_SHIFT, UI, driver_stimulus, prepare_folder, read_columns,
                          run_ngspice, slot_time, write_deck)
from model.budget import legal_settings
from model.lane_model import step_response

MAX_STEP = 1e-12
PIN_VOLTS = tuple(round(-0.7 + 0.1 * k, 2) for k in range(22))
FIXTURE_V = 0.7
FIXTURE_OHM = 50.0
GROUND_FIXTURE_V = 0.0    # second V-t fixture of txp, for tools that solve the switching from two fixtures
SINK_A = 32 * 250e-6
BENCH_TAPS = (3, 21, 8)
TAPS = ("pre", "main", "post")
SWING = 0.35

# Tap data of txp's two states. Main 1 with pre and post 0 sinks every unit from txn, so txp is high.
STATES = {"low": {"main": (0,), "pre": (1,), "post": (1,)},
          "high": {"main": (1,), "pre": (0,), "post": (0,)}}

LATCH_V = 0.15            # least tap latch output that counts as steered
WARMUP_SLOTS = 8
HOLD_SLOTS = 24           # each state of the edge transient
EDGE_BEFORE = 2 * UI      # edge record before the data change
SETTLE_FRACTION = 0.01    # of the swing, or the clock ripple if that is larger
SETTLED_MARGIN = 4 * UI   # settled ahead of the end of the hold by at least this
LEVEL_SPAN = 2 * UI       # settled level averaged over this span, two CK12 periods
AC_BAND = (1e9, 12.5e9)
AC_POINTS = 20            # a decade
MAX_ROWS = 100
TABLE_AFTER = 2 * UI      # V-t rows kept after the last corner has settled
VI_VT_LIMIT = 0.005       # V-t settled level against the pull tables loaded by the fixture
SINK_LIMIT = 0.1          # low-state current at Vdd off 8 mA
STEP_PS = 2.5
STEP_UI = 16
NGSPICE_FIGURE = re.compile(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")

DUTY_RESIDUAL = Path(__file__).with_name("duty_residual.txt")
DUTY_CORNERS = ("tt", "ss", "ff")
TAPS_DEFAULT = (1, 21, 10)  # the lane's taps at tt

# The load that Vmeas was taken in. Each leg sees 50 ohm to the 0.7 V termination supply, and the pair 100 ohm
# across its pins. The fixture does not scale with the corner.
REFERENCE_LOAD = {"Vref": FIXTURE_V, "Rref": FIXTURE_OHM, "Cref": 0.0,
                  "Rref_diff": 2 * FIXTURE_OHM, "Cref_diff": 0.0}


class IbisError(Exception):
    pass


# DUTY RESIDUAL

def duty_residual(path=DUTY_RESIDUAL):
    """Signed even less odd UI at the pads after trim (ps) of each corner, from its 'corner value' lines."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise IbisError(f"cannot read {path}: {error.strerror}") from None
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 2 or fields[0] not in DUTY_CORNERS:
            raise IbisError(f"{path}:{number}: '{line}' is not a line 'corner value' of tt, ss or ff")
        if not re.fullmatch(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?", fields[1]):
            raise IbisError(f"{path}:{number}: '{fields[1]}' is not a number of ps")
        value = float(fields[1])
        if fields[0] in values:
            raise IbisError(f"{path}:{number}: corner {fields[0]} is given twice")
        values[fields[0]] = value
    missing = [corner for corner in DUTY_CORNERS if corner not in values]
    if missing:
        raise IbisError(f"{path} gives no value for {', '.join(missing)}")
    return values


# CORNER HEADER

def header_values(header):
    """vdd, temperature and the resistor and capacitor scales that a corner header sets."""
    try:
        text = Path(header).read_text()
    except OSError as error:
        raise IbisError(f"cannot read {header}: {error.strerror}") from None
    values = {}
    for key in ("vdd", "res_scale", "cap_scale"):
        found = re.search(rf"(?mi)^\.param\s+{key}\s*=\s*([-+0-9.eE]+)\s*$", text)
        if not found:
            raise IbisError(f"{header} sets no {key}")
        values[key] = float(found.group(1))
    found = re.search(r"(?mi)^\.temp\s+([-+0-9.eE]+)\s*$", text)
    if not found:
        raise IbisError(f"{header} sets no .temp")
    values["temp"] = float(found.group(1))
    # signoff's header opens with "* tt" or "* ss wire_scale=2.0", and spice::header's with "* corner tt"
    found = re.match(r"\*[ \t]*(?:corner[ \t]+)?(\w+)(?:[ \t]+\S+=\S+)*[ \t]*$", text.splitlines()[0] if text else "")
    if not found:
        raise IbisError(f"{header} names no corner on its first line ('* tt', '* tt wire_scale=2.0' or "
                        "'* corner tt')")
    values["corner"] = found.group(1)
    return values


# STIMULUS

def static_stimulus(state, vdd):
    """Static data and a static clock for one state of txp.

    With the clock static the selected tap latch holds, and a holding CML latch is bistable at the operating
    point, so every latch output gets a nodeset on the side that its data selects."""
    low, high = vdd - SWING, vdd
    lines, nodesets = [], []
    for tap, bits in STATES[state].items():
        for half in ("a", "b"):
            node = f"d{tap}{half}"
            positive, negative = (high, low) if bits[0] == 1 else (low, high)
            lines += [f"V{tap}{half}p s{tap}{half}p 0 {positive:.6f}", f"R{tap}{half}p s{tap}{half}p {node}p 50",
                      f"V{tap}{half}n s{tap}{half}n 0 {negative:.6f}", f"R{tap}{half}n s{tap}{half}n {node}n 50"]
            nodesets += [f"v({tap}{half}p)={positive:.6f}", f"v({tap}{half}n)={negative:.6f}"]
    nodesets += [f"v(sparep)={high:.6f}", f"v(sparenq)={low:.6f}"]
    lines += [f"Vcode{bit} c{bit} 0 0" for bit in range(7)]
    lines += [f"Vck12p ck12sp 0 {low:.6f}", f"Vck12n ck12sn 0 {high:.6f}", ".nodeset " + " ".join(nodesets)]
    return lines


def latch_vectors():
    return [f"v({tap}{half}p)-v({tap}{half}n)" for tap in TAPS for half in ("a", "b")]


def sweep_volts(state, vdd):
    """Forced pin voltages of one state: the [Pulldown] rows, or vdd less the [Pullup] rows, so both tables
    come out on the same rows at every corner."""
    if state == "low":
        return list(PIN_VOLTS)
    return [round(vdd - row, 6) for row in PIN_VOLTS]


def vi_stimulus(state, vdd):
    """DC sweep of the forced pin with the tap latch outputs."""
    volts = sweep_volts(state, vdd)
    vectors = " ".join(["i(vpin)"] + latch_vectors())
    return static_stimulus(state, vdd) + [
        "Vpin txp 0 dc 0", ".control", "op",
        f"dc Vpin {min(volts):.6f} {max(volts) + 0.05:.6f} 0.1", f"wrdata vi.txt {vectors}", ".endc"]


def ac_stimulus(state, vdd):
    """An AC current into txp in its fixture, at the operating point of one state."""
    return static_stimulus(state, vdd) + [
        f"Rfixp txp vterm {FIXTURE_OHM:g}", "Iac 0 txp dc 0 ac 1", ".control", "op",
        "let pad_op = v(txp)-v(txn)", "print pad_op", f"ac dec {AC_POINTS} 0.1g 25g",
        "wrdata ac.txt real(v(txp)) imag(v(txp))", ".endc"]


def vt_plan():
    """Slots of the edge transient: high, then low (txp falls), then high again (txp rises)."""
    fall = WARMUP_SLOTS + HOLD_SLOTS
    rise = fall + HOLD_SLOTS
    return fall, rise, rise + HOLD_SLOTS


def vt_stimulus(fixture_v=FIXTURE_V):
    """The edge transient with txp in 50 ohm to fixture_v, the termination supply or ground."""
    nodes = {FIXTURE_V: "vterm", GROUND_FIXTURE_V: "0"}
    if fixture_v not in nodes:
        raise IbisError(f"no V-t fixture to {fixture_v:g} V; the bench has them to {FIXTURE_V:g} V and ground")
    fall, rise, slots = vt_plan()
    schedule = Schedule(UI)
    for state, count in (("high", fall), ("low", rise - fall), ("high", slots - rise)):
        schedule.hold(count, STATES[state])
    tstop = slot_time(slots)
    lines = driver_stimulus(schedule)
    lines.append(f"Rfixp txp {nodes[fixture_v]} {FIXTURE_OHM:g}")
    lines += [".control", f"tran 1p {tstop:.6e} 0 {MAX_STEP:.3e}", "let tran_end = time[length(time)-1]",
              "print tran_end", "linearize v(txp) v(txn)", "wrdata vt.txt v(txp) v(txn)", ".endc"]
    return lines, tstop


# MEASUREMENTS

def window_mean(time, values, start, stop):
    """Mean over [start, stop] of a waveform on its own time points, by the trapezoid rule."""
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (stop - start))


def sweep_table(pin, current, latches, volts, state):
    """Currents into the pin at the pin voltages volts, from a DC sweep of the forced pin.

    current is i(vpin), the current out of the pin into the source. Every tap latch must hold its data with at
    least LATCH_V across its outputs, of the sign that the state's data sets."""
    pin = np.asarray(pin, dtype=float)
    expected = np.array([1 if STATES[state][tap][0] else -1 for tap in TAPS for _ in ("a", "b")])
    steering = np.asarray(latches, dtype=float) * expected[:, None]
    if steering.shape != (len(expected), len(pin)):
        raise IbisError(f"the {state} sweep holds {steering.shape[0]} latch vectors, not {len(expected)}")
    weakest = np.unravel_index(np.argmin(steering), steering.shape)
    if steering[weakest] < LATCH_V:
        latch = TAPS[weakest[0] // 2] + "ab"[weakest[0] % 2]
        raise IbisError(f"the {latch} latch holds {steering[weakest] * 1e3:.0f} mV of its {state}-state data at "
                        f"{pin[weakest[1]]:.2f} V on the pin, so it is not fully steered")
    result = []
    for value in volts:
        found = np.nonzero(np.abs(pin - value) < 1e-3)[0]
        if len(found) != 1:
            raise IbisError(f"the {state} sweep has {len(found)} points at {value:.3f} V, not one")
        result.append(-current[found[0]])
    return np.array(result)


def fixture_level(pin_volts, current, fixture_v=FIXTURE_V, fixture_ohm=FIXTURE_OHM):
    """Pin voltage where a leg with current(V) into its pin meets a fixture, 50 ohm to 0.7 V unless given."""
    try:
        return ibis_file.load_line(pin_volts, current, fixture_v, fixture_ohm)
    except ibis_file.IbisFileError as error:
        raise IbisError(str(error)) from None


def crossing(time, values, level, start):
    """First time at or after start that values cross level, either way."""
    index = np.nonzero(time >= start)[0]
    if len(index) < 2:
        raise IbisError("no record after the edge start")
    t, v = time[index], values[index] - level
    found = np.nonzero((v[:-1] == 0) | (v[:-1] * v[1:] < 0))[0]
    if len(found) == 0:
        raise IbisError(f"the waveform never crosses {level:.4f} V")
    k = found[0]
    return float(t[k] - v[k] * (t[k + 1] - t[k]) / (v[k + 1] - v[k])) if v[k] != 0 else float(t[k])


def edge(time, values, change, hold):
    """One edge from the data change at time change to the end of its hold.

    The levels are the means of the last two CK12 periods before the change and before the hold ends. The
    edge starts where it leaves the first level's band and is settled where it stays inside the second's.
    Each band is 1 % of the swing, or the ripple over the averaged span if that is larger."""
    end = change + hold
    if time[0] > change - EDGE_BEFORE or time[-1] < end - MAX_STEP:
        raise IbisError("the edge record does not span its hold")
    before = window_mean(time, values, change - LEVEL_SPAN, change)
    after = window_mean(time, values, end - LEVEL_SPAN, end)
    swing = after - before
    if abs(swing) < 0.05:
        raise IbisError(f"the pad moved {swing * 1e3:.1f} mV at the data change, not a switching edge")

    def band(start, stop, mean):
        inside = (time >= start) & (time <= stop)
        return max(SETTLE_FRACTION * abs(swing), float(np.ptp(values[inside])), 1e-12), mean

    band_before, _ = band(change - LEVEL_SPAN, change, before)
    band_after, _ = band(end - LEVEL_SPAN, end, after)
    inside = (time >= change) & (time <= end)
    t, v = time[inside], values[inside]
    left = np.nonzero(np.abs(v - before) > band_before)[0]
    if len(left) == 0:
        raise IbisError("the edge never leaves its first level")
    start = float(t[max(left[0] - 1, 0)])
    outside = np.nonzero(np.abs(v - after) > band_after)[0]
    settled = float(t[min(outside[-1] + 1, len(t) - 1)])
    if settled > end - SETTLED_MARGIN:
        raise IbisError(f"the edge has not settled {SETTLED_MARGIN * 1e12:.0f} ps ahead of the end of its "
                        f"{hold * 1e12:.0f} ps hold (inside {band_after * 1e3:.2f} mV from "
                        f"{(settled - change) * 1e12:.0f} ps)")
    t20 = crossing(time, values, before + 0.2 * swing, start)
    t80 = crossing(time, values, before + 0.8 * swing, start)
    return {"v_start": before, "v_end": after, "t20_s": t20 - change, "t80_s": t80 - change,
            "start_s": start - change, "settled_s": settled - change, "band_v": band_after}


def pad_capacitance(frequency, z_real, z_imag, band=AC_BAND):
    """C = Im(Y)/w of the pad node over the band: its mean, its spread (max - min over mean) and Re(Y)."""
    y = 1 / (np.asarray(z_real) + 1j * np.asarray(z_imag))
    inside = (frequency >= band[0] * 0.999) & (frequency <= band[1] * 1.001)
    if np.count_nonzero(inside) < 3:
        raise IbisError(f"the .ac run has {np.count_nonzero(inside)} points in {band[0] / 1e9:g} to "
                        f"{band[1] / 1e9:g} GHz")
    capacitance = y.imag[inside] / (2 * np.pi * frequency[inside])
    mean = float(np.mean(capacitance))
    if not mean > 0:
        raise IbisError(f"the pad node is not capacitive ({mean * 1e15:.1f} fF)")
    return mean, float(np.ptp(capacitance) / mean), float(np.mean(y.real[inside]))


# BENCH

def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_folder(folder, header, netlist, lines, tstop=None):
    prepare_folder(folder, header, netlist, ())
    write_deck(folder, "ibis.sp")
    (folder / "stimulus.inc").write_text("\n".join(lines) + "\n")
    before = cpu_seconds()
    log = run_ngspice(folder, "ibis.sp", tstop)
    return log, cpu_seconds() - before


def bench(header, netlist, folder):
    folder = Path(folder)
    corner = header_values(header)
    vdd = corner["vdd"]
    cpu = {}

    # V-I
    tables = {}
    for state in ("low", "high"):
        _, cpu[f"vi_{state}"] = run_folder(folder / f"vi_{state}", header, netlist, vi_stimulus(state, vdd))
        pin, vectors = read_columns(folder / f"vi_{state}" / "vi.txt", 7)
        tables[state] = sweep_table(pin, vectors[0], vectors[1:], sweep_volts(state, vdd), state)
    pulldown, pullup = tables["low"], tables["high"]
    rows = np.array(PIN_VOLTS)
    sink = float(np.interp(vdd, rows, pulldown))
    if abs(sink / SINK_A - 1) > SINK_LIMIT:
        raise IbisError(f"the low state sinks {sink * 1e3:.3f} mA at Vpin = Vdd, more than "
                        f"{SINK_LIMIT * 100:.0f} % off {SINK_A * 1e3:.0f} mA")
    # [Pullup] rows 0.1 V either side of Vpin = Vdd
    r_leg = float(0.2 / (pullup[PIN_VOLTS.index(-0.1)] - pullup[PIN_VOLTS.index(0.1)]))

    # V-T
    fixtures = {}
    for name, fixture_v in (("vt", FIXTURE_V), ("vt_ground", GROUND_FIXTURE_V)):
        lines, tstop = vt_stimulus(fixture_v)
        _, cpu[name] = run_folder(folder / name, header, netlist, lines, tstop)
        time, (txp, _) = read_columns(folder / name / "vt.txt", 2)
        fixtures[name] = fixture_result(vt_edges(time, txp), pulldown, pullup, vdd, fixture_v)
    edges = fixtures["vt"]["edges"]

    # C_COMP
    # Taken with the sink off. With it on, the pad also sees the on switches' common source and the sink's
    # tail-gate network, which is the sink's own response and is carried by the V-t tables, so that state is
    # reported only.
    capacitance = {}
    for state in ("low", "high"):
        log, cpu[f"ac_{state}"] = run_folder(folder / f"ac_{state}", header, netlist, ac_stimulus(state, vdd))
        pad = float(dict(NGSPICE_FIGURE.findall(log)).get("pad_op", "nan"))
        expected = edges["rising"]["v_end"] - edges["falling"]["v_end"]
        level = pad if state == "low" else -pad
        if not math.isfinite(pad) or level > -0.9 * expected:
            raise IbisError(f"the {state} state's operating point has {pad * 1e3:.1f} mV across the pads, not "
                            f"the {expected * 1e3:.1f} mV of its settled edge, so a latch is half steered")
        frequency, (z_real, z_imag) = read_columns(folder / f"ac_{state}" / "ac.txt", 2)
        capacitance[state] = pad_capacitance(frequency, z_real, z_imag)

    result = {
        "corner": corner["corner"], "vdd": vdd, "temp": corner["temp"], "res_scale": corner["res_scale"],
        "cap_scale": corner["cap_scale"], "bench_taps": list(BENCH_TAPS),
        "pin_v": list(PIN_VOLTS), "pulldown_a": pulldown.tolist(), "pullup_a": pullup.tolist(),
        "i_sink_a": sink, "r_leg_ohm": r_leg,
        "c_comp_f": capacitance["high"][0], "c_comp_spread": capacitance["high"][1],
        "c_low_f": capacitance["low"][0], "c_low_spread": capacitance["low"][1],
        "g_pad_low_s": capacitance["low"][2], "g_pad_high_s": capacitance["high"][2],
        "edges": edges, "dc_high_v": fixtures["vt"]["dc_high_v"], "dc_low_v": fixtures["vt"]["dc_low_v"],
        "ground_fixture": fixtures["vt_ground"],
        "cpu_s": cpu,
    }
    check(result)
    (folder / "ibis.json").write_text(json.dumps(result) + "\n")
    return result


def fixture_result(edges, pulldown, pullup, vdd, fixture_v):
    """The edges of one V-t fixture with the pull tables' levels on its load line, which the settled levels
    must meet within VI_VT_LIMIT."""
    rows = np.array(PIN_VOLTS)
    high_dc = fixture_level(*pullup_pin(pullup, rows, vdd), fixture_v)
    low_dc = fixture_level(rows, pulldown, fixture_v)
    mismatch = {"high": edges["rising"]["v_end"] - high_dc, "low": edges["falling"]["v_end"] - low_dc}
    for state, error in mismatch.items():
        if abs(error) > VI_VT_LIMIT:
            raise IbisError(f"the settled {state} level of the V-t run into 50 ohm to {fixture_v:g} V is "
                            f"{error * 1e3:+.2f} mV off the pull tables on that fixture, more than "
                            f"{VI_VT_LIMIT * 1e3:.0f} mV")
    return {"v_fixture": fixture_v, "r_fixture": FIXTURE_OHM, "edges": edges, "dc_high_v": high_dc,
            "dc_low_v": low_dc}


def vt_edges(time, txp):
    """Falling and rising edges of txp, each on a 1 ps grid from EDGE_BEFORE ahead of its data change."""
    fall, rise, _ = vt_plan()
    hold = HOLD_SLOTS * UI
    edges = {}
    for name, slot in (("falling", fall), ("rising", rise)):
        change = slot_time(slot)
        found = edge(time, txp, change, hold)
        grid = change - EDGE_BEFORE + np.arange(0, EDGE_BEFORE + hold, 1e-12)
        found.update({"t0_s": -EDGE_BEFORE, "dt_s": 1e-12, "v": np.interp(grid, time, txp).tolist()})
        edges[name] = found
    if not edges["falling"]["v_end"] < edges["falling"]["v_start"]:
        raise IbisError("txp rose when its sink turned on, so the states are swapped")
    return edges


def pullup_pin(pullup, rows, vdd):
    """[Pullup] currents on rising pin voltages: the table's Vdd - Vpin rows turned round."""
    return vdd - np.asarray(rows)[::-1], np.asarray(pullup)[::-1]


def figures(result):
    rising, falling = result["edges"]["rising"], result["edges"]["falling"]
    ground = result["ground_fixture"]
    ground_rising, ground_falling = ground["edges"]["rising"], ground["edges"]["falling"]
    return {
        "c_comp_ff": result["c_comp_f"] * 1e15,
        "c_comp_spread_pct": result["c_comp_spread"] * 100,
        "c_low_state_ff": result["c_low_f"] * 1e15,
        "c_low_state_spread_pct": result["c_low_spread"] * 100,
        "i_sink_ma": result["i_sink_a"] * 1e3,
        "r_leg_ohm": result["r_leg_ohm"],
        "rise_20_80_ps": (rising["t80_s"] - rising["t20_s"]) * 1e12,
        "fall_20_80_ps": (falling["t80_s"] - falling["t20_s"]) * 1e12,
        "rise_settled_ps": rising["settled_s"] * 1e12,
        "fall_settled_ps": falling["settled_s"] * 1e12,
        "v_high_v": rising["v_end"],
        "v_low_v": falling["v_end"],
        "v_high_dc_v": result["dc_high_v"],
        "v_low_dc_v": result["dc_low_v"],
        "rise_ground_20_80_ps": (ground_rising["t80_s"] - ground_rising["t20_s"]) * 1e12,
        "fall_ground_20_80_ps": (ground_falling["t80_s"] - ground_falling["t20_s"]) * 1e12,
        "v_high_ground_v": ground_rising["v_end"],
        "v_low_ground_v": ground_falling["v_end"],
        "v_high_ground_dc_v": ground["dc_high_v"],
        "v_low_ground_dc_v": ground["dc_low_v"],
        "cpu_s": sum(result["cpu_s"].values()),
    }


# READING

def check(result, where="ibis.json"):
    def need(mapping, key, path=""):
        if not isinstance(mapping, dict) or key not in mapping:
            raise IbisError(f"{where} has no {path}{key}")
        return mapping[key]

    def number(value, path):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise IbisError(f"{where} {path} is not a finite number")
        return value

    def numbers(value, path, count=None):
        if not isinstance(value, list) or not all(isinstance(x, (int, float)) and not isinstance(x, bool)
                                                  for x in value):
            raise IbisError(f"{where} {path} is not a list of numbers")
        array = np.asarray(value, dtype=float)
        if not np.all(np.isfinite(array)) or (count is not None and len(array) != count) or len(array) < 2:
            raise IbisError(f"{where} {path} is not a list of {count or 'finite'} finite numbers")
        return array

    def check_edges(edges, path):
        for name in ("rising", "falling"):
            part = need(edges, name, path)
            for key in ("v_start", "v_end", "t20_s", "t80_s", "start_s", "settled_s", "t0_s", "dt_s"):
                number(need(part, key, f"{path}{name}."), f"{path}{name}.{key}")
            if part["dt_s"] <= 0:
                raise IbisError(f"{where} {path}{name}.dt_s is not positive")
            numbers(need(part, "v", f"{path}{name}."), f"{path}{name}.v")
        if not edges["rising"]["v_end"] > edges["rising"]["v_start"]:
            raise IbisError(f"{where} {path}rising edge does not rise")
        if not edges["falling"]["v_end"] < edges["falling"]["v_start"]:
            raise IbisError(f"{where} {path}falling edge does not fall")

    need(result, "corner")
    for key in ("vdd", "temp", "c_comp_f", "i_sink_a", "r_leg_ohm", "dc_high_v", "dc_low_v"):
        number(need(result, key), key)
    if not result["dc_high_v"] > result["dc_low_v"]:
        raise IbisError(f"{where} dc_high_v is not above dc_low_v")
    if not 0.3 < result["vdd"] < 1.5:
        raise IbisError(f"{where} vdd of {result['vdd']} V is not a supply of this design")
    if not 0 < result["c_comp_f"] < 2e-12:
        raise IbisError(f"{where} c_comp_f of {result['c_comp_f']} F is not a pad capacitance")
    rows = numbers(need(result, "pin_v"), "pin_v")
    if len(rows) != len(PIN_VOLTS) or np.max(np.abs(rows - np.array(PIN_VOLTS))) > 1e-6:
        raise IbisError(f"{where} pin_v does not hold the {len(PIN_VOLTS)} rows from -0.7 to 1.4 V")
    numbers(need(result, "pulldown_a"), "pulldown_a", len(PIN_VOLTS))
    numbers(need(result, "pullup_a"), "pullup_a", len(PIN_VOLTS))
    check_edges(need(result, "edges"), "edges.")
    ground = need(result, "ground_fixture")
    for key in ("v_fixture", "r_fixture", "dc_high_v", "dc_low_v"):
        number(need(ground, key, "ground_fixture."), f"ground_fixture.{key}")
    if ground["v_fixture"] != GROUND_FIXTURE_V or ground["r_fixture"] != FIXTURE_OHM:
        raise IbisError(f"{where} ground_fixture is {ground['r_fixture']:g} ohm to {ground['v_fixture']:g} V, not "
                        f"{FIXTURE_OHM:g} ohm to {GROUND_FIXTURE_V:g} V")
    if not ground["dc_high_v"] > ground["dc_low_v"]:
        raise IbisError(f"{where} ground_fixture.dc_high_v is not above ground_fixture.dc_low_v")
    check_edges(need(ground, "edges", "ground_fixture."), "ground_fixture.edges.")
    return result


def load(path):
    try:
        with open(path) as handle:
            result = json.load(handle)
    except OSError as error:
        raise IbisError(f"cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise IbisError(f"{path} is not JSON ({error.msg} at line {error.lineno})") from None
    return check(result, str(path))


def load_blocks(path):
    from model import blocks
    try:
        return blocks.load(path)
    except BlocksError as error:
        raise IbisError(str(error)) from None


# WRITER

def unit_steps(blocks):
    """Per-unit step of each tap at the pad in mV, every 2.5 ps from the pulse's first sample over 16 UI."""
    pad = blocks["pad"]
    dt = pad["dt_s"]
    per_ui = blocks["ui_s"] / dt
    if abs(per_ui - round(per_ui)) > 1e-6:
        raise IbisError(f"blocks.json pad pulses are sampled at {dt * 1e12:g} ps, not a whole number a UI")
    per_ui = int(round(per_ui))
    offsets = np.arange(int(round(STEP_UI * UI / (STEP_PS * 1e-12)))) * STEP_PS * 1e-12
    times = pad["t0_s"] + offsets
    steps = {}
    for tap in TAPS:
        pulse = np.asarray(pad[tap], dtype=float)
        step = step_response(pulse, per_ui)
        record = pad["t0_s"] + np.arange(len(step)) * dt
        if record[-1] < times[-1] - 1e-15:
            raise IbisError(f"blocks.json pad.{tap} spans {len(step) * dt * 1e12:.0f} ps, less than "
                            f"{STEP_UI} UI")
        # The pad pulses are timed from the slot of the bit sent, and pre sends bit k in slot k-1, so its step
        # moves one UI later against its own slot and post's one UI earlier. The record starts at rest, and
        # post's last UI, which runs past the record, holds the mean of the record's last UI: its last sample
        # carries the CK12 ripple, up to 6 % of a unit.
        sent = times - TAP_SHIFT[tap] * UI
        settled = float(np.mean(step[-per_ui:]))
        steps[tap] = np.interp(sent, record, step, left=0.0, right=settled) * 1e3
    return times * 1e12, steps


def unit_reference(corner):
    """Settled pad level in mV of all 32 units steered together, from the IBIS bench's levels in its fixture.

    The library divides each tap's unit pulse peak by it, so it must be the level of the analog model that the
    .ibs tables give. The bench taps' pulse peaks add up to 1.6 to 2.7 % less than that level, so dividing by
    their sum would scale that loss out of every tap."""
    return (corner["dc_high_v"] - corner["dc_low_v"]) * 1e3


def vt_rows(columns, limit=MAX_ROWS):
    """At most limit rows of a common time axis for several waveforms on one uniform grid.

    Rows are added one at a time where linear interpolation between the chosen rows misses most."""
    time, values = columns
    chosen = [0, len(time) - 1]
    while len(chosen) < limit:
        index = np.array(sorted(chosen))
        error = np.zeros(len(time))
        for column in values:
            error = np.maximum(error, np.abs(column - np.interp(time, time[index], column[index])))
        worst = int(np.argmax(error))
        if error[worst] < 1e-6:
            break
        chosen.append(worst)
    return np.array(sorted(chosen))


def fixture_edges(corner):
    """Each V-t fixture of a corner as (R_fixture, V_fixture, edges), the termination fixture first."""
    ground = corner["ground_fixture"]
    return [(FIXTURE_OHM, FIXTURE_V, corner["edges"]),
            (ground["r_fixture"], ground["v_fixture"], ground["edges"])]


def edge_tables(corners, name):
    """Rows of the V-t tables of one edge, one table a fixture: time and the pad voltage of each corner.

    Every table of the edge starts at the same time, 10 ps ahead of the earliest edge start of any fixture
    and corner, so a tool that solves the switching from two fixtures at once reads them time-aligned."""
    fixtures = [fixture_edges(corner) for corner in corners]
    parts = [edges[name] for corner in fixtures for _, _, edges in corner]
    dt = parts[0]["dt_s"]
    if any(abs(part["dt_s"] - dt) > 1e-18 for part in parts):
        raise IbisError(f"the {name} edges of the corners are sampled at different steps")
    start = min(part["start_s"] for part in parts) - 10e-12
    stop = max(part["settled_s"] for part in parts) + TABLE_AFTER
    grid = np.arange(start, stop + dt / 2, dt)
    tables = []
    for index, (ohms, volts, _) in enumerate(fixtures[0]):
        columns = []
        for corner in fixtures:
            part = corner[index][2][name]
            record = part["t0_s"] + np.arange(len(part["v"])) * dt
            if record[0] > start + dt / 2 or record[-1] < stop - dt / 2:
                raise IbisError(f"the {name} edge record into {volts:g} V does not span {start * 1e12:.0f} to "
                                f"{stop * 1e12:.0f} ps")
            columns.append(np.interp(grid, record, part["v"]))
        rows = vt_rows((grid, columns))
        tables.append((ohms, volts, grid[rows] - start, [column[rows] for column in columns]))
    return tables


def ramp(part):
    swing = abs(part["v_end"] - part["v_start"])
    return 0.6 * swing, part["t80_s"] - part["t20_s"]


def si(value, unit=""):
    """A number with an IBIS scale suffix."""
    if value == 0:
        return "0"
    for suffix, scale in (("", 1), ("m", 1e-3), ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15)):
        if abs(value) >= scale * 0.9995:
            return f"{value / scale:.5g}{suffix}{unit}"
    return f"{value:.4e}"


def columns(values, count):
    cells = [f"{si(value):>11}" for value in values]
    return "".join(cells + [f"{'NA':>11}"] * (count - len(cells)))


def plain(values, form, count):
    cells = [form.format(value) for value in values] + ["NA"] * (count - len(values))
    return "  ".join(cells)


def wrap(text, width=78):
    """Lines of at most width characters. A line never starts with '[', which would open an IBIS keyword, so
    such a word takes the word before it along to the next line."""
    lines = [[]]
    for word in text.split():
        line = lines[-1]
        if line and len(" ".join(line + [word])) > width:
            carried = [line.pop()] if word.startswith("[") and len(line) > 1 else []
            lines.append(carried + [word])
        else:
            line.append(word)
    return [" ".join(line) for line in lines if line]


def vmeas(corner):
    """The leg's mid swing: the mean of its high and low levels in the 50 ohm fixture to 0.7 V."""
    return (corner["dc_high_v"] + corner["dc_low_v"]) / 2


def write_ibs(corners, source):
    one = len(corners) == 1
    typ = corners[0]
    vdd = [corner["vdd"] for corner in corners]
    temp = [corner["temp"] for corner in corners]
    names = [corner["corner"] for corner in corners]
    notes = [
        "Each leg is a switched current sink under its always-on 50 ohm on-die termination to vdd, not a "
        "push-pull stage. Because the output impedance is taken from the [Pullup] and [Pulldown] slopes, both "
        "tables carry the termination's current, so it is counted once in either state, and the sink's switched "
        "current is the difference of the two tables. [Pulldown] is the low state, with all 32 units (pre 3, "
        "main 21, post 8) sinking on this leg. [Pullup] is the high state, with the sink of this leg off, "
        "which leaves the termination, leakage and the pad's junctions.",
        "No clamp tables are given, because the termination and junction currents are in the pull tables.",
        "The pad capacitance is counted once, in C_comp, the mean of Im(Y)/w of the pad node over 1 to 12.5 GHz "
        "with the sink of this leg off (pad, junctions, device drains and wires). With the sink on, the pad also "
        "sees the on switches' common source and the sink's tail-gate network, which the V-t tables carry. The V-t "
        "tables were taken with the pad capacitance in place, the other leg in its 50 ohm fixture to 0.7 V and "
        "all 32 units switching together. Rising is this leg's sink turning off.",
        "Each edge is given into two fixtures, 50 ohm to 0.7 V and 50 ohm to ground, from one transistor bench "
        "and on one time axis, so a tool can solve the pull-up and pull-down switching from the pair. The 0.7 V "
        "fixture is the operating load and comes first. Into ground the low state pulls the pin to "
        f"{typ['ground_fixture']['dc_low_v']:.3f} V at {typ['corner']}, where the sink is out of saturation "
        "and the falling edge is slower.",
        "The V-I tables are DC sweeps of the forced pin with the clock static and every tap latch checked for "
        "full steering, the other leg in its 50 ohm fixture to 0.7 V. Their levels in the fixture agree with the "
        "settled V-t levels, which were taken with the clock running.",
        "The FFE is modelled in the algorithmic model, which scales each tap from the measured unit steps.",
    ]
    notes += [
        "Vmeas is the leg's mid swing, the mean of its high and low levels in the 50 ohm fixture to 0.7 V, and "
        "Rref, Vref and Cref name that fixture. For the pair it is Rref_diff, 100 ohm across the pins, which "
        "gives the same differential swing. [Model Spec] gives each of them at each corner.",
        "Vmeas also sets the pin voltage at which pyibis-ami, and a tool like it, takes the output impedance from "
        "the [Pullup] and [Pulldown] slopes, so it is read where the sink operates and not at Vdd/2.",
        "The [Diff Pin] row gives vdiff 0 V, as IBIS asks of an output-only pair.",
        "R_pkg, L_pkg and C_pkg are zero by intent, because the model stands at the die pads. A tool that puts "
        "its own default package in their place adds a package that this die does not have.",
    ]
    if one:
        notes.append(f"This file holds the {names[0]} corner alone, in the typ column. The min and max columns "
                     "are NA.")
    else:
        ranked = sorted(corners[1:], key=lambda corner: corner["c_comp_f"])
        notes.append("typ is the tt corner, min the ss corner and max the ff corner, except for C_comp, which "
                     "is listed by value: typ {} ({}), min {} ({}), max {} ({}). [C Comp Corner] gives the same "
                     "values by corner.".format(
                         *(part for corner in (typ, ranked[0], ranked[1])
                           for part in (f"{si(corner['c_comp_f'])}F", corner["corner"]))))
    count = 3
    c_comp = [corner["c_comp_f"] for corner in corners]
    if not one:
        c_comp = [c_comp[0], min(c_comp[1:]), max(c_comp[1:])]
        if not c_comp[1] <= c_comp[0] <= c_comp[2]:
            raise IbisError("the tt C_comp of {} does not lie between the ss and ff values, so no column order "
                            "gives min <= typ <= max with typ at tt".format(si(c_comp[0]) + "F"))
    out = [
        "[IBIS Ver]      7.0",
        "[File Name]     soartx.ibs",
        "[File Rev]      1.0",
        "[Date]          " + source.get("date", ""),
        "[Source]",
    ]
    out += wrap(source["text"] + " Generated file; do not edit, regenerate with make ibis.")
    out += ["[Notes]"]
    for note in notes:
        out += wrap(note)
    out += [
        "|",
        "[Component]     soartx",
        "[Manufacturer]  soartx",
        "[Package]",
        "| variable       typ         min         max",
        "R_pkg            0           NA          NA",
        "L_pkg            0           NA          NA",
        "C_pkg            0           NA          NA",
        "| die-level model, no package",
        "[Pin]  signal_name  model_name",
        "txp    txp          soartx_tx",
        "txn    txn          soartx_tx",
        "vdd    VDD          POWER",
        "vss    VSS          GND",
        # I/O Buffer Information Specification, Component Description, [Diff Pin] usage rules: vdiff is the
        # threshold of Input and I/O pins and is 0 V on an output-only pair
        "[Diff Pin]  inv_pin  vdiff  tdelay_typ  tdelay_min  tdelay_max",
        "txp         txn      0      0           NA          NA",
        "|",
        "[Model]         soartx_tx",
        "Model_type      Output",
        f"Vmeas = {vmeas(typ):.4f}",
        *(f"{name} = {value:g}" for name, value in REFERENCE_LOAD.items()),
        "| variable       typ        min        max",
        "C_comp     " + columns(c_comp, count),
        "|",
        "[C Comp Corner]",
        "| variable       typ        min        max",
        "C_comp     " + columns([corner["c_comp_f"] for corner in corners], count),
        "|",
        "[Model Spec]",
        "| variable       typ        min        max",
        "Vmeas      " + "".join(f"{value:>11.4f}" for value in map(vmeas, corners))
        + f"{'NA':>11}" * (count - len(corners)),
        *(f"{name:<11}" + f"{value:>11g}" * len(corners) + f"{'NA':>11}" * (count - len(corners))
          for name, value in REFERENCE_LOAD.items()),
        "|",
        "[Voltage Range]     " + plain(vdd, "{:.3f}", count),
        "[Temperature Range] " + plain(temp, "{:g}", count),
        "|",
        "[Pulldown]",
        "| voltage      I(typ)     I(min)     I(max)",
    ]
    for k, volts in enumerate(PIN_VOLTS):
        out.append(f"{volts:8.2f}   " + columns([corner["pulldown_a"][k] for corner in corners], count))
    out += ["|", "[Pullup]", "| Vdd - Vpin   I(typ)     I(min)     I(max)"]
    for k, volts in enumerate(PIN_VOLTS):
        out.append(f"{volts:8.2f}   " + columns([corner["pullup_a"][k] for corner in corners], count))
    out += ["|", "[Ramp]", "| variable       typ              min              max"]
    for label, name in (("dV/dt_r", "rising"), ("dV/dt_f", "falling")):
        cells = []
        for corner in corners:
            volts, seconds = ramp(corner["edges"][name])
            cells.append(f"{volts:.4f}/{si(seconds)}")
        cells += ["NA"] * (count - len(cells))
        out.append(f"{label:<10}" + "".join(f"{cell:>17}" for cell in cells))
    out.append("R_load = 50")
    for keyword, name in (("[Rising Waveform]", "rising"), ("[Falling Waveform]", "falling")):
        for ohms, volts, times, values in edge_tables(corners, name):
            out += ["|", keyword, f"R_fixture = {ohms:g}", f"V_fixture = {volts:g}", f"V_fixture_min = {volts:g}",
                    f"V_fixture_max = {volts:g}", "C_fixture = 0",
                    "| time             V(typ)       V(min)       V(max)"]
            for k, moment in enumerate(times):
                out.append(f"{si(moment):>10}  " + columns([column[k] for column in values], count))
    out += ["|", "[Algorithmic Model]", "Executable Linux_gcc_64 soartx_tx.so soartx_tx.ami",
            "[End Algorithmic Model]", "|", "[End]"]
    return "\n".join(out) + "\n"


def write_ami(corners, blocks, header_lines):
    one = len(corners) == 1
    tables = [unit_steps(data)[1] for data in blocks]
    references = [unit_reference(corner) for corner in corners]
    times_ref = unit_steps(blocks[0])[0]
    while len(tables) < 3:
        tables.append(tables[0])
        references.append(references[0])
    names = [corner["corner"] for corner in corners]
    residual = duty_residual()
    ui_diff = []
    for name in names:
        if name not in residual:
            raise IbisError(f"no even and odd UI difference is recorded for corner {name}")
        ui_diff.append(residual[name])
    while len(ui_diff) < 3:
        ui_diff.append(ui_diff[0])

    rows = []
    for k, moment in enumerate(times_ref):
        cells = [f"{moment:.1f}"] + [f"{table[tap][k]:.6f}" for table in tables for tap in TAPS]
        rows.append("            (" + " ".join(cells) + ")")
    labels = " ".join(f'"{label}"' for label in
                      ["time_ps"] + [f"{tap}_{column}" for column in ("typ", "min", "max") for tap in TAPS])
    corner_note = (f"the {names[0]} corner alone, repeated in the typ, min and max columns" if one
                   else "typ tt, min ss, max ff")
    lines = [f"| {line}" for line in header_lines]
    lines += [
        "(soartx_tx",
        f"    (Description \"soartx 25 Gb/s NRZ current-mode Tx, FFE pre 3, main 31, post 15 units; {corner_note}\")",
        "    (Reserved_Parameters",
        "        (AMI_Version (Usage Info) (Type String) (Value \"7.0\"))",
        "        (Init_Returns_Impulse (Usage Info) (Type Boolean) (Value True))",
        "        (GetWave_Exists (Usage Info) (Type Boolean) (Value True))",
        "        (Modulation (Usage Info) (Type String) (Value \"NRZ\"))",
        "        (Max_Init_Aggressors (Usage Info) (Type Integer) (Value 0))",
        "    )",
        "    (Model_Specific",
        "        (tx_taps (Usage In) (Type String)",
        "            (Description \"TAPS register as pre/main/post units, one of the 64 legal settings; 0/31/0 is "
        "the FFE off\")",
        "            (Format List",
    ]
    settings = [f'"{pre}/{main}/{post}"' for pre, main, post in legal_settings()]
    lines += ["                " + " ".join(settings[k:k + 8]) for k in range(0, len(settings), 8)]
    lines += [
        "            )",
        "            (Default \"{}/{}/{}\")".format(*TAPS_DEFAULT),
        "        )",
        "        (unit_step (Usage In) (Type Float)",
        "            (Description \"step of one unit of each tap at the pad, mV differential into 50 ohm a leg to "
        "0.7 V, time from the tap's slot\")",
        "            (Format Table",
        f"            (Labels {labels})",
    ]
    lines += rows
    lines += [
        "            )",
        "        )",
        "        (unit_reference (Usage In) (Type Float) (Format Corner "
        + " ".join(f"{value:.6f}" for value in references)
        + ") (Description \"settled pad level in mV of all 32 units steered together, 50 ohm a leg to 0.7 V\"))",
        "        (corner_column (Usage In) (Type Integer) (Format Corner 0 1 2)"
        " (Description \"unit_step columns of the simulation corner\"))",
        "        (ui_diff (Usage In) (Type Float) (Format Corner "
        + " ".join(f"{value:.3f}" for value in ui_diff)
        + ") (Description \"even less odd unit interval at the pad in ps, signed\"))",
        "    )",
        ")",
    ]
    return "\n".join(lines) + "\n"


def corner_pair(text, option):
    parts = text.split(",")
    if len(parts) != 2 or not all(parts):
        raise IbisError(f"{option} takes IBIS_JSON,BLOCKS_JSON, not {text!r}")
    return load(parts[0]), load_blocks(parts[1])


def write(typ, minimum, maximum, out, source_text, date=""):
    if typ is None:
        raise IbisError("--typ is needed: min and max columns stand on a typ column")
    if (minimum is None) != (maximum is None):
        raise IbisError("give both --min and --max, or neither")
    pairs = [corner_pair(typ, "--typ")]
    if minimum is not None:
        pairs += [corner_pair(minimum, "--min"), corner_pair(maximum, "--max")]
    corners = [pair[0] for pair in pairs]
    blocks = [pair[1] for pair in pairs]
    for corner, data in zip(corners, blocks):
        if data.get("corner") != corner["corner"]:
            raise IbisError(f"blocks.json of corner {data.get('corner')} is paired with ibis.json of corner "
                            f"{corner['corner']}")
    if len(corners) == 3:
        order = [corner["corner"] for corner in corners]
        if order != ["tt", "ss", "ff"]:
            raise IbisError(f"the typ, min and max columns must be tt, ss and ff, not {', '.join(order)}")
    ibs = write_ibs(corners, {"text": source_text, "date": date})
    ami = write_ami(corners, blocks, wrap(source_text + " Generated file; do not edit, regenerate with make ibis."))
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "soartx.ibs").write_text(ibs)
    (out / "soartx_tx.ami").write_text(ami)
    return out / "soartx.ibs", out / "soartx_tx.ami"


# CHECK

def check_model(folder):
    """Parses folder/soartx.ibs and soartx_tx.ami with pyibis-ami and opens the library that the .ibs names.

    Returns the count of parser errors and warnings, with each message."""
    import ctypes
    import logging

    from pyibisami.ami.configurator import AMIParamConfigurator
    from pyibisami.ibis.file import IBISModel
    from pyibisami.ibis.parser import parse_ibis_file

    class Collect(logging.Handler):
        def __init__(self):
            super().__init__(logging.WARNING)
            self.messages = []

        def emit(self, record):
            self.messages.append(record.getMessage())

    folder = Path(folder)
    problems = []
    collect = Collect()
    logger = logging.getLogger("pyibisami.ibis")
    logger.addHandler(collect)
    try:
        ibs = folder / "soartx.ibs"
        try:
            text = ibs.read_text()
        except OSError as error:
            raise IbisError(f"cannot read {ibs}: {error.strerror}") from None
        status, parsed = parse_ibis_file(text)
        if status != "Success!":
            problems.append(f"soartx.ibs: {status}")
        problems += [f"soartx.ibs: {warning}" for warning in parsed.get("warnings", [])]
        if status == "Success!":
            try:
                IBISModel(str(ibs))
            except ValueError as error:
                problems.append(f"soartx.ibs: {error}")
        try:
            ibis_file.check_fixtures(ibis_file.parse(text, str(ibs)))
        except ibis_file.IbisFileError as error:
            problems.append(f"soartx.ibs: {error}")
    finally:
        logger.removeHandler(collect)
    problems += [f"soartx.ibs log: {message}" for message in collect.messages]

    executables = re.findall(r"(?m)^Executable\s+\S+\s+(\S+)\s+(\S+)\s*$", text)
    if len(executables) != 1:
        problems.append(f"soartx.ibs has {len(executables)} Executable lines, not one")
    else:
        library, ami = (folder / name for name in executables[0])
        try:
            configurator = AMIParamConfigurator(ami.read_text())
            if configurator.ami_parsing_errors:
                problems.append(f"{ami.name}: {configurator.ami_parsing_errors.strip()}")
        except OSError as error:
            problems.append(f"cannot read {ami}: {error.strerror}")
        try:
            handle = ctypes.CDLL(str(library.resolve()))
            for symbol in ("AMI_Init", "AMI_GetWave", "AMI_Close"):
                if not hasattr(handle, symbol):
                    problems.append(f"{library.name} has no {symbol}")
        except OSError as error:
            problems.append(f"cannot load {library}: {error}")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m model.ibis")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("bench", help="run the IBIS deck and write FOLDER/ibis.json")
    run.add_argument("--header", required=True)
    run.add_argument("--netlist", required=True)
    run.add_argument("--folder", required=True)
    emit = commands.add_parser("write", help="write soartx.ibs and soartx_tx.ami")
    emit.add_argument("--typ", help="IBIS_JSON,BLOCKS_JSON of the typ column")
    emit.add_argument("--min", dest="minimum", help="IBIS_JSON,BLOCKS_JSON of the min column (ss)")
    emit.add_argument("--max", dest="maximum", help="IBIS_JSON,BLOCKS_JSON of the max column (ff)")
    emit.add_argument("--out", required=True)
    emit.add_argument("--source", required=True, help="the command and commit that write the files")
    emit.add_argument("--date", default=datetime.date.today().isoformat())
    inspect = commands.add_parser("check", help="parse soartx.ibs and soartx_tx.ami and load the library")
    inspect.add_argument("--folder", required=True)
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "bench":
            result = bench(arguments.header, arguments.netlist, arguments.folder)
            for name, value in figures(result).items():
                print(f"{name} = {value:.6g}")
        elif arguments.command == "check":
            problems = check_model(arguments.folder)
            for problem in problems:
                print(f"ibis: {problem}", file=sys.stderr)
            print(f"ibis_errors = {len(problems)}")
            return 1 if problems else 0
        else:
            for path in write(arguments.typ, arguments.minimum, arguments.maximum, arguments.out,
                              arguments.source, arguments.date):
                print(f"wrote {path}")
    except (IbisError, BlocksError) as error:
        print(f"ibis: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
