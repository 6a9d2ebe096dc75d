from pathlib import Path

import numpy as np
import pytest

from model import ibis_file

CASE = Path(__file__).parent / "cases" / "ibis_ideal.ibs"
TEXT = CASE.read_text()


def test_reads_the_waveforms_and_diff_pin():
    tables = ibis_file.read(CASE)
    assert tables.model == "soartx_tx"
    assert tables.corners == ("typ", "min", "max")

    (rising,) = tables.rising
    assert tables.waveform("rising", 50.0, 0.7) is rising
    assert rising.r_fixture == 50.0
    assert rising.v_fixture == {"typ": 0.7, "min": 0.7, "max": 0.7}
    assert rising.time == pytest.approx([-10e-12, 0, 5e-12, 10e-12, 15e-12, 20e-12, 25e-12, 50e-12])
    assert rising.voltage["typ"][2:6] == pytest.approx([0.55, 0.60, 0.65, 0.70])
    assert rising.voltage["min"][2:6] == pytest.approx([0.50, 0.55, 0.60, 0.65])
    assert rising.voltage["max"][2:6] == pytest.approx([0.60, 0.70, 0.70, 0.70])
    (falling,) = tables.falling
    assert falling.voltage["typ"][2] == pytest.approx(0.65)
    assert falling.voltage["max"][3] == pytest.approx(0.50)

    (pair,) = tables.diff_pins
    assert (pair.pin, pair.inv_pin, pair.vdiff) == ("txp", "txn", 0.1)
    assert pair.tdelay == {"typ": 0.0, "min": 0.0, "max": 0.0}


def test_na_columns_take_typ_and_mark_a_one_corner_copy():
    text = TEXT
    for table in ("[Rising Waveform]", "[Falling Waveform]"):
        head, tail = text.split(table, 1)
        body, rest = tail.split("|\n[", 1)
        lines = [line.split()[:2] + ["NA", "NA"] if line and line[0] in "-0123456789" else [line]
                 for line in body.splitlines()]
        text = head + table + "\n".join(" ".join(parts) for parts in lines) + "|\n[" + rest
    tables = ibis_file.parse(text)
    assert tables.corners == ("typ",)
    assert np.array_equal(tables.rising[0].voltage["min"], tables.rising[0].voltage["typ"])
    assert np.array_equal(tables.falling[0].voltage["max"], tables.falling[0].voltage["typ"])


@pytest.mark.parametrize("text, value", [("190.3f", 190.3e-15), ("0.7V", 0.7), ("50Ohm", 50.0), ("12p", 12e-12),
                                         ("1.5nH", 1.5e-9), ("2M", 2e6), ("3m", 3e-3), ("-1e-3", -1e-3)])
def test_numbers(text, value):
    assert ibis_file.number(text, "here") == pytest.approx(value)


# GARBLED FILES

GARBLED = [
    ("missing rising", lambda text: text.replace("[Rising Waveform]", "[Composite Current]"),
     "has no [Rising Waveform]"),
    ("missing diff pin", lambda text: text.replace("[Diff Pin]", "|[Diff Pin]").replace("txp         txn      0.1",
                                                                                      "| txp"),
     "expected one [Diff Pin], found 0"),
    ("short row", lambda text: text.replace("10p             0.60      0.55      0.70",
                                            "10p             0.60      0.55"),
     "got 3 entries"),
    ("bad suffix", lambda text: text.replace("15p             0.65      0.60      0.70",
                                             "15p             7.0xA     0.60      0.70"),
     "'7.0xA' is not a number"),
    ("time backwards", lambda text: text.replace("25p             0.70      0.70      0.70",
                                                 "12p             0.70      0.70      0.70"),
     "time does not rise"),
    ("fixture without value", lambda text: text.replace("R_fixture = 50\nV_fixture = 0.7\nV_fixture_min = 0.7",
                                                        "R_fixture = fifty\nV_fixture = 0.7\nV_fixture_min = 0.7", 1),
     "'fifty' is not a number"),
    ("unknown fixture name", lambda text: text.replace("V_fixture_max = 0.7", "V_fixture_high = 0.7", 1),
     "cannot read fixture line"),
    ("no R_fixture", lambda text: text.replace("R_fixture = 50\n", "", 1), "has no R_fixture"),
    ("typ NA", lambda text: text.replace("5p              0.55      0.50      0.60",
                                         "5p              NA        0.50      0.60"),
     "typical value must not be NA"),
    ("diff pin short", lambda text: text.replace("txp         txn      0.1    0           NA          NA",
                                                 "txp         txn      0.1    0"),
     "[Diff Pin] row needs"),
]


@pytest.mark.parametrize("name, change, problem", GARBLED, ids=[case[0] for case in GARBLED])
def test_garbled_files_fail(name, change, problem):
    text = change(TEXT)
    assert text != TEXT, name
    with pytest.raises(ibis_file.IbisFileError, match=problem.replace("[", r"\[").replace("]", r"\]")):
        ibis_file.parse(text, "case.ibs")


def test_missing_file_fails(tmp_path):
    with pytest.raises(ibis_file.IbisFileError, match="cannot read"):
        ibis_file.read(tmp_path / "absent.ibs")


# C_COMP BY CORNER

CORNER_CAPACITANCE = ("C_comp          0f        0f        0f\n[C Comp Corner]\n"
                      "C_comp          190f      200f      180f\n")


def test_reads_c_comp_by_corner():
    assert ibis_file.parse(TEXT).c_comp_corner is None
    text = TEXT.replace("C_comp          0f        0f        0f\n", CORNER_CAPACITANCE)
    assert ibis_file.parse(text).c_comp_corner == pytest.approx({"typ": 190e-15, "min": 200e-15, "max": 180e-15})
    text = TEXT.replace("C_comp          0f        0f        0f\n", CORNER_CAPACITANCE.replace("200f      180f",
                                                                                              "NA        NA"))
    assert ibis_file.parse(text).c_comp_corner == pytest.approx({"typ": 190e-15, "min": 190e-15, "max": 190e-15})


@pytest.mark.parametrize("rows, problem", [
    ("C_comp_pullup   190f      200f      180f\n", "only C_comp is read"),
    ("C_comp          190f      200f\n", "is not 'C_comp typ min max'"),
    ("C_comp          190f      200f      180f\nC_comp          190f      200f      180f\n", "gives C_comp twice"),
    ("|\n", "has no C_comp row"),
    ("C_comp          19xf      200f      180f\n", "'19xf' is not a number"),
])
def test_garbled_c_comp_corner_fails(rows, problem):
    text = TEXT.replace("C_comp          0f        0f        0f\n",
                        "C_comp          0f        0f        0f\n[C Comp Corner]\n" + rows)
    with pytest.raises(ibis_file.IbisFileError, match=problem.replace("[", r"\[")):
        ibis_file.parse(text, "case.ibs")


# TWO FIXTURES

TWO = Path(__file__).parent / "cases" / "ibis_ideal_two_fixtures.ibs"
TWO_TEXT = TWO.read_text()


def test_reads_both_fixtures_and_the_reference_load():
    tables = ibis_file.read(TWO)
    assert [(shape.r_fixture, shape.v_fixture["max"]) for shape in tables.rising] == [(50.0, 0.7), (50.0, 0.0)]
    assert tables.waveform("falling", 50.0, 0.0) is tables.falling[1]
    assert tables.reference == {"Vmeas": 0.6, "Vref": 0.7, "Rref": 50.0, "Cref": 0.0, "Rref_diff": 100.0,
                                "Cref_diff": 0.0}
    assert tables.voltage_range == {"typ": 0.7, "min": 0.7, "max": 0.7}
    assert tables.diff_pins[0].vdiff == 0.0
    with pytest.raises(ibis_file.IbisFileError, match="0 rising waveforms into 50 ohm to 0.35 V"):
        tables.waveform("rising", 50.0, 0.35)


@pytest.mark.parametrize("fixture_v, fixture_ohm, low, high", [
    (0.7, 50.0, 0.5, 0.7),
    (0.0, 50.0, 0.15, 0.35),
    # 100 ohm to ground: -V/100 = (V - 0.7)/50 + 8 mA gives 0.2 V, and with the sink off 0.7 x 2/3
    (0.0, 100.0, 0.2, 1.4 / 3),
])
def test_load_line_of_the_ideal_leg(fixture_v, fixture_ohm, low, high):
    tables = ibis_file.read(TWO)
    shape = ibis_file.Waveform("rising waveform", fixture_ohm, {"typ": fixture_v}, {}, np.zeros(2),
                               {"typ": np.zeros(2)})
    assert ibis_file.fixture_levels(tables, shape, "typ") == pytest.approx((low, high), abs=1e-9)


def test_load_line_must_cross_the_table_once():
    volts = np.linspace(0.0, 0.7, 8)
    # a resistor of 50 ohm to 0.7 V with 8 mA of sink meets 50 ohm to 0.7 V once, at 0.5 V
    assert ibis_file.load_line(volts, (volts - 0.7) / 50 + 8e-3, 0.7, 50.0) == pytest.approx(0.5, abs=1e-9)
    with pytest.raises(ibis_file.IbisFileError, match="meets the table 0 times"):
        ibis_file.load_line(volts, np.full(8, 1.0), 0.7, 50.0)
    folded = np.where(volts < 0.35, 0.02, -0.02) * np.where(volts < 0.15, -1, 1)
    with pytest.raises(ibis_file.IbisFileError, match="meets the table 2 times"):
        ibis_file.load_line(volts, folded, 0.35, 1e6)


def test_both_fixtures_sit_on_the_pull_tables():
    assert ibis_file.check_fixtures(ibis_file.read(TWO)) < 1e-9


def shifted(text, old, new, occurrence):
    """text with the occurrence-th (from 0) of old replaced by new."""
    parts = text.split(old)
    assert len(parts) > occurrence + 1, old
    return old.join(parts[:occurrence + 1]) + new + old.join(parts[occurrence + 1:])


@pytest.mark.parametrize("first, second", [(0.002, 0.003), (0.003, 0.002)])
def test_fixture_check_returns_the_worst_in_either_order(first, second):
    # the ground rising table's last row: typ off by first, min off by second
    row = "50p             0.35      0.35      0.35"
    text = shifted(TWO_TEXT, row, f"50p             {0.35 + first:.3f}     {0.35 + second:.3f}     0.35", 0)
    assert ibis_file.check_fixtures(ibis_file.parse(text)) == pytest.approx(0.003, abs=1e-9)


FIXTURE_FAULTS = [
    ("one fixture", lambda text: TEXT, "1 rising waveforms on 1 fixtures, not 2 on 2"),
    ("same fixture twice", lambda text: text.replace("V_fixture = 0\nV_fixture_min = 0\nV_fixture_max = 0",
                                                     "V_fixture = 0.7\nV_fixture_min = 0.7\nV_fixture_max = 0.7", 1),
     "2 rising waveforms on 1 fixtures"),
    ("last row off its line", lambda text: shifted(text, "50p             0.15      0.15      0.15",
                                                   "50p             0.15      0.17      0.15", 0),
     "last min sample of the falling waveform into 50 ohm to 0 V is \\+20.00 mV off"),
    ("ground table named 0.35 V", lambda text: text.replace("V_fixture = 0\n", "V_fixture = 0.35\n"),
     "first typ sample of the rising waveform into 50 ohm to 0.35 V"),
    ("first row off by 10 mV", lambda text: shifted(text, "-10p            0.70      0.70      0.70",
                                                    "-10p            0.70      0.70      0.71", 0),
     "first max sample of the falling waveform into 50 ohm to 0.7 V is \\+10.00 mV off"),
    ("no pull tables", lambda text: text.replace("[Pullup]", "[Gnd Clamp]"), "needs \\[Pulldown\\], \\[Pullup\\]"),
]


@pytest.mark.parametrize("name, change, problem", FIXTURE_FAULTS, ids=[case[0] for case in FIXTURE_FAULTS])
def test_fixture_faults_fail(name, change, problem):
    text = change(TWO_TEXT)
    assert text != TWO_TEXT, name
    with pytest.raises(ibis_file.IbisFileError, match=problem):
        ibis_file.check_fixtures(ibis_file.parse(text, "case.ibs"))


def test_garbled_pull_row_fails():
    text = TWO_TEXT.replace(" 0.70            0.0080    0.0080    0.0080", " 0.70            0.0080    0.0080")
    assert text != TWO_TEXT
    with pytest.raises(ibis_file.IbisFileError, match="\\[Pulldown\\] row needs voltage"):
        ibis_file.parse(text, "case.ibs")
