import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure import lane_measure
from model import ami_tx, ibis_file
from model.ibis import wrap
from model.prbs import PERIOD, prbs7_bits

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "runs" / "lane_ci.txt"
RELEASE = ROOT / "ibis"
LIBRARY = ROOT / "build" / "ami" / "soartx_tx.so"
VENV = ROOT / "build" / "pybert" / "venv"
CHANNEL = ROOT / "channel" / "channel14.s4p"
RUNNER = ROOT / "measure" / "pybert_run.py"

COLUMNS = {"tt": "typ", "ss": "min", "ff": "max"}
AIM_PCT = 10.0
BIT_RATE_GBPS = 25.0
UI = 1e-9 / BIT_RATE_GBPS
NBITS = 1000               # PyBERT's least
LEAD_BITS = 128            # ahead of the compared bits, as in the lane
MAX_LATENCY_UI = 100       # under one PRBS7 period, so the alignment cannot slip by a whole period
CHANNEL_DB = 14.0
CHANNEL_TOLERANCE_DB = 0.3
NYQUIST_HZ = 12.5e9
RX_OHM = 100.0
RX_LEG_PF = 0.15
READ_BACK_TOLERANCE = 1e-9


class PyBertError(Exception):
    pass


# LANE RECORD

@dataclass(frozen=True)
class LaneRecord:
    run: str
    taps: tuple
    eye_height_mv: float
    eye_width_ui: float


RECORD_ROW = re.compile(r"\|\s*(tt|ss|ff)\s*\|\s*(\d+)/(\d+)/(\d+)\s*\|\s*(\d+\.?\d*) mVppd\s*\|"
                        r"\s*(\d*\.?\d+) UI\s*\|")


def read_record(path, corner):
    """The taps and transistor eye of one corner from a lane record's table."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise PyBertError(f"cannot read the lane record {path}: {error.strerror}") from None
    title = lines[0].strip() if lines else ""
    rows = {}
    for number, line in enumerate(lines, start=1):
        if not re.match(r"\s*\|\s*(tt|ss|ff)\s*\|", line):
            continue
        match = RECORD_ROW.fullmatch(line.strip())
        if not match:
            raise PyBertError(f"{path}:{number}: cannot read the row '{line.strip()}' as corner, taps, mVppd, UI")
        name = match.group(1)
        if name in rows:
            raise PyBertError(f"{path}:{number}: corner {name} is given twice")
        height, width = float(match.group(5)), float(match.group(6))
        if not (height > 0 and 0 < width <= 1):
            raise PyBertError(f"{path}:{number}: an eye of {height} mVppd and {width} UI is not an open eye")
        rows[name] = LaneRecord(title, tuple(int(match.group(k)) for k in (2, 3, 4)), height, width)
    if corner not in rows:
        raise PyBertError(f"the lane record {path} has no row for {corner}")
    return rows[corner]


# ONE-CORNER MODEL
# PyBERT reads the typ column alone, so a corner other than tt needs a copy whose typ column holds it.

COLUMN_INDEX = {"typ": 0, "min": 1, "max": 2}
TABLE_KEYWORDS = {"pulldown", "pullup", "gnd clamp", "power clamp", "ramp", "rising waveform", "falling waveform",
                  "c comp corner", "model spec"}
ARGUMENT_KEYWORDS = {"voltage range", "temperature range", "pullup reference", "pulldown reference",
                     "power clamp reference", "gnd clamp reference"}
FORMAT_CORNER = re.compile(r"\(\s*Format\s+Corner\s+(\S+)\s+(\S+)\s+(\S+)\s*\)")
CORNER_INPUT = re.compile(r"\(\s*(\w+)\s+\(Usage\s+In\)\s*\(Type\s+\w+\)\s*"
                          r"\(Format\s+Corner\s+(\S+)\s+(\S+)\s+(\S+)\s*\)")
COLUMN_NOTE = "typ is the tt corner"


def pick(values, column, where):
    value = values[COLUMN_INDEX[column]]
    if value.upper() == "NA":
        raise PyBertError(f"{where}: the {column} column is NA")
    return [value, "NA", "NA"]


def one_corner_ibs(text, column, heading):
    """The .ibs with the given column moved into typ and NA in min and max.

    C_comp comes from [C Comp Corner] and Vmeas from [Model Spec] where a file gives them by corner."""
    lines = text.splitlines()
    found = ibis_file.sections(text, "the .ibs")
    by_corner = {}
    for section in found:
        if section.model and section.keyword in ("c comp corner", "model spec"):
            for _, row in section.rows:
                tokens = row.split()
                if len(tokens) == 4:
                    by_corner[tokens[0].lower()] = tokens[1:]

    for section in found:
        if not section.model:
            continue
        where = f"the .ibs, line {section.line}"
        if section.keyword in ARGUMENT_KEYWORDS:
            tokens = section.argument.split()
            if len(tokens) != 3:
                raise PyBertError(f"{where}: [{section.keyword}] does not give typ, min and max")
            lines[section.line - 1] = f"[{section.keyword.title()}] " + " ".join(pick(tokens, column, where))
            continue
        if section.keyword != "model" and section.keyword not in TABLE_KEYWORDS:
            continue
        for number, row in section.rows:
            where = f"the .ibs, line {number}"
            if "=" in row:
                name = row.split("=")[0].strip().lower()
                if section.keyword == "model" and name in by_corner:
                    lines[number - 1] = f"{row.split('=')[0].strip()} = {pick(by_corner[name], column, where)[0]}"
                continue
            tokens = row.split()
            if len(tokens) == 4:
                values = by_corner.get(tokens[0].lower(), tokens[1:]) if section.keyword == "model" else tokens[1:]
                lines[number - 1] = "  ".join([tokens[0]] + pick(values, column, where))
            elif section.keyword != "model" and column != "typ":
                raise PyBertError(f"{where}: [{section.keyword}] row '{row}' holds no {column} column")
    notes = next((section for section in found if section.keyword == "notes"), None)
    if notes is not None and notes.rows:
        # The release note on the columns, C_comp's order by value included, is the last note and is
        # wrong for the copy, so the copy says what its columns hold instead.
        first = next((number for number, row in notes.rows if row.startswith(COLUMN_NOTE)), None)
        last = notes.rows[-1][0]
        corner = next(name for name, value in COLUMNS.items() if value == column)
        note = wrap(f"This file holds the {corner} corner alone, in the typ column. The min and max columns "
                    "are NA.")
        if first is None:
            lines[last - 1:last] = [lines[last - 1], *note]
        else:
            lines[first - 1:last] = note
    return "\n".join([f"| {line}" for line in heading] + lines) + "\n"


def one_corner_ami(text, column, heading):
    """The .ami with every Format Corner input giving the column's value in typ, min and max."""
    index = COLUMN_INDEX[column] + 1
    result, count = FORMAT_CORNER.subn(
        lambda match: "(Format Corner {0} {0} {0})".format(match.group(index)), text)
    if count == 0:
        raise PyBertError("the .ami has no Format Corner input, so it cannot follow the corner")
    return "\n".join(f"| {line}" for line in heading) + "\n" + result


def with_vmeas(text, volts):
    """A Vmeas line in [Model], for a tool that takes the output impedance there."""
    lines = text.splitlines()
    found = ibis_file.sections(text, "the .ibs")
    model = next((section for section in found if section.keyword == "model"), None)
    if model is None:
        raise PyBertError("the .ibs has no [Model]")
    for number, row in model.rows:
        if re.match(r"Vmeas\s*=", row, re.IGNORECASE):
            lines[number - 1] = f"Vmeas = {volts:g}"
            break
    else:
        lines.insert(model.line, f"Vmeas = {volts:g}")
    return "\n".join(lines) + "\n"


def without_vmeas(text):
    """The .ibs with Vmeas taken out of [Model] and [Model Spec], and [Model Spec] with it when nothing is left."""
    lines = text.splitlines()
    found = ibis_file.sections(text, "the .ibs")
    drop = set()
    for section in found:
        if section.keyword not in ("model", "model spec"):
            continue
        rows = [(number, row) for number, row in section.rows if re.match(r"Vmeas\b", row, re.IGNORECASE)]
        drop.update(number for number, _ in rows)
        if section.keyword == "model spec" and len(rows) == len(section.rows):
            end = next((other.line for other in found if other.line > section.line), len(lines) + 1)
            drop.update(range(section.line, end))
    if not any(re.match(r"Vmeas\s*=", lines[number - 1].strip(), re.IGNORECASE) for number in drop):
        raise PyBertError("the .ibs gives no Vmeas in [Model]")
    return "\n".join(line for number, line in enumerate(lines, start=1) if number not in drop) + "\n"


# C_COMP ENTRY
# PyBERT 11.2 sets Cs to C_comp / 2 and its channel function halves Cs again as two pads in series, so the line
# sees C_comp / 4 differential instead of C_comp / 2. The copy PyBERT loads gives twice the pad's C_comp.

C_COMP_ENTRY = 2.0
CS_TOLERANCE = 1e-6


def with_c_comp_entry(text, entry):
    """C_comp of [Model], and of [C Comp Corner] where given, set to entry in typ and NA in min and max."""
    if not (np.isfinite(entry) and entry > 0):
        raise PyBertError(f"a C_comp entry of {entry} F is not a capacitance")
    lines = text.splitlines()
    written = set()
    for section in ibis_file.sections(text, "the .ibs"):
        if section.keyword not in ("model", "c comp corner"):
            continue
        for number, row in section.rows:
            tokens = row.split()
            if tokens and tokens[0].lower() == "c_comp":
                if len(tokens) != 4:
                    raise PyBertError(f"the .ibs, line {number}: '{row}' does not give C_comp at typ, min and max")
                lines[number - 1] = f"{tokens[0]}  {entry * 1e15:.6g}f  NA  NA"
                written.add(section.keyword)
    if "model" not in written:
        raise PyBertError("the .ibs has no C_comp row in [Model]")
    return "\n".join(lines) + "\n"


def expected_cs(pad_c_comp, loaded_c_comp, entry):
    """The Cs that PyBERT must report: the pad's own C_comp with the entry, half the loaded one without."""
    if entry:
        if abs(loaded_c_comp - C_COMP_ENTRY * pad_c_comp) > CS_TOLERANCE * loaded_c_comp:
            raise PyBertError(f"the copy gives C_comp {loaded_c_comp * 1e15:.3f} fF, not {C_COMP_ENTRY:g} times the "
                              f"pad's {pad_c_comp * 1e15:.3f} fF")
        return pad_c_comp
    return loaded_c_comp / 2


def model_values(text):
    """Vmeas (None when absent) and the typ C_comp of [Model], as pyibis-ami reads them."""
    found = ibis_file.sections(text, "the .ibs")
    model = next((section for section in found if section.keyword == "model"), None)
    if model is None:
        raise PyBertError("the .ibs has no [Model]")
    vmeas = c_comp = None
    for number, row in model.rows:
        where = f"the .ibs, line {number}"
        match = re.fullmatch(r"Vmeas\s*=\s*(\S+)", row, re.IGNORECASE)
        if match:
            vmeas = ibis_file.number(match.group(1), where)
        tokens = row.split()
        if len(tokens) == 4 and tokens[0].lower() == "c_comp":
            c_comp = ibis_file.number(tokens[1], where)
    if c_comp is None:
        raise PyBertError("the .ibs has no C_comp row in [Model]")
    return vmeas, c_comp


def executable_names(text):
    found = re.findall(r"(?m)^\s*Executable\s+\S+\s+(\S+)\s+(\S+)\s*$", text)
    if len(found) != 1:
        raise PyBertError(f"the .ibs has {len(found)} Executable lines, not one")
    return found[0]


# TAPS
# The release .ami takes tx_pre, tx_main and tx_post. A model whose tx_taps takes one of the legal
# settings as pre/main/post text is served too.

TAP_INPUTS = ("tx_pre", "tx_main", "tx_post")


def tap_settings(ami_text, taps):
    pre, main, post = taps
    if re.search(r"\(\s*tx_taps\s", ami_text):
        return {"tx_taps": f"{pre}/{main}/{post}"}
    if all(re.search(rf"\(\s*{name}\s", ami_text) for name in TAP_INPUTS):
        return dict(zip(TAP_INPUTS, (pre, main, post)))
    raise PyBertError("the .ami declares neither tx_taps nor tx_pre, tx_main and tx_post")


def corner_inputs(ami_text, column):
    """Every Format Corner input of the .ami with its value in the given column."""
    index = COLUMN_INDEX[column]
    found = {match.group(1): match.group(2 + index) for match in CORNER_INPUT.finditer(ami_text)}
    if not found:
        raise PyBertError("the .ami has no Format Corner input, so it cannot follow the corner")
    return found


def sent_inputs(text):
    """Name and value of every leaf of the AMI_Init parameter string that PyBERT logged, quotes taken off."""
    return {name: value.strip().strip('"') for name, value in re.findall(r"\((\w+)\s+([^()]+)\)", text)}


def same_value(sent, asked):
    try:
        return float(sent) == float(asked)
    except ValueError:
        return str(sent) == str(asked)


# SOURCE

@dataclass(frozen=True)
class Source:
    vod: float              # open-circuit differential amplitude of a full switch, sink current times R_leg
    r_leg: float
    i_switch: float
    vdd: float
    c_comp: float           # the pad's own C_comp at the column
    edge: np.ndarray        # differential step from 0 to 1 on the DT grid of model.ami_tx, or None


def c_comp_by_corner(ibs_path):
    """C_comp of each corner from [C Comp Corner], None when the file has none."""
    try:
        text = Path(ibs_path).read_text()
        found = [section for section in ibis_file.sections(text, str(ibs_path)) if section.keyword == "c comp corner"]
        if len(found) > 1:
            raise PyBertError(f"{ibs_path} has {len(found)} [C Comp Corner] keywords")
        return ibis_file.c_comp_corner(found[0], str(ibs_path)) if found else None
    except OSError as error:
        raise PyBertError(f"cannot read {ibs_path}: {error.strerror}") from None
    except ibis_file.IbisFileError as error:
        raise PyBertError(str(error)) from None


def source(ibs_path, column, with_edge=False):
    """The corner's source as the project reads the .ibs: V-I tables, C_comp by corner and, when asked, the V-t
    edge. Without the edge no V-t table is read, so the number of fixtures does not matter."""
    try:
        ibis, _, failure = ami_tx.load_ibis(ibs_path)
    except ami_tx.AmiTxError as error:
        raise PyBertError(str(error)) from None
    if ibis is None:
        raise PyBertError(f"pyibis-ami could not parse {ibs_path}: {failure}")
    try:
        tables = ami_tx.leg(ibis.model, column, c_comp_by_corner(ibs_path))
        r_leg, i_switch, _ = ami_tx.operating_point(tables)
        edge = ami_tx.edge(ibis_file.read(ibs_path, ibis.mod), column, tables)[0] if with_edge else None
    except (ami_tx.AmiTxError, ibis_file.IbisFileError) as error:
        raise PyBertError(f"{ibs_path}: {error}") from None
    return Source(i_switch * r_leg, r_leg, i_switch, tables.vdd, tables.c_comp, edge)


def thevenin(ibs_path, column):
    """Open-circuit differential amplitude of a full switch (sink current times R_leg), from the V-I tables."""
    found = source(ibs_path, column)
    return found.vod, found.r_leg, found.i_switch, found.vdd


# EDGE IN THE CHANNEL
# PyBERT drives its analog model with an ideal edge. For the study of that edge, the corner's V-t edge is
# multiplied into the through paths of the channel. PyBERT builds the channel from SDD21 and the reference
# impedance alone, so this equals a source with that edge, apart from the edge acting twice on the round
# trip between the two ends' small reflections.

THROUGH = ((2, 0), (3, 0), (2, 1), (3, 1))     # receiver port from transmitter port, zero-based


def edge_response(shape, dt, f):
    """Transfer function of a step that follows shape (from 0 to 1, on a dt grid) instead of an ideal step."""
    shape = np.asarray(shape, dtype=float)
    if len(shape) < 2 or not np.all(np.isfinite(shape)):
        raise PyBertError("the edge needs at least two finite samples")
    if abs(shape[0]) > 1e-9 or abs(shape[-1] - 1) > 1e-9:
        raise PyBertError(f"the edge runs from {shape[0]:g} to {shape[-1]:g}, not from 0 to 1")
    steps = np.diff(shape, prepend=0.0)
    delay = dt * np.arange(len(steps))
    return np.exp(-2j * np.pi * np.outer(np.asarray(f, dtype=float), delay)) @ steps


def read_touchstone4(path):
    """Frequencies and S of a 4-port Touchstone file in Hz and RI, as model.channel writes it."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise PyBertError(f"cannot read the channel {path}: {error.strerror}") from None
    option = next((line for line in lines if line.startswith("#")), None)
    if option is None or option.split()[1:] != ["Hz", "S", "RI", "R", "50"]:
        raise PyBertError(f"{path}: the option line must be '# Hz S RI R 50', not '{option}'")
    values = []
    for number, line in enumerate(lines, start=1):
        text = line.split("!")[0].strip()
        if not text or text.startswith("#"):
            continue
        try:
            values += [float(field) for field in text.split()]
        except ValueError:
            raise PyBertError(f"{path}:{number}: non-numeric value in '{text}'") from None
    if not values or len(values) % 33:
        raise PyBertError(f"{path}: {len(values)} numbers do not make rows of a frequency and 16 complex S")
    rows = np.array(values).reshape(-1, 33)
    s = (rows[:, 1::2] + 1j * rows[:, 2::2]).reshape(-1, 4, 4)
    return rows[:, 0], s


def sdd21(s):
    return (s[:, 2, 0] - s[:, 2, 1] - s[:, 3, 0] + s[:, 3, 1]) / 2


def edged_channel(channel, shape, dt, path):
    """The channel with the edge in its through paths, written to path. Its loss at Nyquist in dB."""
    f, s = read_touchstone4(channel)
    response = edge_response(shape, dt, f)
    s = s.copy()
    for far, near in THROUGH:
        s[:, far, near] *= response
        s[:, near, far] *= response
    lines = [f"! {Path(channel).name} with a V-t edge in its through paths, written by measure.pybert_bench.",
             "! Ports 1 and 2 at the transmitter end, 3 and 4 at the receiver end, as in the original.",
             "# Hz S RI R 50"]
    for frequency, matrix in zip(f, s):
        pairs = " ".join(f"{value.real:.9g} {value.imag:.9g}" for value in matrix.ravel())
        lines.append(f"{frequency:.9g} {pairs}")
    Path(path).write_text("\n".join(lines) + "\n")
    return -20 * np.log10(np.interp(NYQUIST_HZ, f, np.abs(sdd21(s))))


# QT LIBRARIES

QT_FILES = ("Qt/plugins/platforms/libqoffscreen.so", "Qt/lib/libQt6Core.so.6", "Qt/lib/libQt6Gui.so.6",
            "Qt/lib/libQt6Widgets.so.6")
DEBIAN_PACKAGES = {
    "libEGL.so.1": "libegl1", "libGL.so.1": "libgl1", "libGLX.so.0": "libglx0", "libGLdispatch.so.0": "libglvnd0",
    "libOpenGL.so.0": "libopengl0", "libX11.so.6": "libx11-6", "libxcb.so.1": "libxcb1", "libXau.so.6": "libxau6",
    "libXdmcp.so.6": "libxdmcp6", "libfontconfig.so.1": "libfontconfig1", "libfreetype.so.6": "libfreetype6",
    "libglib-2.0.so.0": "libglib2.0-0t64", "libgthread-2.0.so.0": "libglib2.0-0t64",
    "libxkbcommon.so.0": "libxkbcommon0", "libdbus-1.so.3": "libdbus-1-3", "libz.so.1": "zlib1g",
    "libzstd.so.1": "libzstd1", "libpng16.so.16": "libpng16-16t64", "libexpat.so.1": "libexpat1",
}


def missing_libraries(ldd_text):
    return sorted({match.group(1) for match in re.finditer(r"(?m)^\s*(\S+)\s+=>\s+not found", ldd_text)})


def missing_message(missing):
    named = [f"{library} ({DEBIAN_PACKAGES.get(library, 'no Debian package known here')})" for library in missing]
    packages = sorted({DEBIAN_PACKAGES[library] for library in missing if library in DEBIAN_PACKAGES})
    text = "PyBERT's Qt cannot run offscreen here, these libraries are missing: " + ", ".join(named)
    if packages:
        text += f". Install them with: apt-get install {' '.join(packages)}"
    return text


def check_qt(venv):
    if not (Path(venv) / "bin" / "python").is_file():
        raise PyBertError(f"PyBERT's environment {venv} is missing; make pybert builds it from "
                          "requirements-pybert.txt")
    found = sorted((Path(venv) / "lib").glob("python*/site-packages/PySide6"))
    if not found:
        raise PyBertError(f"PySide6 is missing from {venv}; make pybert installs it from requirements-pybert.txt")
    files = [found[0] / name for name in QT_FILES]
    absent = [str(path) for path in files if not path.is_file()]
    if absent:
        raise PyBertError(f"PySide6 in {venv} lacks {', '.join(absent)}")
    try:
        result = subprocess.run(["ldd", *map(str, files)], capture_output=True, text=True)
    except FileNotFoundError:
        raise PyBertError("ldd is missing, so the Qt libraries cannot be checked") from None
    if result.returncode != 0:
        raise PyBertError(f"ldd failed on PySide6's Qt libraries: {result.stderr.strip()}")
    missing = missing_libraries(result.stdout)
    if missing:
        raise PyBertError(missing_message(missing))


# PYBERT OUTPUT

@dataclass
class PyBertWave:
    header: dict
    time: np.ndarray
    far: np.ndarray
    bits: np.ndarray


WAVE_HEADER = re.compile(r"#\s*(\w+)\s*=\s?(.*)")
WAVE_COLUMNS = ["time_s", "rx_in_v"]
NEEDED = ("pybert_version", "ui_s", "rs_ohm", "cs_f", "ibis_c_comp_f", "channel_loss_db", "bit_rate", "vod", "rin",
          "cin", "ami_out", "ami_message", "bits")
NUMERIC = ("ui_s", "rs_ohm", "cs_f", "ibis_c_comp_f", "channel_loss_db", "bit_rate", "vod", "rin", "cin")


def read_wave(path):
    """PyBERT's far-end waveform and the run's settings as pybert_run.py wrote them."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise PyBertError(f"cannot read PyBERT's waveform {path}: {error.strerror}") from None
    header = {}
    rows = []
    in_table = False
    for number, line in enumerate(lines, start=1):
        where = f"{path}:{number}"
        if not in_table:
            if line.startswith("#"):
                match = WAVE_HEADER.fullmatch(line.rstrip())
                if not match:
                    raise PyBertError(f"{where}: cannot read the header line '{line}'")
                if match.group(1) in header:
                    raise PyBertError(f"{where}: {match.group(1)} is given twice")
                header[match.group(1)] = match.group(2).strip()
            elif line.split() == WAVE_COLUMNS:
                in_table = True
            else:
                raise PyBertError(f"{where}: expected a header line or the column line '{' '.join(WAVE_COLUMNS)}'")
            continue
        fields = line.split()
        if len(fields) != 2:
            raise PyBertError(f"{where}: {len(fields)} columns, not 2")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise PyBertError(f"{where}: non-numeric value in '{line.strip()}'") from None
    if not in_table:
        raise PyBertError(f"{path} has no column line '{' '.join(WAVE_COLUMNS)}'")

    missing = [name for name in NEEDED if name not in header]
    if missing:
        raise PyBertError(f"{path} lacks {', '.join(missing)} in its header")
    for name in NUMERIC:
        try:
            header[name] = float(header[name])
        except ValueError:
            raise PyBertError(f"{path}: {name} = {header[name]} is not a number") from None
    if not re.fullmatch(r"[01]+", header["bits"]):
        raise PyBertError(f"{path}: bits must be 0 and 1 only")
    bits = np.array([int(bit) for bit in header["bits"]], dtype=np.int8)

    if len(rows) < 2:
        raise PyBertError(f"{path} holds too few samples ({len(rows)})")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise PyBertError(f"{path} holds values that are not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        line = int(np.argmax(np.diff(data[:, 0]) <= 0)) + 2
        raise PyBertError(f"{path}: time does not increase at sample {line}")
    if data[-1, 0] - data[0, 0] < (len(bits) - 1) * header["ui_s"]:
        raise PyBertError(f"{path}: the waveform ends before the last of its {len(bits)} bits")
    return PyBertWave(header, data[:, 0], data[:, 1], bits)


# EYE

def lane_window(bits, lead=LEAD_BITS, parity=0):
    """First bit of the compared window: the lane's 127 PRBS7 bits, from an even bit after the lead.

    The AMI model's GetWave stretches the even unit intervals, and the lane's IBIS-AMI comparison sends its
    compared bits from an even one, so the parity moves the eye (about 2 mV at tt). parity 1 takes the first
    copy from an odd bit instead, to size that."""
    target = prbs7_bits(PERIOD)
    bits = np.asarray(bits)
    for start in range(lead + (lead + parity) % 2, len(bits) - PERIOD + 1, 2):
        if np.array_equal(bits[start:start + PERIOD], target):
            return start
    kind = "an odd" if parity else "an even"
    raise PyBertError(f"PyBERT's {len(bits)} bits hold no copy of the lane's 127 PRBS7 bits from {kind} bit "
                      f"after the first {lead}")


def far_end_eye(wave, vdd, parity=0):
    first = lane_window(wave.bits, parity=parity)
    try:
        measured = lane_measure.measure(wave.time, wave.far, None, wave.bits, wave.header["ui_s"], vdd, first,
                                        PERIOD, start=wave.time[0], max_latency=MAX_LATENCY_UI)
    except lane_measure.MeasureError as error:
        raise PyBertError(f"the lane's measurement failed on PyBERT's waveform: {error}") from None
    return first, measured.figures


def error_pct(value, reference):
    return (value - reference) / reference * 100


def verdict(figures, lane, corner):
    """None when the eye is open and within the aim of the transistor eye, otherwise the reason."""
    height = figures["eye_height_mv"]
    error = error_pct(height, lane.eye_height_mv)
    if figures["bit_errors"] or abs(error) > AIM_PCT:
        return (f"the PyBERT eye at {corner} misses the {AIM_PCT:g} % aim: {height:.2f} against "
                f"{lane.eye_height_mv:.2f} mVppd on transistors ({error:+.2f} %), {figures['bit_errors']} bit errors")
    return None


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def check_run(wave, settings, inputs=None, cs=None, loaded_c_comp=None, channel_db=CHANNEL_DB):
    """Refuses a run whose channel, settings or AMI model PyBERT did not take as asked.

    inputs, when given, are the AMI inputs that PyBERT must have sent to AMI_Init, by name. cs is the Cs
    that PyBERT must report and loaded_c_comp the C_comp that the copy gives, both in F."""
    header = wave.header
    loss = header["channel_loss_db"]
    if abs(loss - channel_db) > CHANNEL_TOLERANCE_DB:
        raise PyBertError(f"PyBERT read the channel at {loss:.2f} dB at 12.5 GHz, not {channel_db:.2f} "
                          f"+-{CHANNEL_TOLERANCE_DB:g} dB; check the port order (renumber)")
    if loaded_c_comp is not None:
        read = header["ibis_c_comp_f"]
        if not abs(read - loaded_c_comp) <= CS_TOLERANCE * loaded_c_comp:
            raise PyBertError(f"pyibis-ami read C_comp {read * 1e15:.3f} fF from the copy, which gives "
                              f"{loaded_c_comp * 1e15:.3f} fF")
    if cs is not None and not abs(header["cs_f"] - cs) <= CS_TOLERANCE * cs:
        raise PyBertError(f"PyBERT took Cs {header['cs_f'] * 1e15:.3f} fF where {cs * 1e15:.3f} fF was expected, "
                          "so its handling of C_comp is not the one the C_comp entry makes up for")
    for name, asked in (("bit_rate", settings["bit_rate_gbps"]), ("vod", settings["vod"]),
                        ("rin", settings["rin"]), ("cin", settings["cin_pf"])):
        if abs(header[name] - asked) > READ_BACK_TOLERANCE * max(abs(asked), 1.0):
            raise PyBertError(f"PyBERT ran with {name} = {header[name]:g}, not the {asked:g} asked for")
    if abs(header["ui_s"] - UI) > READ_BACK_TOLERANCE * UI:
        raise PyBertError(f"PyBERT ran with a UI of {header['ui_s']:g} s, not {UI:g} s")
    if header["ami_message"]:
        raise PyBertError(f"the AMI model's AMI_Init said: {header['ami_message']}")
    if inputs:
        if not header.get("ami_in"):
            raise PyBertError("PyBERT logged no AMI_Init input parameters, so the taps and corner inputs it sent "
                              "cannot be checked")
        sent = sent_inputs(header["ami_in"])
        for name, asked in inputs.items():
            if name not in sent:
                raise PyBertError(f"PyBERT sent no {name} to AMI_Init (it sent '{header['ami_in']}')")
            if not same_value(sent[name], asked):
                raise PyBertError(f"PyBERT sent {name} {sent[name]} to AMI_Init, not {asked}")

    # PyBERT logs the model's outputs from GetWave only
    weights = ami_tx.reported_weights(header["ami_out"])
    if settings["getwave"] and len(weights) != 3:
        raise PyBertError(f"the AMI model's GetWave reported no tap weights to PyBERT (output '{header['ami_out']}')")
    return weights


# RUN

def release_line(release):
    """The commit that wrote the .ibs, from its [Source]."""
    text = (Path(release) / "soartx.ibs").read_text()
    found = re.search(r"\bcommit\s+([0-9a-f]{7,40}(?:-dirty)?)(?![\w-])", text.split("[Notes]")[0])
    return f"written at commit {found.group(1)}" if found else "no commit named in its [Source]"


def corner_heading(corner, column, source):
    return [f"The {corner} column ({column}) of {shown(source)} in typ, written by measure.pybert_bench for",
            "PyBERT, which reads the typ column alone. Not a release file."]


def prepare_model(folder, corner, release, library, c_comp=None, vmeas=None, typ_column=False, drop_vmeas=False):
    """The copy of the release files that PyBERT loads, with the corner's column in typ at ss and ff.

    With c_comp, the pad's own C_comp in F, the copy gives the C_comp entry in its place."""
    column = COLUMNS[corner]
    ibs_source, ami_source = Path(release) / "soartx.ibs", Path(release) / "soartx_tx.ami"
    for path in (ibs_source, ami_source, Path(library)):
        if not path.is_file():
            raise PyBertError(f"missing {path}" + ("; run make ami" if path == Path(library) else ""))
    ibs, ami = ibs_source.read_text(), ami_source.read_text()
    library_name, ami_name = executable_names(ibs)

    if column != "typ" and not typ_column:
        ibs = one_corner_ibs(ibs, column, corner_heading(corner, column, ibs_source))
        ami = one_corner_ami(ami, column, corner_heading(corner, column, ami_source))
    if drop_vmeas:
        ibs = without_vmeas(ibs)
    if vmeas is not None:
        ibs = with_vmeas(ibs, vmeas)
    if c_comp is not None:
        ibs = with_c_comp_entry(ibs, C_COMP_ENTRY * c_comp)
        ibs = (f"| C_comp is entered at {C_COMP_ENTRY:g} times the pad's {c_comp * 1e15:.2f} fF, because PyBERT "
               "halves it twice.\n" + ibs)

    model = Path(folder) / "model"
    model.mkdir(parents=True, exist_ok=True)
    (model / "soartx.ibs").write_text(ibs)
    (model / ami_name).write_text(ami)
    shutil.copyfile(library, model / library_name)
    return model / "soartx.ibs", ami, ibs


def run_pybert(venv, folder, settings):
    python = Path(venv) / "bin" / "python"
    if not python.is_file():
        raise PyBertError(f"PyBERT's environment {venv} is missing; make pybert builds it from "
                          "requirements-pybert.txt")
    folder = Path(folder)
    settings_path, wave_path, log_path = folder / "settings.json", folder / "pybert_wave.txt", folder / "pybert.log"
    settings_path.write_text(json.dumps(settings, indent=2) + "\n")
    wave_path.unlink(missing_ok=True)

    environment = dict(os.environ, QT_QPA_PLATFORM="offscreen")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log_path, "w") as log:
        result = subprocess.run([str(python), str(RUNNER), str(settings_path), str(wave_path)], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT, env=environment)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if result.returncode != 0:
        raise PyBertError(f"PyBERT stopped with exit status {result.returncode}; see {log_path}")
    return wave_path, cpu


def parse_arguments(argv):
    parser = argparse.ArgumentParser(prog="python -m measure.pybert_bench",
                                     description="The release IBIS-AMI model in PyBERT over the 14 dB channel, "
                                                 "against the transistor lane's eye.")
    parser.add_argument("--corner", required=True, choices=COLUMNS)
    parser.add_argument("--folder", help="run folder (default build/pybert/CORNER)")
    parser.add_argument("--record", default=str(RECORD), help="lane record with the corner's taps and eye")
    parser.add_argument("--release", default=str(RELEASE), help="folder of soartx.ibs and soartx_tx.ami")
    parser.add_argument("--library", default=str(LIBRARY), help="the AMI library")
    parser.add_argument("--channel", default=str(CHANNEL), help="Touchstone file of the line")
    parser.add_argument("--venv", default=str(VENV), help="PyBERT's environment")

    # One setting at a time, to size the behaviours that move the eye
    study = parser.add_argument_group("studies")
    study.add_argument("--vod", type=float, help="Tx vod in V instead of sink current times R_leg")
    study.add_argument("--cin-pf", type=float, default=RX_LEG_PF, help="Rx capacitance a leg, pF")
    vmeas = study.add_mutually_exclusive_group()
    vmeas.add_argument("--vmeas", type=float, help="set Vmeas (V) in the [Model] of the copy PyBERT loads")
    vmeas.add_argument("--without-vmeas", action="store_true",
                       help="take Vmeas out of the copy PyBERT loads, so it reads zout at Vdd/2")
    c_comp = study.add_mutually_exclusive_group()
    c_comp.add_argument("--released-c-comp", action="store_true",
                        help="load C_comp as the release gives it, which PyBERT halves twice")
    c_comp.add_argument("--c-comp-corner", choices=COLUMNS,
                        help="enter the C_comp of this corner instead of the one PyBERT's analog model reads")
    study.add_argument("--edge", action="store_true",
                       help="put the corner's V-t edge into the channel's through paths, in place of the ideal edge")
    study.add_argument("--typ-column", action="store_true",
                       help="load the release files, changed only by the C_comp entry, so PyBERT reads the tt "
                            "column at any corner")
    study.add_argument("--ami-corner", choices=("typ", "min", "max"),
                       help="set the AMI configurator's sim_corner, which PyBERT leaves at typ")
    study.add_argument("--init", action="store_true", help="AMI_Init alone instead of GetWave")
    study.add_argument("--noise", action="store_true", help="PyBERT's default random and periodic noise")
    study.add_argument("--odd-window", action="store_true",
                       help="compare the lane's bits from an odd bit of PyBERT's stream instead of an even one")
    study.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                       help="any other PyBERT setting, for example f_max=100 or nspui=64")
    return parser.parse_args(argv)


def setting_value(text):
    name, _, value = text.partition("=")
    if not name or not value:
        raise PyBertError(f"--set takes NAME=VALUE, not '{text}'")
    for kind in (int, float):
        try:
            return name, kind(value)
        except ValueError:
            pass
    if value in ("True", "False"):
        return name, value == "True"
    return name, value


def main(argv=None):
    arguments = parse_arguments(sys.argv[1:] if argv is None else argv)
    corner = arguments.corner
    column = COLUMNS[corner]
    folder = Path(arguments.folder or ROOT / "build" / "pybert" / corner).resolve()
    try:
        folder.mkdir(parents=True, exist_ok=True)
        extra = dict(setting_value(text) for text in arguments.set)
        lane = read_record(arguments.record, corner)
        release_ibs = Path(arguments.release) / "soartx.ibs"
        if not release_ibs.is_file():
            raise PyBertError(f"missing {release_ibs}")

        # PyBERT's analog model reads the typ column, which holds the corner in the one-corner copy
        analog_column = "typ" if arguments.typ_column else column
        analog_source = source(release_ibs, analog_column, arguments.edge)
        corner_source = analog_source if analog_column == column else source(release_ibs, column)
        c_comp_column = COLUMNS[arguments.c_comp_corner] if arguments.c_comp_corner else analog_column
        pad_c_comp = source(release_ibs, c_comp_column).c_comp
        entry = not arguments.released_c_comp

        ibs_path, ami_text, ibs_text = prepare_model(folder, corner, arguments.release, arguments.library,
                                                     pad_c_comp if entry else None, arguments.vmeas,
                                                     arguments.typ_column, arguments.without_vmeas)
        loaded_vmeas, loaded_c_comp = model_values(ibs_text)
        cs = expected_cs(pad_c_comp, loaded_c_comp, entry)

        # The AMI sim_corner stays at typ unless asked, so the release files unchanged give typ's inputs.
        ami_column = (arguments.ami_corner or "typ") if arguments.typ_column else column
        release_ami = (Path(arguments.release) / "soartx_tx.ami").read_text()
        vod = corner_source.vod if arguments.vod is None else arguments.vod
        if not Path(arguments.channel).is_file():
            raise PyBertError(f"missing {arguments.channel}; python -m model.channel --write channel/ writes it")
        channel, channel_db = Path(arguments.channel).resolve(), CHANNEL_DB
        if arguments.edge:
            channel = folder / "channel_edge.s4p"
            channel_db = edged_channel(arguments.channel, analog_source.edge, ami_tx.DT, channel)
        check_qt(arguments.venv)

        settings = {
            "bit_rate_gbps": BIT_RATE_GBPS, "nbits": NBITS, "eye_bits": 4 * PERIOD, "pattern": "PRBS-7",
            "seed": 1, "channel": str(channel), "renumber": True,
            "ibs": str(ibs_path.resolve()), "getwave": not arguments.init, "ami": tap_settings(ami_text, lane.taps),
            "ami_corner": arguments.ami_corner, "vod": vod, "rin": RX_OHM, "cin_pf": arguments.cin_pf,
            "rn": 0.01 if arguments.noise else 0.0, "pn_mag": 0.01 if arguments.noise else 0.0,
            "extra": extra, "config": str((folder / "pybert.yaml").resolve()),
        }
        wave_path, cpu = run_pybert(arguments.venv, folder, settings)
        wave = read_wave(wave_path)
        inputs = {**settings["ami"], **corner_inputs(release_ami, ami_column)}
        weights = check_run(wave, settings, inputs, cs, loaded_c_comp, channel_db)
        first, figures = far_end_eye(wave, corner_source.vdd, 1 if arguments.odd_window else 0)
    except PyBertError as error:
        print(f"pybert: {error}", file=sys.stderr)
        return 1

    height, width = figures["eye_height_mv"], figures["eye_width_ui"]
    height_error = error_pct(height, lane.eye_height_mv)
    width_error = error_pct(width, lane.eye_width_ui)
    header = wave.header
    report = [
        ("corner", f"{corner} (IBIS column {column})"),
        ("release", f"{shown(Path(arguments.release) / 'soartx.ibs')} ({release_line(arguments.release)})"),
        ("model", shown(ibs_path)),
        ("pybert_version", header["pybert_version"]),
        ("taps", "/".join(map(str, lane.taps))),
        ("ami_inputs", ", ".join(f"{name} {value}" for name, value in settings["ami"].items())),
        ("ami_sent", header["ami_in"]),
        ("ami_weights", ", ".join(f"{name} {value + 0.0:.4f}" for name, value in weights.items()) or "not reported"),
        ("ami_mode", "Init" if arguments.init else "GetWave"),
        ("ami_corner", header.get("ami_corner", "")),
        ("vod_v", f"{vod:.4f}"),
        ("r_leg_ohm", f"{corner_source.r_leg:.3f}"),
        ("i_switch_ma", f"{corner_source.i_switch * 1e3:.4f}"),
        ("model_vmeas_v", "none" if loaded_vmeas is None else f"{loaded_vmeas:.4f}"),
        ("pad_c_comp_ff", f"{pad_c_comp * 1e15:.2f} ({c_comp_column} column)"),
        ("model_c_comp_ff", f"{loaded_c_comp * 1e15:.2f} ("
                            + (f"entry, {C_COMP_ENTRY:g} times the pad's" if entry else "as released") + ")"),
        ("pybert_rs_ohm", f"{header['rs_ohm']:.3f}"),
        ("pybert_cs_ff", f"{header['cs_f'] * 1e15:.2f}"),
        ("rx", f"{RX_OHM:g} ohm, {arguments.cin_pf * 1e3:g} fF a leg"),
        ("channel", shown(channel) + (f" (V-t edge of the {analog_column} column)" if arguments.edge else "")),
        ("channel_loss_db", f"{header['channel_loss_db']:.3f}"),
        ("extra", ", ".join(f"{name}={value}" for name, value in extra.items()) or "none"),
        ("first_compared_bit", str(first)),
        ("bits_compared", str(figures["bits_compared"])),
        ("bit_errors", str(figures["bit_errors"])),
        ("eye_height_mv", f"{height:.3f}"),
        ("eye_width_ui", f"{width:.4f}"),
        ("lane_record", lane.run),
        ("lane_eye_height_mv", f"{lane.eye_height_mv:.2f}"),
        ("lane_eye_width_ui", f"{lane.eye_width_ui:.3f}"),
        ("eye_height_error_pct", f"{height_error:+.2f}"),
        ("eye_width_error_pct", f"{width_error:+.2f}"),
        ("pybert_cpu_s", f"{cpu:.1f}"),
    ]
    for name, value in report:
        print(f"{name} = {value}")

    miss = verdict(figures, lane, corner)
    if miss:
        print(f"pybert: {miss}", file=sys.stderr)
        return 1
    print(f"pybert: the PyBERT eye at {corner} is within {AIM_PCT:g} % of the transistor eye")
    return 0


if __name__ == "__main__":
    sys.exit(main())
