import re
from pathlib import Path

import numpy as np
import pytest

from model import ami_tx, ibis_file
from measure import pybert_bench
from measure.pybert_bench import PyBertError
from model.prbs import PERIOD, prbs7_bits

ROOT = Path(__file__).resolve().parents[2]
# A release copy of the model in its earlier format, kept as a case so that the figures below stay fixed
RELEASE_IBS = ROOT / "tests" / "cases" / "release_216b2f8.ibs"
RELEASE_AMI = ROOT / "tests" / "cases" / "release_216b2f8_tx.ami"
# The CI record of 27a1be0, kept as a case so that the known answers below stay fixed
RECORD = ROOT / "tests" / "cases" / "lane_record_27a1be0.txt"
CI_RECORD = ROOT / "runs" / "lane_ci.txt"

# C_comp of that copy by value, with [C Comp Corner] by corner, as make ibis writes it now
C_COMP_BY_CORNER = "C_comp         162.28f    169.51f    155.34f"
C_COMP_SECTIONS = ("C_comp         162.28f    155.34f    169.51f\n|\n[C Comp Corner]\n"
                   "| variable       typ        min        max\n" + C_COMP_BY_CORNER)


def release_text():
    text = RELEASE_IBS.read_text()
    assert C_COMP_BY_CORNER in text
    return text.replace(C_COMP_BY_CORNER, C_COMP_SECTIONS)


# The same copy in the format make ibis writes now: Vmeas in [Model] and [Model Spec], the taps as one list
# and a signed ui_diff
NEW_SECTIONS = ("Vmeas = 0.6005\n| variable       typ        min        max\n"
                "C_comp         162.28f    155.34f    169.51f\n|\n[C Comp Corner]\n"
                "| variable       typ        min        max\n" + C_COMP_BY_CORNER + "\n|\n[Model Spec]\n"
                "| variable       typ        min        max\nVmeas           0.6005     0.5870     0.6100")
TAP_RANGES = ('        (tx_pre (Usage In) (Type Integer) (Range 1 0 3) (Description "pre tap units"))\n'
              '        (tx_main (Usage In) (Type Integer) (Range 21 14 31) (Description "main tap units"))\n'
              '        (tx_post (Usage In) (Type Integer) (Range 10 0 15) (Description "post tap units"))\n')
TAP_LIST = ('        (tx_taps (Usage In) (Type String)\n'
            '            (Format List "0/31/0" "0/21/11" "1/21/10")\n'
            '            (Default "1/21/10")\n'
            '        )\n')


def new_format_ibs():
    text = RELEASE_IBS.read_text()
    assert C_COMP_BY_CORNER in text
    return text.replace(C_COMP_BY_CORNER, NEW_SECTIONS)


def new_format_ami():
    text = RELEASE_AMI.read_text()
    assert TAP_RANGES in text and "(Format Corner 0.431 0.486 0.472)" in text
    return text.replace(TAP_RANGES, TAP_LIST).replace("(Format Corner 0.431 0.486 0.472)",
                                                      "(Format Corner 0.431 0.486 -0.472)")


def release_file(folder):
    path = folder / "release" / "soartx.ibs"
    path.parent.mkdir(exist_ok=True)
    path.write_text(release_text())
    return path

UI = 40e-12
STEP = 1.25e-12
RISE = 8e-12
LEVEL = 0.05
LATENCY_UI = 3
OFFSET = 13e-12


# LANE RECORD

@pytest.mark.parametrize("corner, taps, height, width", [
    ("tt", (1, 21, 10), 84.71, 0.843), ("ss", (0, 21, 11), 73.71, 0.824), ("ff", (1, 21, 10), 91.46, 0.836)])
def test_lane_record_rows(corner, taps, height, width):
    record = pybert_bench.read_record(RECORD, corner)
    assert record.taps == taps
    assert record.eye_height_mv == height
    assert record.eye_width_ui == width
    assert "27a1be0" in record.run


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_committed_lane_record_reads(corner):
    record = pybert_bench.read_record(CI_RECORD, corner)
    assert re.search(r"\bcommit [0-9a-f]{7,40}\b", record.run)
    assert sum(record.taps) in (31, 32)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("| ss | 0/21/11 | 73.71 mVppd", "| ss | 0/21/11 | 73,71 mVppd"), "cannot read"),
    (lambda text: text.replace("| ff | 1/21/10 | 91.46 mVppd | 0.836 UI |\n", ""), "no row for ff"),
    (lambda text: text + "| tt | 1/21/10 | 84.71 mVppd | 0.843 UI |\n", "given twice"),
    (lambda text: text.replace("0.843 UI", "1.843 UI"), "not an open eye"),
    (lambda text: text.replace("| tt | 1/21/10 |", "| tt | 1/21 |"), "cannot read"),
])
def test_garbled_lane_record_fails(tmp_path, edit, message):
    path = tmp_path / "record.txt"
    path.write_text(edit(RECORD.read_text()))
    corner = "ff" if "ff" in message else "tt"
    with pytest.raises(PyBertError, match=message):
        pybert_bench.read_record(path, corner)


def test_missing_lane_record_fails(tmp_path):
    with pytest.raises(PyBertError, match="cannot read the lane record"):
        pybert_bench.read_record(tmp_path / "none.txt", "tt")


# ONE-CORNER MODEL

def leg_at(ibs_text, tmp_path, column, name):
    path = tmp_path / name / "soartx.ibs"
    path.parent.mkdir()
    path.write_text(ibs_text)
    ibis, errors, failure = ami_tx.load_ibis(path)
    assert ibis is not None, failure
    tables = ibis_file.read(path, ibis.mod)
    return ami_tx.leg(ibis.model, column, tables.c_comp_corner), tables, errors


@pytest.mark.parametrize("column", ["min", "max"])
def test_one_corner_copy_holds_the_column_in_typ(tmp_path, column):
    release = release_text()
    copy = pybert_bench.one_corner_ibs(release, column, ["test heading"])
    assert copy.startswith("| test heading\n")

    wanted, wanted_tables, _ = leg_at(release, tmp_path, column, "release")
    got, got_tables, errors = leg_at(copy, tmp_path, "typ", "copy")
    assert errors == 0
    assert got.vdd == wanted.vdd
    assert got.c_comp == wanted.c_comp
    assert np.array_equal(got.low_i, wanted.low_i) and np.array_equal(got.high_i, wanted.high_i)
    for kind in ("rising", "falling"):
        for got_shape, wanted_shape in zip(getattr(got_tables, kind), getattr(wanted_tables, kind), strict=True):
            assert np.array_equal(got_shape.voltage["typ"], wanted_shape.voltage[column])
    assert pybert_bench.thevenin(tmp_path / "copy" / "soartx.ibs", "typ")[0] == pytest.approx(
        pybert_bench.thevenin(tmp_path / "release" / "soartx.ibs", column)[0], rel=1e-12)
    assert re.search(r"(?m)^C_comp\s+\S+\s+NA\s+NA$", copy)


def test_one_corner_copy_reads_corner_sections(tmp_path):
    # A file that lists C_comp by value and gives the corners in [C Comp Corner] and [Model Spec]
    release = RELEASE_IBS.read_text()
    text = release.replace("C_comp         162.28f    169.51f    155.34f",
                           "Vmeas = 0.6005\n| variable typ min max\nC_comp         162.28f    155.34f    169.51f\n"
                           "|\n[C Comp Corner]\n| variable typ min max\nC_comp   162.28f  169.51f  155.34f\n"
                           "|\n[Model Spec]\n| variable typ min max\nVmeas   0.6005  0.5711  0.6283")
    assert text != release
    copy = pybert_bench.one_corner_ibs(text, "min", [])
    assert re.search(r"(?m)^C_comp\s+169\.51f\s+NA\s+NA$", copy)
    assert re.search(r"(?m)^Vmeas = 0\.5711$", copy)
    assert re.search(r"(?m)^Vmeas\s+0\.5711\s+NA\s+NA$", copy)
    copy = pybert_bench.one_corner_ibs(text, "max", [])
    assert re.search(r"(?m)^C_comp\s+155\.34f\s+NA\s+NA$", copy)
    assert re.search(r"(?m)^Vmeas = 0\.6283$", copy)


@pytest.mark.parametrize("column, corner", [("min", "ss"), ("max", "ff")])
def test_one_corner_copy_notes_name_its_corner(column, corner):
    copy = pybert_bench.one_corner_ibs(new_format_ibs(), column, [])
    assert "typ is the tt corner" not in copy
    assert f"This file holds the {corner} corner alone, in the typ column. The min and" in copy
    notes = copy.split("[Notes]")[1].split("[Component]")[0]
    assert all(len(line) <= 78 for line in notes.splitlines())
    assert notes.rstrip("|\n").endswith("columns are NA.")

    # A file without the column note gets the sentence after its last note
    text = RELEASE_IBS.read_text().replace("typ is the tt corner, min the ss corner and max the ff corner.\n", "")
    copy = pybert_bench.one_corner_ibs(text, column, [])
    assert f"measured unit steps.\nThis file holds the {corner} corner alone" in copy


def test_one_corner_copy_of_the_new_format(tmp_path):
    copy = pybert_bench.one_corner_ibs(new_format_ibs(), "max", [])
    assert re.search(r"(?m)^Vmeas = 0\.6100$", copy)
    assert re.search(r"(?m)^Vmeas\s+0\.6100\s+NA\s+NA$", copy)
    assert len(re.findall(r"(?m)^C_comp\s+155\.34f\s+NA\s+NA$", copy)) == 2
    path = tmp_path / "soartx.ibs"
    path.write_text(copy)
    ibis, errors, failure = ami_tx.load_ibis(path)
    assert ibis is not None, failure
    assert errors == 0
    assert ibis.model.ccomp[0] == pytest.approx(155.34e-15)
    assert pybert_bench.model_values(copy) == (pytest.approx(0.61), pytest.approx(155.34e-15))


def test_one_corner_copy_of_a_missing_column_fails():
    text = RELEASE_IBS.read_text().replace("C_comp         162.28f    169.51f    155.34f",
                                           "C_comp         162.28f    NA    155.34f")
    with pytest.raises(PyBertError, match="min column is NA"):
        pybert_bench.one_corner_ibs(text, "min", [])
    text = RELEASE_IBS.read_text().replace("   -0.70      -69.261m   -64.627m   -76.024m", "   -0.70      -69.261m")
    with pytest.raises(PyBertError, match="holds no max column"):
        pybert_bench.one_corner_ibs(text, "max", [])


@pytest.mark.parametrize("column, reference, index, ui_diff", [
    ("min", "186.548434", "1", "0.486"), ("max", "194.403779", "2", "0.472")])
def test_one_corner_ami_gives_the_column_in_every_corner(column, reference, index, ui_diff):
    from pyibisami.ami.configurator import AMIParamConfigurator

    copy = pybert_bench.one_corner_ami(RELEASE_AMI.read_text(), column, ["test heading"])
    assert f"(Format Corner {reference} {reference} {reference})" in copy
    assert f"(Format Corner {index} {index} {index})" in copy
    assert f"(Format Corner {ui_diff} {ui_diff} {ui_diff})" in copy
    configurator = AMIParamConfigurator(copy)
    assert not configurator.ami_parsing_errors
    values = configurator.input_ami_params
    assert values["corner_column"] == int(index)
    assert values["unit_reference"] == pytest.approx(float(reference))
    assert values["ui_diff"] == pytest.approx(float(ui_diff))


@pytest.mark.parametrize("column, ui_diff", [("typ", "0.431"), ("min", "0.486"), ("max", "-0.472")])
def test_one_corner_ami_keeps_the_sign_of_ui_diff(column, ui_diff):
    from pyibisami.ami.configurator import AMIParamConfigurator

    copy = pybert_bench.one_corner_ami(new_format_ami(), column, [])
    assert f"(Format Corner {ui_diff} {ui_diff} {ui_diff})" in copy
    configurator = AMIParamConfigurator(copy)
    assert not configurator.ami_parsing_errors
    assert configurator.input_ami_params["ui_diff"] == pytest.approx(float(ui_diff))
    assert pybert_bench.corner_inputs(new_format_ami(), column)["ui_diff"] == ui_diff


def test_corner_inputs_of_each_column():
    text = new_format_ami()
    assert pybert_bench.corner_inputs(text, "min") == {
        "unit_reference": "186.548434", "corner_column": "1", "ui_diff": "0.486"}
    assert pybert_bench.corner_inputs(text, "max") == {
        "unit_reference": "194.403779", "corner_column": "2", "ui_diff": "-0.472"}
    with pytest.raises(PyBertError, match="no Format Corner"):
        pybert_bench.corner_inputs(re.sub(r"\(Format Corner [^)]*\)", "(Value 0)", text), "typ")


def test_ami_without_corner_inputs_fails():
    text = re.sub(r"\(Format Corner [^)]*\)", "(Value 0)", RELEASE_AMI.read_text())
    with pytest.raises(PyBertError, match="no Format Corner"):
        pybert_bench.one_corner_ami(text, "min", [])


def test_vmeas_and_c_comp_edits(tmp_path):
    from pyibisami.ibis.file import IBISModel

    text = pybert_bench.with_c_comp_entry(pybert_bench.with_vmeas(RELEASE_IBS.read_text(), 0.6), 324.56e-15)
    assert re.search(r"(?m)^C_comp\s+324\.56f\s+NA\s+NA$", text)
    path = tmp_path / "soartx.ibs"
    path.write_text(text)
    model = IBISModel(str(path)).model
    assert model.zout == pytest.approx(49.745, abs=0.01)
    assert model.ccomp[0] == pytest.approx(324.56e-15)
    path.write_text(RELEASE_IBS.read_text())
    assert IBISModel(str(path)).model.zout == pytest.approx(46.838, abs=0.01)

    again = pybert_bench.with_vmeas(text, 0.55)
    assert len(re.findall(r"(?m)^Vmeas = ", again)) == 1 and "Vmeas = 0.55" in again


def test_without_vmeas_reads_zout_at_half_vdd(tmp_path):
    from pyibisami.ibis.file import IBISModel

    text = new_format_ibs()
    path = tmp_path / "soartx.ibs"
    path.write_text(text)
    assert IBISModel(str(path)).model.zout == pytest.approx(49.89, abs=0.01)

    bare = pybert_bench.without_vmeas(text)
    assert "Vmeas" not in bare.split("[Notes]")[0] + bare.split("[Component]")[1]
    assert "[Model Spec]" not in bare
    assert "[C Comp Corner]" in bare and "[Voltage Range]" in bare
    path.write_text(bare)
    model = IBISModel(str(path)).model
    assert model.zout == pytest.approx(46.838, abs=0.01)
    assert pybert_bench.model_values(bare) == (None, pytest.approx(162.28e-15))

    # A [Model Spec] with another row keeps that row
    other = text.replace("Vmeas           0.6005     0.5870     0.6100",
                         "Vmeas           0.6005     0.5870     0.6100\nVinh  0.65  0.62  0.68")
    kept = pybert_bench.without_vmeas(other)
    assert "[Model Spec]" in kept and "Vinh  0.65" in kept and "Vmeas " not in kept.split("[Model Spec]")[1]

    with pytest.raises(PyBertError, match="no Vmeas in \\[Model\\]"):
        pybert_bench.without_vmeas(RELEASE_IBS.read_text())


def test_c_comp_entry_follows_both_sections():
    text = pybert_bench.with_c_comp_entry(new_format_ibs(), 335.58e-15)
    assert len(re.findall(r"(?m)^C_comp  335\.58f  NA  NA$", text)) == 2
    assert "162.28f" not in text.split("[Model Spec]")[0].split("[Model]")[1]
    assert pybert_bench.model_values(text)[1] == pytest.approx(335.58e-15)
    with pytest.raises(PyBertError, match="no C_comp row in \\[Model\\]"):
        pybert_bench.with_c_comp_entry(new_format_ibs().replace("C_comp         162.28f    155.34f    169.51f\n", ""),
                                       335.58e-15)
    with pytest.raises(PyBertError, match="does not give C_comp at typ, min and max"):
        pybert_bench.with_c_comp_entry(new_format_ibs().replace("162.28f    155.34f    169.51f", "162.28f 155.34f"),
                                       335.58e-15)
    for entry in (0.0, -1e-13, float("nan")):
        with pytest.raises(PyBertError, match="is not a capacitance"):
            pybert_bench.with_c_comp_entry(new_format_ibs(), entry)
    with pytest.raises(PyBertError, match="no C_comp row"):
        pybert_bench.model_values(RELEASE_IBS.read_text().replace(C_COMP_BY_CORNER + "\n", ""))


def test_pyibis_ami_reads_the_entry(tmp_path):
    from pyibisami.ibis.file import IBISModel

    path = tmp_path / "soartx.ibs"
    path.write_text(pybert_bench.with_c_comp_entry(new_format_ibs(), 2 * 169.51e-15))
    assert IBISModel(str(path)).model.ccomp[0] == pytest.approx(339.02e-15)


def test_expected_cs_with_and_without_the_entry():
    # PyBERT 11.2 reports Cs as half the C_comp it read, so the entry of twice the pad's C_comp gives the pad's
    assert pybert_bench.expected_cs(167.79e-15, 335.58e-15, True) == pytest.approx(167.79e-15)
    assert pybert_bench.expected_cs(167.79e-15, 167.79e-15, False) == pytest.approx(83.895e-15)
    for loaded in (167.79e-15, 671.16e-15):
        with pytest.raises(PyBertError, match="not 2 times the pad's 167.790 fF"):
            pybert_bench.expected_cs(167.79e-15, loaded, True)


@pytest.mark.parametrize("column, c_comp", [("typ", 162.28e-15), ("min", 169.51e-15), ("max", 155.34e-15)])
def test_source_takes_c_comp_by_corner(tmp_path, column, c_comp):
    # [Model] lists C_comp by value (min 155.34 fF is ff), [C Comp Corner] by corner
    path = tmp_path / "soartx.ibs"
    path.write_text(new_format_ibs())
    assert pybert_bench.source(path, column).c_comp == pytest.approx(c_comp)


def with_second_fixtures(text):
    """The file with Rref, Vref and Cref beside Vmeas and each V-t table given again into a fixture to ground."""
    lines = text.splitlines()
    rising, falling, end = (lines.index(name) for name in ("[Rising Waveform]", "[Falling Waveform]",
                                                           "[Algorithmic Model]"))
    again = [line.replace("V_fixture_min = 0.7", "V_fixture_min = 0").replace("V_fixture_max = 0.7", "V_fixture_max = 0")
             .replace("V_fixture = 0.7", "V_fixture = 0") for line in lines[rising:end]]
    lines[end:end] = again
    text = "\n".join(lines) + "\n"
    return text.replace("Vmeas = 0.6005\n", "Vmeas = 0.6005\nRref = 50\nVref = 0.7\nCref = 0\n")


@pytest.mark.parametrize("column, c_comp", [("typ", 162.28e-15), ("min", 169.51e-15), ("max", 155.34e-15)])
def test_entry_does_not_read_the_v_t_tables(tmp_path, column, c_comp):
    text = with_second_fixtures(new_format_ibs())
    assert text.count("[Rising Waveform]") == 2 and "Cref = 0" in text
    path = tmp_path / "soartx.ibs"
    path.write_text(text)
    found = pybert_bench.source(path, column)
    assert found.c_comp == pytest.approx(c_comp) and found.edge is None
    two_fixture_edge = pybert_bench.source(path, column, with_edge=True).edge
    path.write_text(new_format_ibs())
    assert found.vod == pytest.approx(pybert_bench.source(path, column).vod, rel=1e-12)

    # a second fixture an edge leaves the study's edge as it was
    one_fixture_edge = pybert_bench.source(path, column, with_edge=True).edge
    assert np.allclose(two_fixture_edge, one_fixture_edge, rtol=0, atol=1e-12)

    copy = pybert_bench.with_c_comp_entry(pybert_bench.one_corner_ibs(text, column, []), 2 * found.c_comp)
    vmeas = {"typ": 0.6005, "min": 0.5870, "max": 0.6100}[column]
    assert pybert_bench.model_values(copy) == (pytest.approx(vmeas), pytest.approx(2 * c_comp))


# TAPS AND SOURCE

def test_tap_settings_follow_the_ami_inputs():
    assert pybert_bench.tap_settings(RELEASE_AMI.read_text(), (0, 21, 11)) == {
        "tx_pre": 0, "tx_main": 21, "tx_post": 11}
    listed = '(tx_taps (Usage In) (Type String) (Format List "0/31/0" "0/21/11") (Default "0/31/0"))'
    assert pybert_bench.tap_settings(listed, (0, 21, 11)) == {"tx_taps": "0/21/11"}
    with pytest.raises(PyBertError, match="neither"):
        pybert_bench.tap_settings("(soartx_tx (tx_pre (Usage In)))", (0, 21, 11))
    assert pybert_bench.tap_settings(new_format_ami(), (1, 21, 10)) == {"tx_taps": "1/21/10"}


def test_thevenin_at_each_column(tmp_path):
    # The design review's figures: sink current times R_leg of 0.397, 0.353 and 0.448 V
    path = release_file(tmp_path)
    amplitude = {column: pybert_bench.thevenin(path, column)[0] for column in ("typ", "min", "max")}
    assert amplitude["typ"] == pytest.approx(0.397, abs=0.001)
    assert amplitude["min"] == pytest.approx(0.353, abs=0.001)
    assert amplitude["max"] == pytest.approx(0.448, abs=0.001)


# QT LIBRARIES

LDD = """/venv/PySide6/Qt/lib/libQt6Gui.so.6:
\tlibEGL.so.1 => not found
\tlibfontconfig.so.1 => /lib/x86_64-linux-gnu/libfontconfig.so.1 (0x00007f0000000000)
\tlibxkbcommon.so.0 => not found
/venv/PySide6/Qt/plugins/platforms/libqoffscreen.so:
\tlibEGL.so.1 => not found
\tlibnokit.so.3 => not found
"""


def test_missing_libraries_are_named_with_their_packages():
    missing = pybert_bench.missing_libraries(LDD)
    assert missing == ["libEGL.so.1", "libnokit.so.3", "libxkbcommon.so.0"]
    message = pybert_bench.missing_message(missing)
    assert "libEGL.so.1 (libegl1)" in message
    assert "libxkbcommon.so.0 (libxkbcommon0)" in message
    assert "libnokit.so.3 (no Debian package known here)" in message
    assert message.endswith("apt-get install libegl1 libxkbcommon0")
    assert pybert_bench.missing_libraries(LDD.replace("not found", "/lib/x.so (0x0)")) == []


def test_qt_check_without_pyside_fails(tmp_path):
    with pytest.raises(PyBertError, match="environment .* is missing"):
        pybert_bench.check_qt(tmp_path)
    (tmp_path / "bin").mkdir()
    (tmp_path / "bin" / "python").write_text("")
    with pytest.raises(PyBertError, match="PySide6 is missing"):
        pybert_bench.check_qt(tmp_path)


# PYBERT OUTPUT

def stream(lead):
    return np.concatenate((np.ones(lead, dtype=np.int8), np.resize(prbs7_bits(PERIOD), 1000 - lead)))


def waveform(bits, levels):
    """Trapezoid NRZ on PyBERT's grid, bit k starting at LATENCY_UI + k UIs plus OFFSET."""
    times, values = [0.0], [levels[0]]
    for index in range(1, len(bits)):
        edge = (LATENCY_UI + index) * UI + OFFSET
        times += [edge, edge + RISE]
        values += [levels[index - 1], levels[index]]
    time = np.arange(len(bits) * 32) * STEP
    return time, np.interp(time, times, values)


def header(bits, **changes):
    values = {"pybert_version": "11.2.0", "status": "Ready.", "ui_s": "4e-11", "rs_ohm": "93.6769",
              "cs_f": "8.114e-14", "ibis_c_comp_f": "1.6228e-13", "channel_loss_db": "14.0000", "bit_rate": "25.0", "vod": "0.397",
              "rin": "100.0", "cin": "0.15", "ami_corner": "typ",
              "ami_out": "(soartx_tx (w_pre -0.029)(w_main 0.663)(w_post -0.312)(delay_pre_ps -0.48))",
              "ami_message": "", "bits": "".join(str(int(bit)) for bit in bits)}
    values.update(changes)
    return values


def write_wave(path, time, far, values):
    lines = [f"# {name} = {value}" for name, value in values.items()]
    lines.append("time_s rx_in_v")
    lines += [f"{moment:.6e} {value:.9e}" for moment, value in zip(time, far)]
    path.write_text("\n".join(lines) + "\n")
    return path


def good_wave(tmp_path, lead=1, changes=None):
    bits = stream(lead)
    time, far = waveform(bits, np.where(bits > 0, LEVEL, -LEVEL))
    return write_wave(tmp_path / "wave.txt", time, far, header(bits, **(changes or {}))), bits


def test_wave_reads_back(tmp_path):
    path, bits = good_wave(tmp_path)
    wave = pybert_bench.read_wave(path)
    assert np.array_equal(wave.bits, bits)
    assert len(wave.time) == len(bits) * 32
    assert wave.time[1] == pytest.approx(STEP)
    assert wave.header["vod"] == 0.397 and wave.header["channel_loss_db"] == 14.0
    assert wave.header["ami_message"] == ""


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("time_s rx_in_v\n", ""), "expected a header line"),
    (lambda text: text.replace("# vod = 0.397\n", ""), "lacks vod"),
    (lambda text: text.replace("# ibis_c_comp_f = 1.6228e-13\n", ""), "lacks ibis_c_comp_f"),
    (lambda text: text.replace("# cs_f = 8.114e-14", "# cs_f = 81.14f"), "cs_f = 81.14f is not a number"),
    (lambda text: text.replace("# rin = 100.0", "# rin = 100 ohm"), "is not a number"),
    (lambda text: text.replace("# status = Ready.", "# status = Ready.\n# status = again"), "given twice"),
    (lambda text: text.replace("# bits = 1", "# bits = 2"), "0 and 1 only"),
    (lambda text: text.replace("# cin = 0.15", "#cin: 0.15"), "cannot read the header line"),
    (lambda text: text.replace("\n1.250000e-12 ", "\n1.250000e-12 x"), "non-numeric"),
    (lambda text: text.replace("\n1.250000e-12 ", "\n1.250000e-12 0 "), "3 columns"),
    (lambda text: text.replace("\n2.500000e-12 ", "\n1.000000e-12 "), "does not increase"),
    (lambda text: re.sub(r"(?m)^2\.500000e-12 \S+$", "2.500000e-12 nan", text), "not finite"),
    (lambda text: text[:text.index("\n3.750000e-11 ")] + "\n", "ends before"),
    (lambda text: text.split("time_s rx_in_v")[0], "no column line"),
])
def test_garbled_wave_fails(tmp_path, edit, message):
    path, _ = good_wave(tmp_path)
    broken = tmp_path / "broken.txt"
    broken.write_text(edit(path.read_text()))
    with pytest.raises(PyBertError, match=message):
        pybert_bench.read_wave(broken)


def test_missing_wave_fails(tmp_path):
    with pytest.raises(PyBertError, match="cannot read PyBERT's waveform"):
        pybert_bench.read_wave(tmp_path / "none.txt")


# EYE

@pytest.mark.parametrize("lead, first", [(1, 128), (0, 254), (2, 256)])
def test_lane_window_starts_on_an_even_bit_after_the_lead(lead, first):
    bits = stream(lead)
    assert pybert_bench.lane_window(bits) == first
    assert np.array_equal(bits[first:first + PERIOD], prbs7_bits(PERIOD))


@pytest.mark.parametrize("lead, first", [(1, 255), (0, 381), (2, 129)])
def test_lane_window_from_an_odd_bit(lead, first):
    bits = stream(lead)
    assert pybert_bench.lane_window(bits, parity=1) == first
    assert np.array_equal(bits[first:first + PERIOD], prbs7_bits(PERIOD))


def test_lane_window_absent_fails():
    bits = np.resize(prbs7_bits(PERIOD)[::-1], 1000)
    with pytest.raises(PyBertError, match="no copy of the lane's 127 PRBS7 bits"):
        pybert_bench.lane_window(bits)


def expected_width(levels, first):
    """Eye width of the trapezoid over the compared bits, from its zero crossings."""
    crossing = {}
    for index in range(first, first + PERIOD + 1):
        before, after = levels[index - 1], levels[index]
        if before * after < 0:
            crossing[index] = RISE * -before / (after - before)
    opening = max(crossing[index] for index in range(first, first + PERIOD) if index in crossing)
    closing = min(crossing[index] for index in range(first + 1, first + PERIOD + 1) if index in crossing)
    return (UI + closing - opening) / UI


@pytest.mark.parametrize("weak_one, weak_zero, height", [(0.030, -LEVEL, 80.0), (LEVEL, -0.020, 70.0)])
def test_eye_of_known_levels(tmp_path, weak_one, weak_zero, height):
    # One weak bit inside the compared window sets the eye; a weaker one a period later is not compared.
    bits = stream(1)
    first = pybert_bench.lane_window(bits)
    levels = np.where(bits > 0, LEVEL, -LEVEL)
    one = first + 40 + int(np.argmax(bits[first + 40:] > 0))
    zero = first + 90 + int(np.argmax(bits[first + 90:] == 0))
    levels[one], levels[zero] = weak_one, weak_zero
    levels[one + PERIOD] = 0.002
    time, far = waveform(bits, levels)
    wave = pybert_bench.read_wave(write_wave(tmp_path / "wave.txt", time, far, header(bits)))

    start, figures = pybert_bench.far_end_eye(wave, 0.7)
    assert start == first
    assert figures["bit_errors"] == 0
    assert figures["bits_compared"] == PERIOD
    assert figures["latency_ui"] == LATENCY_UI
    assert figures["eye_height_mv"] == pytest.approx(height, abs=0.3)
    width = expected_width(levels, first)
    assert width < 0.99
    assert figures["eye_width_ui"] == pytest.approx(width, abs=0.005)
    assert "energy_pj_per_bit" not in figures


def test_inverted_wave_gives_errors(tmp_path):
    bits = stream(1)
    time, far = waveform(bits, np.where(bits > 0, -LEVEL, LEVEL))
    wave = pybert_bench.read_wave(write_wave(tmp_path / "wave.txt", time, far, header(bits)))
    _, figures = pybert_bench.far_end_eye(wave, 0.7)
    assert figures["bit_errors"] > 0


# CHECKS AND VERDICT

SETTINGS = {"bit_rate_gbps": 25.0, "vod": 0.397, "rin": 100.0, "cin_pf": 0.15, "getwave": True}


@pytest.mark.parametrize("changes, settings, message", [
    ({"channel_loss_db": "14.3500"}, {}, "read the channel at 14.35 dB"),
    ({"channel_loss_db": "7.0100"}, {}, "port order"),
    ({"vod": "1.0"}, {}, "vod = 1"),
    ({"cin": "0.5"}, {}, "cin = 0.5"),
    ({"ui_s": "3.9e-11"}, {}, "UI of 3.9e-11"),
    ({"ami_message": "tap setting 3/21/10 is not legal"}, {}, "AMI_Init said: tap setting"),
    ({"ami_out": ""}, {}, "no tap weights"),
])
def test_run_checks_refuse(tmp_path, changes, settings, message):
    path, _ = good_wave(tmp_path, changes=changes)
    with pytest.raises(PyBertError, match=message):
        pybert_bench.check_run(pybert_bench.read_wave(path), {**SETTINGS, **settings})


@pytest.mark.parametrize("changes, getwave, weights", [
    ({"channel_loss_db": "14.2500"}, True, 3), ({"ami_out": ""}, False, 0)])
def test_run_checks_accept(tmp_path, changes, getwave, weights):
    path, _ = good_wave(tmp_path, changes=changes)
    found = pybert_bench.check_run(pybert_bench.read_wave(path), {**SETTINGS, "getwave": getwave})
    assert len(found) == weights


@pytest.mark.parametrize("cs, loaded, message", [
    (1.6228e-13, None, "took Cs 81.140 fF where 162.280 fF was expected"),
    (4.057e-14, None, "took Cs 81.140 fF where 40.570 fF was expected"),
    (None, 3.2456e-13, "read C_comp 162.280 fF from the copy, which gives 324.560 fF"),
])
def test_run_checks_refuse_another_c_comp(tmp_path, cs, loaded, message):
    path, _ = good_wave(tmp_path)
    with pytest.raises(PyBertError, match=message):
        pybert_bench.check_run(pybert_bench.read_wave(path), SETTINGS, cs=cs, loaded_c_comp=loaded)


def test_run_checks_accept_the_c_comp_and_edge_loss(tmp_path):
    path, _ = good_wave(tmp_path, changes={"channel_loss_db": "14.2530"})
    wave = pybert_bench.read_wave(path)
    assert len(pybert_bench.check_run(wave, SETTINGS, cs=8.114e-14, loaded_c_comp=1.6228e-13,
                                      channel_db=14.253)) == 3
    with pytest.raises(PyBertError, match="not 14.70"):
        pybert_bench.check_run(wave, SETTINGS, channel_db=14.7)


SENT = '(soartx_tx (tx_taps "1/21/10")(unit_step ...)(unit_reference 194.403779)(corner_column 2)(ui_diff -0.472))'
INPUTS = {"tx_taps": "1/21/10", "unit_reference": "194.403779", "corner_column": "2", "ui_diff": "-0.472"}


def test_sent_inputs_read_back():
    assert pybert_bench.sent_inputs(SENT) == {**INPUTS, "unit_step": "..."}


def test_run_checks_accept_the_sent_inputs(tmp_path):
    path, _ = good_wave(tmp_path, changes={"ami_in": SENT})
    assert len(pybert_bench.check_run(pybert_bench.read_wave(path), SETTINGS, INPUTS)) == 3


@pytest.mark.parametrize("sent, message", [
    (SENT.replace("-0.472", "0.472"), "sent ui_diff 0.472 to AMI_Init, not -0.472"),
    (SENT.replace("1/21/10", "0/21/11"), "sent tx_taps 0/21/11"),
    (SENT.replace("(corner_column 2)", "(corner_column 0)"), "sent corner_column 0"),
    (SENT.replace("(ui_diff -0.472)", ""), "sent no ui_diff"),
    ("", "logged no AMI_Init input parameters"),
])
def test_run_checks_refuse_other_inputs(tmp_path, sent, message):
    path, _ = good_wave(tmp_path, changes={"ami_in": sent})
    with pytest.raises(PyBertError, match=message):
        pybert_bench.check_run(pybert_bench.read_wave(path), SETTINGS, INPUTS)


LANE = pybert_bench.LaneRecord("test", (1, 21, 10), 84.71, 0.843)


@pytest.mark.parametrize("height, errors, missed", [
    (94.30, 0, True), (75.00, 0, True), (92.00, 0, False), (77.50, 0, False), (90.00, 1, True)])
def test_verdict_against_the_aim(height, errors, missed):
    reason = pybert_bench.verdict({"eye_height_mv": height, "bit_errors": errors}, LANE, "tt")
    assert (reason is not None) == missed
    if missed:
        assert "misses the 10 % aim" in reason


def test_error_sign():
    assert pybert_bench.error_pct(94.30, 84.71) == pytest.approx(11.321, abs=0.001)
    assert pybert_bench.error_pct(80.0, 84.71) == pytest.approx(-5.560, abs=0.001)


def test_release_names_its_commit(tmp_path):
    assert pybert_bench.release_line(release_file(tmp_path).parent) == "written at commit 216b2f8"
    (tmp_path / "soartx.ibs").write_text(RELEASE_IBS.read_text().replace("216b2f8", "local tree"))
    assert pybert_bench.release_line(tmp_path) == "no commit named in its [Source]"
    (tmp_path / "soartx.ibs").write_text(RELEASE_IBS.read_text().replace("216b2f8", "e956132-dirty"))
    assert pybert_bench.release_line(tmp_path) == "written at commit e956132-dirty"


# EDGE IN THE CHANNEL

CHANNEL = ROOT / "tests" / "cases" / "channel_three_rows.s4p"
RAMP = np.linspace(0.0, 1.0, 11)        # ten 1 ps steps


def test_edge_response_of_a_step_and_a_ramp():
    f = np.array([0.0, 12.5e9, 25e9, 100e9])
    delayed = pybert_bench.edge_response([0.0, 1.0], 1e-12, f)
    assert np.allclose(np.abs(delayed), 1.0)
    assert np.angle(delayed[2]) == pytest.approx(-2 * np.pi * 25e9 * 1e-12)

    # A ramp of N steps is |sin(N x) / (N sin x)| with x = pi f dt, zero at 1 / (N dt)
    ramp = np.abs(pybert_bench.edge_response(RAMP, 1e-12, f))
    assert ramp == pytest.approx([1.0, 0.97475, 0.90124, 0.0], abs=1e-5)


@pytest.mark.parametrize("shape, message", [
    (RAMP[::-1], "runs from 1 to 0"), (RAMP * 0.5, "from 0 to 0.5"), ([0.0], "at least two"),
    (np.where(RAMP > 0.5, np.nan, RAMP), "finite"),
])
def test_edge_that_is_not_a_step_fails(shape, message):
    with pytest.raises(PyBertError, match=message):
        pybert_bench.edge_response(shape, 1e-12, [1e9])


def test_edged_channel_scales_the_through_paths_alone(tmp_path):
    f, original = pybert_bench.read_touchstone4(CHANNEL)
    assert np.allclose(np.abs(pybert_bench.sdd21(original)), 0.48)

    loss = pybert_bench.edged_channel(CHANNEL, RAMP, 1e-12, tmp_path / "edged.s4p")
    assert loss == pytest.approx(-20 * np.log10(0.48 * 0.974746), abs=1e-4)
    same_f, edged = pybert_bench.read_touchstone4(tmp_path / "edged.s4p")
    assert np.array_equal(f, same_f)
    response = pybert_bench.edge_response(RAMP, 1e-12, f)
    assert np.allclose(edged[:, 2, 0], 0.5 * response) and np.allclose(edged[:, 0, 3], 0.02 * response)
    assert np.allclose(edged[:, 0, 0], 0.1) and np.allclose(edged[:, 1, 0], 0.0)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("# Hz S RI R 50", "# GHz S MA R 50"), "option line"),
    (lambda text: text.replace("# Hz S RI R 50\n", ""), "option line"),
    (lambda text: text.replace("\n1.25e+10 0.1 0 ", "\n1.25e+10 0.1 x "), "non-numeric"),
    (lambda text: text.replace("\n2.5e+10 0.1 0 ", "\n2.5e+10 0.1 "), "do not make rows"),
])
def test_garbled_channel_fails(tmp_path, edit, message):
    path = tmp_path / "broken.s4p"
    path.write_text(edit(CHANNEL.read_text()))
    with pytest.raises(PyBertError, match=message):
        pybert_bench.read_touchstone4(path)


def test_missing_channel_fails(tmp_path):
    with pytest.raises(PyBertError, match="cannot read the channel"):
        pybert_bench.edged_channel(tmp_path / "none.s4p", RAMP, 1e-12, tmp_path / "edged.s4p")
