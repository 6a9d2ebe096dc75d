import argparse
import logging
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.signal import fftconvolve

from model import far_end, ibis_file, lane_model
from model.channel import VARIANTS

UI = 40e-12
DT = 1e-12                 # UI / 40, the Init and GetWave sample interval
SPAN_UI = far_end.FAR_SPAN_UI
BAND_HZ = 200e9            # as far as the model bench's source impedance reaches
LEG_LOAD_OHM = 50.0        # far-end termination per leg, sets the operating point
TERMINATION_V = 0.7        # the edges come from the V-t tables into LEG_LOAD_OHM to this supply
SLOPE_STEP_V = 0.05
TAPS_PARAMETER = "tx_taps"
TAIL_UI = 3                # rest after the last bit, so the latency and the post tap run out
UI_DIFF_PARAMETER = "ui_diff"

# The transistor lane's eye is read on a 0.25 ps phase grid. At its centre the height falls by up to 3 mV a ps,
# so the AMI eye is read on the same grid, not on the 1 ps sample grid.
PHASES = np.arange(-120, 121) * UI / 160


class AmiTxError(Exception):
    pass


# IBIS FILE

class _Counter(logging.Handler):
    def __init__(self):
        super().__init__(logging.DEBUG)
        self.problems = 0
        self.detail = []

    def emit(self, record):
        if record.levelno >= logging.WARNING:
            self.problems += 1
        self.detail.append(record.getMessage())


def load_ibis(path):
    """pyibis-ami's model of the file and its count of errors and warnings.

    The count is 1 for a failed parse, plus the warnings the parser returns, plus the warning and error
    records of the pyibisami.ibis loggers while it runs.
    """
    from pyibisami.ibis.file import IBISModel

    path = Path(path)
    if not path.is_file():
        raise AmiTxError(f"missing IBIS file {path}")
    logger = logging.getLogger("pyibisami.ibis")
    counter = _Counter()
    level = logger.level
    logger.addHandler(counter)
    logger.setLevel(logging.DEBUG)
    try:
        ibis = IBISModel(str(path))
        error = None
    except Exception as failure:   # pyibis-ami raises ValueError, and traits errors on odd tables
        ibis = None
        error = failure
    finally:
        logger.removeHandler(counter)
        logger.setLevel(level)

    if ibis is None:
        causes = [line for line in counter.detail if "expect" in line.lower() or "missing" in line.lower()]
        hint = f" ({causes[-1]})" if causes else ""
        return None, 1 + counter.problems, f"{error}{hint}"
    return ibis, len(ibis.model_dict.get("warnings", [])) + counter.problems, None


# LEG

@dataclass(frozen=True)
class Leg:
    vdd: float
    c_comp: float
    low_v: np.ndarray          # [Pulldown], pin voltage
    low_i: np.ndarray
    high_v: np.ndarray         # [Pullup], pin voltage
    high_i: np.ndarray

    def i_low(self, v):
        return np.interp(v, self.low_v, self.low_i)

    def i_high(self, v):
        return np.interp(v, self.high_v, self.high_i)


def corner_index(corner):
    if corner not in ibis_file.CORNERS:
        raise AmiTxError(f"corner must be one of {', '.join(ibis_file.CORNERS)}, not {corner}")
    return ibis_file.CORNERS.index(corner)


def leg(model, corner, c_comp_corner=None):
    """Tables of one leg at a column. Current is into the pin in both tables.

    C_comp is listed by value, so its min and max columns need not be the min and max corners. The corner's own
    value comes from [C Comp Corner] (c_comp_corner) where the file gives it."""
    index = corner_index(corner)
    curves = model.iv_data.curves if model.iv_data is not None else {}
    for keyword in ("pulldown", "pullup"):
        if keyword not in curves:
            raise AmiTxError(f"[Model] has no usable [{keyword.title()}] table")
    if model.vrange is None or model.ccomp is None:
        raise AmiTxError("[Model] needs [Voltage Range] and C_comp")
    vdd = float(model.vrange[index] if index < len(model.vrange) else model.vrange[0])
    values = [float(value) for value in model.ccomp]
    if c_comp_corner is not None:
        c_comp = float(c_comp_corner[corner])
    elif corner == "typ" or max(values) == min(values):
        c_comp = values[0]
    else:
        raise AmiTxError(f"C_comp is listed by value, so its {corner} column is not the {corner} corner's, and "
                         "the file has no [C Comp Corner]")

    low, high = curves["pulldown"], curves["pullup"]
    high_v = vdd - high.v[::-1]
    return Leg(vdd, c_comp, np.asarray(low.v), np.asarray(low.current(corner)), high_v,
               np.asarray(high.current(corner))[::-1])


def operating_point(tables):
    """Leg resistance, switched current and the voltage they are taken at (Vdd less a quarter of the swing)."""
    v = tables.vdd
    for _ in range(4):
        conductance = sum((function(v + SLOPE_STEP_V) - function(v - SLOPE_STEP_V)) / (2 * SLOPE_STEP_V)
                          for function in (tables.i_low, tables.i_high)) / 2
        if not conductance > 0:
            raise AmiTxError(f"the V-I tables give no positive output conductance at {v:.3f} V")
        r_leg = 1 / conductance
        i_switch = float(tables.i_low(v) - tables.i_high(v))
        swing = 2 * i_switch * far_end.parallel(r_leg, LEG_LOAD_OHM)
        v = tables.vdd - swing / 4
    if not i_switch > 0:
        raise AmiTxError("the [Pulldown] table sinks no more current than the [Pullup] table")
    return r_leg, i_switch, v


# EDGE

def switching_fraction(shape, corner, tables):
    """Fraction s of the sink that is on, from a V-t table into its fixture.

    (V_fixture - V) / R_fixture = C_comp dV/dt + I_high(V) + s (I_low(V) - I_high(V))
    """
    for name, value in shape.others.items():
        if value != 0:
            raise AmiTxError(f"[{shape.keyword.title()}] {name} = {value:g} is not modelled; only R_fixture and "
                             "V_fixture may be given")
    time = shape.time
    v = shape.voltage[corner]
    slope = np.gradient(v, time)
    fixture = (shape.v_fixture[corner] - v) / shape.r_fixture
    high = tables.i_high(v)
    span = tables.i_low(v) - high
    if np.any(span <= 0):
        raise AmiTxError(f"[{shape.keyword.title()}] runs where the sink switches no current")
    return np.clip((fixture - tables.c_comp * slope - high) / span, 0.0, 1.0)


def edge(tables_file, corner, tables, dt=DT):
    """Differential step shape of a data edge, from 0 to 1 on a dt grid, and its first time.

    A file may hold each edge into several fixtures. The one into the lane's own termination is used."""
    try:
        rising = tables_file.waveform("rising", LEG_LOAD_OHM, TERMINATION_V)
        falling = tables_file.waveform("falling", LEG_LOAD_OHM, TERMINATION_V)
    except ibis_file.IbisFileError as error:
        raise AmiTxError(str(error)) from None
    k_rise = switching_fraction(rising, corner, tables)
    k_fall = switching_fraction(falling, corner, tables)
    start = min(rising.time[0], falling.time[0])
    stop = max(rising.time[-1], falling.time[-1])
    grid = start + dt * np.arange(int(math.ceil((stop - start) / dt)) + 1)
    rise = np.interp(grid, rising.time, k_rise)
    fall = np.interp(grid, falling.time, k_fall)
    shape = (fall + 1 - rise) / 2
    change = shape[-1] - shape[0]
    if change < 0.5:
        raise AmiTxError(f"the rising and falling waveforms switch the sink by {change:.2f} of its current; they "
                         "must run from one state to the other")
    return (shape - shape[0]) / change, grid[0]


# ANALOG CHANNEL

def full_switch(r_leg, i_switch, c_comp, f, z_in):
    """Differential pad voltage of a full switch, into a differential input impedance z_in."""
    w = 2 * np.pi * np.asarray(f, dtype=float)
    z_leg = r_leg / (1 + 1j * w * r_leg * c_comp)
    return 2 * i_switch * far_end.parallel(z_leg, z_in / 2)


def far_end_transfer(r_leg, i_switch, c_comp, f, network):
    """Far-end voltage of a full switch through the line, with the far-end bench load."""
    abcd = network.a
    a, b, c, d = abcd[:, 0, 0], abcd[:, 0, 1], abcd[:, 1, 0], abcd[:, 1, 1]
    w = 2 * np.pi * np.asarray(f, dtype=float)
    z_load = far_end.parallel(far_end.FAR_LOAD_OHM, 1 / (1j * w * far_end.FAR_LOAD_FARAD))
    z_in = (a * z_load + b) / (c * z_load + d)
    return full_switch(r_leg, i_switch, c_comp, f, z_in) * z_load / (a * z_load + b)


def analog_impulse(shape, r_leg, i_switch, c_comp, line, dt=DT, span_ui=SPAN_UI, ui=UI):
    """Far-end impulse (V/s) for a unit change of the stimulus, from the edge shape."""
    count = int(round(span_ui * ui / dt))
    size = 1 << int(math.ceil(math.log2(2 * max(count, len(shape)))))
    f = np.fft.rfftfreq(size, dt)

    # The 1 kHz floor stands in for DC
    band = f <= BAND_HZ
    gain = np.zeros(len(f), dtype=complex)
    f_band = np.maximum(f[band], 1e3)
    gain[band] = far_end_transfer(r_leg, i_switch, c_comp, f_band, line(f_band))

    rate = np.diff(shape, prepend=shape[0]) / dt
    return np.fft.irfft(np.fft.rfft(rate, size) * gain, size)[:count]


# AMI MODEL

def ami_files(ibis, source):
    """The .ami file and library named by the Executable line for this platform."""
    model = ibis.model
    library, parameters = model.dll_file, model.ami_file
    if not library or not parameters:
        raise AmiTxError(f"{source}: pyibis-ami found no Executable line for this platform in [Model] {ibis.mod} "
                         "(its Platform_Compiler_Bits field must read like Linux_gcc_64)")
    library_path, parameter_path = ibis.resolve_file(library), ibis.resolve_file(parameters)
    if not library_path.is_file():
        raise AmiTxError(f"missing AMI library {library_path}, named by {source}")
    if not parameter_path.is_file():
        raise AmiTxError(f"missing AMI parameter file {parameter_path}, named by {source}")
    return library_path, parameter_path


def taps_value(taps):
    """The tx_taps setting, pre/main/post in units."""
    return "/".join(str(value) for value in taps)


def configure(parameter_path, corner, taps):
    from pyibisami.ami.configurator import AMIParamConfigurator
    from traits.api import TraitError

    try:
        configurator = AMIParamConfigurator(parameter_path.read_text())
    except (RuntimeError, ValueError, OSError) as error:
        raise AmiTxError(f"{parameter_path}: {error}") from None
    if configurator.ami_parsing_errors:
        raise AmiTxError(f"{parameter_path}: " + "; ".join(configurator.ami_parsing_errors))
    configurator.sim_corner = corner
    value = taps_value(taps)
    try:
        configurator.set_param_val(["Model_Specific", TAPS_PARAMETER], value)
    except (TraitError, ValueError, TypeError):
        raise AmiTxError(f"{TAPS_PARAMETER} = {value} is not one of the settings of {parameter_path.name}") from None
    return configurator


def reported_weights(text):
    return {name: float(value) for name, value in re.findall(r"\((w_pre|w_main|w_post)\s+([-+0-9.eE]+)\)", text)}


def run_ami(library_path, configurator, impulse, stimulus, ui_diff_ps=None):
    """Init and GetWave. Returns the Init output, the GetWave output and the weights the library reports.

    ui_diff_ps, when given, replaces the .ami's own even less odd UI for this run."""
    from pyibisami.ami.model import AMIModel

    parameters = configurator.input_ami_params
    if ui_diff_ps is not None:
        if UI_DIFF_PARAMETER not in parameters:
            raise AmiTxError(f"the AMI parameters hold no {UI_DIFF_PARAMETER} to set")
        if not math.isfinite(ui_diff_ps):
            raise AmiTxError(f"{UI_DIFF_PARAMETER} of {ui_diff_ps} ps is not a number")
        parameters[UI_DIFF_PARAMETER] = float(ui_diff_ps)
    init = configurator.get_init(bit_time=UI, sample_interval=DT, channel_response=impulse, ami_params=parameters)
    try:
        model = AMIModel(str(library_path))
    except OSError as error:
        raise AmiTxError(f"cannot load AMI library {library_path}: {error}") from None
    except AttributeError as error:
        raise AmiTxError(f"{library_path} lacks an AMI entry point: {error}") from None

    # pyibis-ami ignores AMI_Init's return value, so a failure shows only in its message
    model.initialize(init)
    message = (model.msg or b"").decode(errors="replace")
    weights = reported_weights(model.ami_params_out)
    if message or len(weights) != 3:
        raise AmiTxError(f"AMI_Init of {library_path.name} failed: {message or 'no weights reported'}")

    init_out = np.array(model.initOut)
    wave, _, _ = model.getWave(np.asarray(stimulus, dtype=float), bits_per_call=int(math.ceil(len(stimulus) *
                                                                                            DT / UI)))
    return init_out, np.asarray(wave), weights


# EYE

def stimulus_of(bits, per_ui):
    return np.concatenate((np.repeat(np.where(np.asarray(bits) > 0, 0.5, -0.5), per_ui),
                           np.zeros(TAIL_UI * per_ui)))


def read_eye(time, v, bits, first_sample_s, history, compare):
    """The lane model's eye, on the phase grid of the transistor lane's measure."""
    return lane_model.eye(time, v, bits, first_sample_s, UI, history, PHASES, compare)


def ami_eye(ibs_path, corner, taps, bits, history, compare, channel="channel14", ladder=False, ui_diff_ps=None):
    """Eye of a transmitter built from the parsed .ibs and the AMI library, far-end pads on the channel's line.

    With ladder, the channel is the SPICE ladder that the transistor lane runs. ui_diff_ps replaces the .ami's
    even less odd UI, for example with the lane's own."""
    ibs_path = Path(ibs_path)
    ibis, errors, failure = load_ibis(ibs_path)
    result = {"ibis_errors": errors}
    if ibis is None:
        raise AmiTxError(f"pyibis-ami could not parse {ibs_path}: {failure}", result)
    try:
        tables_file = ibis_file.read(ibs_path, ibis.mod)
    except ibis_file.IbisFileError as error:
        raise AmiTxError(str(error), result) from None
    if corner not in tables_file.corners:
        raise AmiTxError(f"{ibs_path} holds no {corner} column in its V-t tables", result)
    pins = {name.split("(")[0] for name, entry in ibis.comp_.pins.items() if entry[0] == ibis.mod}
    pairs = [pair for pair in tables_file.diff_pins if {pair.pin, pair.inv_pin} <= pins]
    if not pairs:
        raise AmiTxError(f"{ibs_path}: no [Diff Pin] row pairs two pins of [Model] {ibis.mod}", result)
    if pairs[0].tdelay[corner] != 0:
        raise AmiTxError(f"{ibs_path}: a [Diff Pin] tdelay of {pairs[0].tdelay[corner]:g} s is not modelled", result)

    try:
        library_path, parameter_path = ami_files(ibis, ibs_path)
        configurator = configure(parameter_path, corner, taps)
        tables = leg(ibis.model, corner, tables_file.c_comp_corner)
        r_leg, i_switch, v_operating = operating_point(tables)
        shape, _ = edge(tables_file, corner, tables)
        network = far_end.ladder_network if ladder else far_end.channel_network
        impulse = analog_impulse(shape, r_leg, i_switch, tables.c_comp, lambda f: network(f, channel))

        per_ui = int(round(UI / DT))
        stimulus = stimulus_of(bits, per_ui)
        init_out, wave, weights = run_ami(library_path, configurator, impulse, stimulus, ui_diff_ps)
    except AmiTxError as error:
        raise AmiTxError(str(error), result) from None

    # Bit 0's sample point is the peak of the Init pulse
    pulse = np.convolve(init_out, np.ones(per_ui))[:len(init_out)] * DT
    peak_s = int(np.argmax(pulse)) * DT
    far = fftconvolve(wave, impulse) * DT
    init_far = fftconvolve(stimulus, init_out) * DT
    time = DT * np.arange(len(far))
    try:
        eye = read_eye(time, far, bits, peak_s, history, compare)
        init_eye = read_eye(time, init_far, bits, peak_s, history, compare)
    except lane_model.ModelError as error:
        raise AmiTxError(str(error), result) from None

    result.update({"r_leg_ohm": r_leg, "i_switch_a": i_switch, "v_operating": v_operating,
                   "c_comp_f": tables.c_comp, "weights": weights, "ui_diff_ps": ui_diff_ps,
                   "eye_height_mv": eye["eye_height_mv"], "eye_width_ui": eye["eye_width_ui"],
                   "init_eye_height_mv": init_eye["eye_height_mv"], "init_eye_width_ui": init_eye["eye_width_ui"]})
    return result


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m model.ami_tx")
    parser.add_argument("--ibs", required=True, help="IBIS file whose [Algorithmic Model] names the .ami and library")
    parser.add_argument("--corner", default="typ", choices=ibis_file.CORNERS, help="IBIS column and AMI corner")
    parser.add_argument("--taps", required=True, help="pre,main,post unit counts, e.g. 3,21,8")
    parser.add_argument("--bits", required=True, help="bits sent as 0/1 text, the first --history not compared")
    parser.add_argument("--history", type=int, default=lane_model.HISTORY_BITS, help="leading bits not compared")
    parser.add_argument("--compare", type=int, help="bits compared after the history (default: all the rest)")
    parser.add_argument("--channel", default="channel14", choices=VARIANTS, help="line between the pads")
    parser.add_argument("--ladder", action="store_true", help="the channel's SPICE ladder, as the transistor lane runs it")
    parser.add_argument("--ui-diff-ps", type=float, help="even less odd UI for GetWave in place of the .ami's own")
    arguments = parser.parse_args(argv)

    try:
        taps = tuple(int(value) for value in arguments.taps.split(","))
        if len(taps) != 3:
            raise ValueError
    except ValueError:
        print(f"ami_tx: taps '{arguments.taps}' are not three integers pre,main,post", file=sys.stderr)
        return 1

    try:
        bits = lane_model.read_bits(arguments.bits)
        result = ami_eye(arguments.ibs, arguments.corner, taps, bits, arguments.history, arguments.compare,
                         arguments.channel, arguments.ladder, arguments.ui_diff_ps)
    except lane_model.ModelError as error:
        print(f"ami_tx: {error}", file=sys.stderr)
        return 1
    except AmiTxError as error:
        partial = error.args[1] if len(error.args) > 1 else {}
        if "ibis_errors" in partial:
            print(f"ibis_errors = {partial['ibis_errors']}")
        print(f"ami_tx: {error.args[0]}", file=sys.stderr)
        return 1

    compared = len(bits) - arguments.history if arguments.compare is None else arguments.compare
    print(f"ibis_errors = {result['ibis_errors']}")
    print("\n".join(f"{name} = {value}" for name, value in zip(("pre", "main", "post"), taps)))
    for name in ("w_pre", "w_main", "w_post"):
        print(f"ami_{name} = {result['weights'][name]:.6f}")
    print(f"ami_r_leg_ohm = {result['r_leg_ohm']:.3f}")
    print(f"ami_i_switch_ma = {result['i_switch_a'] * 1e3:.4f}")
    print(f"ami_c_comp_ff = {result['c_comp_f'] * 1e15:.3f}")
    if result["ui_diff_ps"] is not None:
        print(f"ami_ui_diff_ps = {result['ui_diff_ps']:.4f}")
    print(f"ami_eye_height_mv = {result['eye_height_mv']:.4f}")
    print(f"ami_eye_width_ui = {result['eye_width_ui']:.4f}")
    print(f"ami_init_eye_height_mv = {result['init_eye_height_mv']:.4f}")
    print(f"ami_bits_in_eye = {compared}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
