import argparse
import json
import math
import sys

import numpy as np

from model.duty import DCC_CODES, DutyModel, load_blocks
from model import wrdata
from model.wrdata import read_table


class MeasureError(Exception):
    pass


# INPUTS

def read_columns(path, count):
    """Rows of a whitespace table with a given number of columns and increasing time in the first."""
    data = read_table(path, count, MeasureError)
    if np.any(np.diff(data[:, 0]) <= 0):
        line = int(np.argmax(np.diff(data[:, 0]) <= 0)) + 2
        raise MeasureError(f"{path}: time does not increase at data line {line}")
    return data


def read_bits(path):
    return wrdata.read_bits(path, MeasureError)


# CROSSINGS

def crossings(time, value, start=None):
    """Times of the zero crossings, interpolated, with +1 for rising and -1 for falling."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    sign = value > 0
    index = np.nonzero(sign[1:] != sign[:-1])[0]
    fraction = value[index] / (value[index] - value[index + 1])
    times = time[index] + fraction * (time[index + 1] - time[index])
    directions = np.where(sign[index + 1], 1, -1)
    if start is not None:
        keep = times >= start
        times, directions = times[keep], directions[keep]
    return times, directions


# UI DIFFERENCE

def transitions(bits):
    """Boundary index k (start of bit k) and direction of every change in a bit sequence."""
    bits = np.asarray(bits).astype(int)
    boundary = np.nonzero(bits[1:] != bits[:-1])[0] + 1
    return boundary, np.where(bits[boundary] > 0, 1, -1)


def align(times, directions, bits, ui, start, first, count, min_latency, max_latency):
    """Boundary index of every crossing, from the one latency that matches the sent transitions.

    The crossings are folded onto the UI grid, and a latency in whole bits is accepted only if every
    change of the window appears as exactly one crossing of its direction, with no other crossing there.
    """
    if len(times) < 4:
        raise MeasureError(f"{len(times)} crossings at the pads, too few for a PRBS window")
    phase = (times - start) / ui
    angle = np.angle(np.mean(np.exp(2j * np.pi * phase)))
    offset = angle / (2 * np.pi)
    slots = np.round(phase - offset).astype(int)

    boundary, expected = transitions(bits)
    inside = (boundary >= first) & (boundary < first + count)
    boundary, expected = boundary[inside], expected[inside]
    if len(boundary) == 0:
        raise MeasureError("the window holds no bit change")
    wanted = dict(zip(boundary.tolist(), expected.tolist()))

    matches = []
    for latency in range(min_latency, max_latency + 1):
        found = {}
        clean = True
        for slot, direction in zip(slots.tolist(), directions.tolist()):
            index = slot - latency
            if first <= index < first + count:
                if index in found or wanted.get(index) != direction:
                    clean = False
                    break
                found[index] = direction
        if clean and len(found) == len(wanted):
            matches.append(latency)
    if len(matches) != 1:
        what = "no latency" if not matches else f"latencies {matches}"
        raise MeasureError(f"{what} between {min_latency} and {max_latency} UI match the sent bits "
                           "crossing for crossing")
    latency = matches[0]
    index = slots - latency
    keep = (index >= first) & (index < first + count)
    residual = (phase - offset - slots)[keep] * ui
    return index[keep], directions[keep], residual, latency


def even_odd(index, residual, ui):
    """Even and odd UI from the mean crossing offset of edges that start even and odd bits."""
    even = residual[index % 2 == 0]
    odd = residual[index % 2 == 1]
    if len(even) == 0 or len(odd) == 0:
        raise MeasureError("edges on one clock phase only, so no UI difference can be read")
    shift = odd.mean() - even.mean()
    return ui + shift, ui - shift


def measure(time, pad, bits, ui, start, first, count, min_latency=0, max_latency=40):
    if ui <= 0 or count < 2 or first < 1:
        raise MeasureError("ui and count must be positive and the window must start after bit 0")
    if first + count > len(bits):
        raise MeasureError(f"sent bits hold {len(bits)} bits, fewer than the window's end at {first + count}")
    times, directions = crossings(time, pad, start)
    index, direction, residual, latency = align(times, directions, bits, ui, start, first, count,
                                                min_latency, max_latency)
    figures = {"latency_ui": latency, "edges": len(index)}
    for name, chosen in (("", np.ones_like(direction, dtype=bool)), ("_rise", direction > 0),
                         ("_fall", direction < 0)):
        even_ui, odd_ui = even_odd(index[chosen], residual[chosen], ui)
        figures[f"even_ui{name}_ps"] = even_ui * 1e12
        figures[f"odd_ui{name}_ps"] = odd_ui * 1e12
        figures[f"ui_diff{name}_ps"] = (even_ui - odd_ui) * 1e12
    figures["ui_diff_worst_ps"] = worst([figures["ui_diff_rise_ps"], figures["ui_diff_fall_ps"]])
    return figures


def worst(values):
    """The value of largest magnitude, with its sign; the first one on a tie."""
    values = list(values)
    if not values:
        raise MeasureError("no values to pick the worst from")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError("a value to pick the worst from is not finite")
    return max(values, key=abs)


# CLOCK DUTY

def clock_error(time, clock, start, stop=None):
    """Half the mean high time less the mean low time of a differential clock, in seconds."""
    times, directions = crossings(time, clock, start)
    if stop is not None:
        keep = times <= stop
        times, directions = times[keep], directions[keep]
    if len(times) < 5:
        raise MeasureError(f"{len(times)} clock crossings in the window, too few for a duty figure")
    if np.any(directions[1:] == directions[:-1]):
        raise MeasureError("the clock crosses zero twice in the same direction")
    lengths = np.diff(times)
    high = lengths[directions[:-1] > 0]
    low = lengths[directions[:-1] < 0]
    return 0.5 * (high.mean() - low.mean())


# SEED PARAMETERS
# The per-seed duty keys of blocks.json, from the 1010 segments of one transient. Phase a puts the ones in
# the CK12-high bits, so high less low time is D + P there and -D + P in phase b, where D is the UI
# difference and P the pulse-width part.

def read_segments(path):
    """(tap, phase, code, duty_ps, start, stop) of every segment; tap is main (alone) or run (run taps)."""
    segments = []
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 7 or fields[1] not in ("main", "run") or fields[2] not in ("a", "b"):
            raise MeasureError(f"{path} line {number}: expected 'name main|run a|b code duty_ps start stop'")
        try:
            segments.append((fields[1], fields[2], int(fields[3]), float(fields[4]),
                             float(fields[5]), float(fields[6])))
        except ValueError:
            raise MeasureError(f"{path} line {number}: code, duty, start or stop is not a number") from None
    return segments


def seed_duty(time, pad, segments, det_gain_mv_per_ps, taps, clock_error_ps):
    """dcc curve, clock gain, pulse-width part and run-tap skew at code 0, from 1010 segments.

    The tree does not pass both signs of clock error alike, so the gain is the secant from no error to
    the clock error of the run that the parameters are for.
    """
    high_low = {}
    for tap, phase, code, duty_ps, start, stop in segments:
        key = (tap, phase, code, duty_ps)
        if key in high_low:
            raise MeasureError(f"segment {tap} {phase} {code} {duty_ps:g} appears twice")
        high_low[key] = 2e12 * clock_error(time, pad, start, stop)

    def difference(tap, duty_ps):
        for phase in ("a", "b"):
            if (tap, phase, 0, duty_ps) not in high_low:
                raise MeasureError(f"no segment {tap} {phase} 0 {duty_ps:g}")
        return 0.5 * (high_low[(tap, "a", 0, duty_ps)] - high_low[(tap, "b", 0, duty_ps)])

    if clock_error_ps == 0:
        raise MeasureError("a clock gain needs a clock error other than 0")
    path = difference("main", 0.0)
    clock_gain = (difference("main", float(clock_error_ps)) - path) / clock_error_ps
    pulse_width = 0.5 * (high_low[("main", "a", 0, 0.0)] + high_low[("main", "b", 0, 0.0)])
    codes = sorted(code for tap, phase, code, duty in high_low if tap == "main" and phase == "a" and duty == 0)
    curve = [path if code == 0 else high_low[("main", "a", code, 0.0)] - pulse_width for code in codes]

    # The run taps on 1010 weigh each selector by its units, as the duty model does. Only that weighted
    # sum is measured, so it is shared equally by pre and post.
    run_skew = difference("run", 0.0) - path
    pre, main, post = taps
    side = (pre + post) / (pre + main + post)
    skew = run_skew / side if side > 0 else 0.0
    return {
        "dcc_codes": codes,
        "dcc_ui_diff_ps": curve,
        "clock_gain": clock_gain,
        "pwd_mv": pulse_width * det_gain_mv_per_ps,
        "tap_skew_ps": {"pre": skew, "main": 0.0, "post": skew},
        "path_ps": path,
        "pwd_ps": pulse_width,
        "run_taps_skew_ps": run_skew,
    }


def trim_midpoint_mv(codes, trim_mv, flip):
    """Offset that puts the comparator's flip between trim codes flip - 1 and flip."""
    table = dict(zip(codes, trim_mv))
    if flip not in table or flip - 1 not in table:
        raise MeasureError(f"flip code {flip} has no neighbour below it in the trim table")
    return -0.5 * (table[flip - 1] + table[flip])


def flip_codes(model, trim, taps):
    """DCC codes at which the plain and the swapped 1010 reads change sign, on the model."""
    flips = []
    for swap in (0, 1):
        signs = [model.decision(code, trim, swap, 0, 0, taps) ^ swap
                 for code in range(DCC_CODES[0], DCC_CODES[1] + 1)]
        change = [index for index in range(1, len(signs)) if signs[index] != signs[index - 1]]
        flips.append(DCC_CODES[0] + change[0] if change else None)
    return flips


# SUMMARY

def read_figures(path):
    """The 'name = number' lines of one run's record."""
    figures = {}
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    for line in lines:
        name, equals, value = line.partition("=")
        if not equals:
            continue
        try:
            figures[name.strip()] = float(value)
        except ValueError:
            raise MeasureError(f"{path}: '{line.strip()}' is not a number") from None
    return figures


def summary(records):
    """Worst UI difference and least applied clock error over the runs."""
    if not records:
        raise MeasureError("no run records")
    for path, figures in records:
        for name in ("ui_diff_worst_ps", "clock_error_ps"):
            if name not in figures:
                raise MeasureError(f"{path} has no {name}")
    return {
        "ui_diff_ps": abs(worst(figures["ui_diff_worst_ps"] for _, figures in records)),
        "clock_error_ps": min(abs(figures["clock_error_ps"]) for _, figures in records),
        "runs": len(records),
    }


# COMMAND

def seed_blocks(args):
    data = read_columns(args.wave, 3)
    try:
        with open(args.nominal) as handle:
            blocks = json.load(handle)
        duty = blocks["duty"]
        gain = float(duty["det_gain_mv_per_ps"])
        trim_codes, trim_mv = list(duty["det_trim_codes"]), list(duty["det_trim_mv"])
    except OSError as error:
        raise MeasureError(f"cannot read {args.nominal}: {error.strerror}") from None
    except (ValueError, KeyError, TypeError):
        raise MeasureError(f"{args.nominal} has no usable duty section") from None

    taps = tuple(abs(int(field)) for field in args.taps.split(","))
    if len(taps) != 3 or taps[1] <= 0:
        raise MeasureError(f"taps '{args.taps}' are not pre,main,post with main enabled")
    measured = seed_duty(data[:, 0], data[:, 1], read_segments(args.segments), gain, taps, args.clock_error_ps)
    offset = trim_midpoint_mv(trim_codes, trim_mv, args.trim_flip)
    for key in ("dcc_codes", "dcc_ui_diff_ps", "clock_gain", "pwd_mv", "tap_skew_ps"):
        duty[key] = measured[key]
    duty["det_offset_mv"] = offset
    with open(args.out, "w") as handle:
        json.dump(blocks, handle)
        handle.write("\n")
    return {"ui_diff_code0_ps": measured["path_ps"], "pwd_ps": measured["pwd_ps"],
            "clock_gain": measured["clock_gain"], "run_taps_skew_ps": measured["run_taps_skew_ps"],
            "det_offset_mv": offset, "trim_flip": args.trim_flip}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m model.duty_measure")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("run", help="even and odd UI at the pads and the applied clock duty of one run")
    run.add_argument("--wave", required=True,
                     help="time, pad difference, clock difference at the slice and at the bench source")
    run.add_argument("--sent", required=True)
    run.add_argument("--ui", type=float, default=40e-12)
    run.add_argument("--start-ns", type=float, required=True, help="time of the grid's bit 0")
    run.add_argument("--first", type=int, required=True)
    run.add_argument("--count", type=int, default=254)
    run.add_argument("--max-latency", type=int, default=40)
    seed = commands.add_parser("seed", help="a seed's blocks.json from its 1010 segments and detector flip")
    seed.add_argument("--wave", required=True, help="time, pad difference, clock difference")
    seed.add_argument("--segments", required=True)
    seed.add_argument("--nominal", required=True, help="blocks.json of the corner without mismatch")
    seed.add_argument("--trim-flip", type=int, required=True, help="lowest trim code that reads 1 with cal")
    seed.add_argument("--taps", required=True, help="pre,main,post of the run segments")
    seed.add_argument("--clock-error-ps", type=float, required=True, help="clock error of the run to train for")
    seed.add_argument("--out", required=True)
    flips = commands.add_parser("flips", help="plain and swapped DCC flip codes on the model")
    flips.add_argument("--blocks", required=True)
    flips.add_argument("--clock-error-ps", type=float, required=True)
    flips.add_argument("--trim", type=int, required=True)
    flips.add_argument("--taps", required=True, help="pre,main,post")
    total = commands.add_parser("summary", help="worst figures over the run records")
    total.add_argument("records", nargs="+")
    args = parser.parse_args(argv)

    try:
        if args.command == "run":
            data = read_columns(args.wave, 4)
            bits = read_bits(args.sent)
            start = args.start_ns * 1e-9
            figures = measure(data[:, 0], data[:, 1], bits, args.ui, start, args.first, args.count,
                              0, args.max_latency)
            window = (start + (args.first + figures["latency_ui"]) * args.ui, None)
            window = (window[0], window[0] + args.count * args.ui)
            figures["clock_error_ps"] = 1e12 * clock_error(data[:, 0], data[:, 3], *window)
            figures["clock_error_pin_ps"] = 1e12 * clock_error(data[:, 0], data[:, 2], *window)
        elif args.command == "seed":
            figures = seed_blocks(args)
        elif args.command == "flips":
            taps = tuple(abs(int(field)) for field in args.taps.split(","))
            model = DutyModel(load_blocks(args.blocks)["duty"], clock_error_ps=args.clock_error_ps)
            # A read that keeps its sign over the whole range has no flip code. The loop then ends in
            # dcc_fail at an end stop, and the bench still measures that code on the transistors.
            figures = {}
            for name, code in zip(("plain", "swapped"), flip_codes(model, args.trim, taps)):
                figures[f"flip_{name}_found"] = int(code is not None)
                if code is not None:
                    figures[f"flip_{name}"] = code
        else:
            figures = summary([(path, read_figures(path)) for path in args.records])
    except (MeasureError, ValueError) as error:
        print(f"duty_measure: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
