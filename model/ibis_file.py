import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

CORNERS = ("typ", "min", "max")
SCALE = {"T": 1e12, "G": 1e9, "M": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
UNITS = ("V", "A", "s", "F", "H", "Ohm", "ohm")
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([TGMkmunpf])?(V|A|s|F|H|Ohm|ohm)?")
FIXTURE_NAMES = ("R_fixture", "V_fixture", "V_fixture_min", "V_fixture_max", "L_fixture", "C_fixture",
                 "R_dut", "L_dut", "C_dut")
MODEL_ENDS = ("model", "end", "component", "model selector", "submodel", "define package model")
REFERENCE_NAMES = ("Vmeas", "Vref", "Rref", "Cref", "Rref_diff", "Cref_diff")
LEVEL_LIMIT = 0.005          # V, first and last V-t samples against the pull tables on the fixture's line


class IbisFileError(Exception):
    pass


@dataclass(frozen=True)
class Waveform:
    keyword: str
    r_fixture: float
    v_fixture: dict                  # corner -> V
    others: dict                     # L_fixture, C_fixture and the dut parasitics that were given
    time: np.ndarray
    voltage: dict                    # corner -> V at the pad


@dataclass(frozen=True)
class DiffPin:
    pin: str
    inv_pin: str
    vdiff: float
    tdelay: dict                     # corner -> s


@dataclass(frozen=True)
class PullTable:
    keyword: str
    rows: np.ndarray                 # V, pin voltage for [Pulldown], Vdd less pin voltage for [Pullup]
    current: dict                    # corner -> A into the pin


@dataclass(frozen=True)
class IbisTables:
    model: str
    corners: tuple                   # columns that hold data in every V-t row
    rising: tuple                    # Waveform of every [Rising Waveform], in file order
    falling: tuple
    diff_pins: list = field(default_factory=list)
    c_comp_corner: dict = None       # corner -> F, from [C Comp Corner], None without it
    reference: dict = field(default_factory=dict)    # Vmeas, Vref, Rref ... given under [Model]
    pulldown: PullTable = None
    pullup: PullTable = None
    voltage_range: dict = None       # corner -> V

    def waveform(self, kind, r_fixture, v_fixture):
        """The one rising or falling waveform taken into r_fixture to v_fixture at every corner."""
        found = [shape for shape in getattr(self, kind)
                 if shape.r_fixture == r_fixture and all(value == v_fixture for value in shape.v_fixture.values())]
        if len(found) != 1:
            raise IbisFileError(f"[Model] {self.model} has {len(found)} {kind} waveforms into {r_fixture:g} ohm to "
                                f"{v_fixture:g} V, not one")
        return found[0]


# NUMBERS

def number(text, where):
    """An IBIS number: a scale letter may follow, then a unit, and nothing else."""
    match = NUMBER.fullmatch(text)
    if not match:
        raise IbisFileError(f"{where}: '{text}' is not a number")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def corner_values(tokens, where):
    """typ, min and max, with NA in min or max meaning typ."""
    if tokens[0].upper() == "NA":
        raise IbisFileError(f"{where}: the typical value must not be NA")
    typ = number(tokens[0], where)
    values = {"typ": typ}
    given = {"typ": True}
    for corner, token in zip(CORNERS[1:], tokens[1:]):
        given[corner] = token.upper() != "NA"
        values[corner] = number(token, where) if given[corner] else typ
    return values, given


# SECTIONS

@dataclass
class Section:
    keyword: str
    argument: str
    model: str
    line: int
    rows: list = field(default_factory=list)   # (line number, text)


def sections(text, source):
    comment = "|"
    result = []
    current = None
    model = None
    for line_number, raw in enumerate(text.splitlines(), start=1):
        stripped = raw.strip()
        if stripped.lower().replace("_", " ").startswith("[comment char]"):
            argument = stripped.split("]", 1)[1].strip()
            if len(argument) < 2 or argument[1:] != "_char":
                raise IbisFileError(f"{source}:{line_number}: cannot read [Comment Char] '{argument}'")
            comment = argument[0]
            continue
        line = raw.split(comment, 1)[0].strip()
        if not line:
            continue
        if line.startswith("["):
            if "]" not in line:
                raise IbisFileError(f"{source}:{line_number}: keyword without ']'")
            name, argument = line[1:].split("]", 1)
            keyword = " ".join(name.replace("_", " ").lower().split())
            if keyword in MODEL_ENDS:
                model = argument.split()[0] if keyword == "model" and argument.split() else None
            current = Section(keyword, argument.strip(), model, line_number)
            result.append(current)
        elif current is not None:
            current.rows.append((line_number, line))
    return result


def waveform(section, source):
    fixture = {}
    time = []
    columns = {corner: [] for corner in CORNERS}
    given_columns = {corner: [] for corner in CORNERS}
    for line_number, line in section.rows:
        where = f"{source}:{line_number}"
        if "=" in line:
            if time:
                raise IbisFileError(f"{where}: fixture line after the table rows of [{section.keyword}]")
            name, _, value = (part.strip() for part in line.partition("="))
            if name not in FIXTURE_NAMES:
                raise IbisFileError(f"{where}: cannot read fixture line '{line}'")
            if len(value.split()) != 1:
                raise IbisFileError(f"{where}: fixture line '{line}' needs exactly one value")
            fixture[name] = number(value, where)
            continue
        tokens = line.split()
        if len(tokens) != 4:
            raise IbisFileError(f"{where}: [{section.keyword}] row needs time and typ, min, max; got {len(tokens)} "
                                "entries")
        time.append(number(tokens[0], where))
        values, given = corner_values(tokens[1:], where)
        for corner in CORNERS:
            columns[corner].append(values[corner])
            given_columns[corner].append(given[corner])
        if len(time) > 1 and not time[-1] > time[-2]:
            raise IbisFileError(f"{where}: time does not rise in [{section.keyword}]")

    where = f"{source}:{section.line}"
    for name in ("R_fixture", "V_fixture"):
        if name not in fixture:
            raise IbisFileError(f"{where}: [{section.keyword}] has no {name}")
    if len(time) < 2:
        raise IbisFileError(f"{where}: [{section.keyword}] needs at least two rows")
    if not fixture["R_fixture"] > 0:
        raise IbisFileError(f"{where}: R_fixture must be positive")
    for corner in CORNERS[1:]:
        if len(set(given_columns[corner])) > 1:
            raise IbisFileError(f"{where}: the {corner} column of [{section.keyword}] is NA in some rows only")

    v_fixture = {"typ": fixture["V_fixture"], "min": fixture.get("V_fixture_min", fixture["V_fixture"]),
                 "max": fixture.get("V_fixture_max", fixture["V_fixture"])}
    others = {name: value for name, value in fixture.items() if name not in ("R_fixture",) and
              not name.startswith("V_fixture")}
    shape = Waveform(section.keyword, fixture["R_fixture"], v_fixture, others, np.array(time),
                     {corner: np.array(columns[corner]) for corner in CORNERS})
    corners = tuple(corner for corner in CORNERS if given_columns[corner][0])
    return shape, corners


def diff_pins(section, source):
    result = []
    for line_number, line in section.rows:
        where = f"{source}:{line_number}"
        tokens = line.split()
        if len(tokens) != 6:
            raise IbisFileError(f"{where}: [Diff Pin] row needs pin, inv_pin, vdiff and three tdelay values; got "
                                f"{len(tokens)} entries")
        tdelay, _ = corner_values(tokens[3:], where)
        result.append(DiffPin(tokens[0], tokens[1], number(tokens[2], where), tdelay))
    if not result:
        raise IbisFileError(f"{source}:{section.line}: [Diff Pin] has no rows")
    return result


def c_comp_corner(section, source):
    """C_comp of each corner from [C Comp Corner], whose columns follow the corners and not the values."""
    values = None
    for line_number, line in section.rows:
        where = f"{source}:{line_number}"
        tokens = line.split()
        if tokens[0] != "C_comp" or len(tokens) != 4:
            raise IbisFileError(f"{where}: [C Comp Corner] row '{line}' is not 'C_comp typ min max'; only C_comp "
                                "is read")
        if values is not None:
            raise IbisFileError(f"{where}: [C Comp Corner] gives C_comp twice")
        values, _ = corner_values(tokens[1:], where)
    if values is None:
        raise IbisFileError(f"{source}:{section.line}: [C Comp Corner] has no C_comp row")
    return values


def pull_table(section, source):
    rows, columns = [], {corner: [] for corner in CORNERS}
    for line_number, line in section.rows:
        where = f"{source}:{line_number}"
        tokens = line.split()
        if len(tokens) != 4:
            raise IbisFileError(f"{where}: [{section.keyword.title()}] row needs voltage and typ, min, max; got "
                                f"{len(tokens)} entries")
        rows.append(number(tokens[0], where))
        values, _ = corner_values(tokens[1:], where)
        for corner in CORNERS:
            columns[corner].append(values[corner])
        if len(rows) > 1 and not rows[-1] > rows[-2]:
            raise IbisFileError(f"{where}: voltage does not rise in [{section.keyword.title()}]")
    if len(rows) < 2:
        raise IbisFileError(f"{source}:{section.line}: [{section.keyword.title()}] needs at least two rows")
    return PullTable(section.keyword, np.array(rows), {corner: np.array(columns[corner]) for corner in CORNERS})


def reference_values(section, source):
    """The [Model] subparameters that name the timing reference load, such as Vmeas = 0.6."""
    values = {}
    for line_number, line in section.rows:
        name, equals, value = (part.strip() for part in line.partition("="))
        if equals and name in REFERENCE_NAMES:
            if name in values:
                raise IbisFileError(f"{source}:{line_number}: {name} is given twice")
            values[name] = number(value, f"{source}:{line_number}")
    return values


# LOAD LINES

def load_line(volts, current, fixture_v, fixture_ohm):
    """Pin voltage where a table of current into the pin meets a fixture of fixture_ohm to fixture_v. The line
    must cross the table exactly once."""
    volts = np.asarray(volts, dtype=float)
    residual = (fixture_v - volts) / fixture_ohm - np.asarray(current, dtype=float)
    signs = np.sign(residual)
    changes = np.count_nonzero(np.diff(signs[signs != 0])) + (signs[0] == 0) + (signs[-1] == 0)
    if changes != 1:
        raise IbisFileError(f"the fixture line to {fixture_v:g} V meets the table {changes} times, not once")
    if np.any(signs == 0):
        return float(volts[np.nonzero(signs == 0)[0][0]])
    k = np.nonzero(np.diff(signs))[0][0]
    return float(volts[k] - residual[k] * (volts[k + 1] - volts[k]) / (residual[k + 1] - residual[k]))


def fixture_levels(tables, shape, corner):
    """Low and high pin levels of the pull tables on the load line of a waveform's fixture."""
    if tables.pulldown is None or tables.pullup is None or tables.voltage_range is None:
        raise IbisFileError(f"[Model] {tables.model} needs [Pulldown], [Pullup] and [Voltage Range] for the load "
                            "line")
    fixture_v, fixture_ohm = shape.v_fixture[corner], shape.r_fixture
    low = load_line(tables.pulldown.rows, tables.pulldown.current[corner], fixture_v, fixture_ohm)
    vdd = tables.voltage_range[corner]
    high = load_line(vdd - tables.pullup.rows[::-1], tables.pullup.current[corner][::-1], fixture_v, fixture_ohm)
    return low, high


def check_fixtures(tables, count=2, limit=LEVEL_LIMIT):
    """Each edge has count waveforms on different fixtures, and every column of each starts and ends within
    limit of the pull tables' levels on its fixture's line. Returns the worst difference in V."""
    worst = 0.0
    for kind in ("rising", "falling"):
        shapes = getattr(tables, kind)
        fixtures = {(shape.r_fixture, tuple(sorted(shape.v_fixture.items()))) for shape in shapes}
        if len(shapes) != count or len(fixtures) != count:
            raise IbisFileError(f"[Model] {tables.model} has {len(shapes)} {kind} waveforms on {len(fixtures)} "
                                f"fixtures, not {count} on {count}")
        for shape in shapes:
            for corner in tables.corners:
                low, high = fixture_levels(tables, shape, corner)
                first, last = (low, high) if kind == "rising" else (high, low)
                for label, sample, level in (("first", shape.voltage[corner][0], first),
                                             ("last", shape.voltage[corner][-1], last)):
                    error = sample - level
                    if abs(error) > limit:
                        raise IbisFileError(
                            f"the {label} {corner} sample of the {kind} waveform into {shape.r_fixture:g} ohm to "
                            f"{shape.v_fixture[corner]:g} V is {error * 1e3:+.2f} mV off the pull tables on that "
                            f"line, more than {limit * 1e3:g} mV")
                    worst = max(worst, abs(error))
    return worst


# FILE

def parse(text, source="<text>", model=None):
    found = sections(text, source)
    names = [section.argument.split()[0] for section in found if section.keyword == "model" and section.argument]
    if model is None:
        if len(names) != 1:
            raise IbisFileError(f"{source}: name the [Model] to read, the file has {len(names)}")
        model = names[0]
    elif model not in names:
        raise IbisFileError(f"{source}: no [Model] {model}")

    shapes = {}
    corners = []
    for keyword in ("rising waveform", "falling waveform"):
        matches = [section for section in found if section.keyword == keyword and section.model == model]
        if not matches:
            raise IbisFileError(f"{source}: [Model] {model} has no [{keyword.title()}]")
        parsed = [waveform(section, source) for section in matches]
        shapes[keyword] = tuple(shape for shape, _ in parsed)
        corners += [columns for _, columns in parsed]
    if len(set(corners)) != 1:
        raise IbisFileError(f"{source}: the rising and falling waveforms fill different columns")

    pins = [section for section in found if section.keyword == "diff pin"]
    if len(pins) != 1:
        raise IbisFileError(f"{source}: expected one [Diff Pin], found {len(pins)}")

    capacitance = [section for section in found if section.keyword == "c comp corner" and section.model == model]
    if len(capacitance) > 1:
        raise IbisFileError(f"{source}: [Model] {model} has {len(capacitance)} [C Comp Corner] keywords")

    def one(keyword):
        matches = [section for section in found if section.keyword == keyword and section.model == model]
        if len(matches) > 1:
            raise IbisFileError(f"{source}: [Model] {model} has {len(matches)} [{keyword.title()}] keywords")
        return matches[0] if matches else None

    heading = next(section for section in found if section.keyword == "model" and section.model == model)
    pulldown, pullup, supply = one("pulldown"), one("pullup"), one("voltage range")
    voltage_range = None
    if supply is not None:
        tokens = supply.argument.split()
        if len(tokens) != 3:
            raise IbisFileError(f"{source}:{supply.line}: [Voltage Range] needs typ, min and max")
        voltage_range, _ = corner_values(tokens, f"{source}:{supply.line}")
    return IbisTables(model, corners[0], shapes["rising waveform"], shapes["falling waveform"],
                      diff_pins(pins[0], source),
                      c_comp_corner(capacitance[0], source) if capacitance else None,
                      reference_values(heading, source),
                      pull_table(pulldown, source) if pulldown else None,
                      pull_table(pullup, source) if pullup else None,
                      voltage_range)


def read(path, model=None):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise IbisFileError(f"cannot read {path}: {error}") from None
    return parse(text, str(path), model)
