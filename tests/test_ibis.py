import json
import logging
import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import ibis, ibis_file
from model.blocks import UI

pyibisami_parser = pytest.importorskip("pyibisami.ibis.parser")
from pyibisami.ami.configurator import AMIParamConfigurator  # noqa: E402
from pyibisami.ibis.file import IBISModel  # noqa: E402

CORNERS = {"tt": (0.70, 25.0, 1.0, 190e-15), "ss": (0.665, 85.0, 0.9, 200e-15), "ff": (0.735, 0.0, 1.1, 180e-15)}


# SYNTHETIC CORNER DATA

def sink(volts):
    """An 8 mA sink that collapses below 0.1 V, as a current into the pin."""
    return 8e-3 * np.clip(np.asarray(volts) / 0.1, 0, 1)


def linear_edge(first, last, start=20e-12, width=50e-12, length=1000):
    """Edge record on a 1 ps grid from -80 ps, linear between start and start + width after the change."""
    time = -80e-12 + np.arange(length) * 1e-12
    fraction = np.clip((time - start) / width, 0, 1)
    return time, first + (last - first) * fraction


def corner_result(name):
    vdd, temp, res_scale, capacitance = CORNERS[name]
    rows = np.array(ibis.PIN_VOLTS)
    term = 50 * res_scale
    pulldown = (rows - vdd) / term + sink(rows)
    pullup = -rows / term            # Vdd - Vpin rows, termination alone
    fixtures = {}
    for fixture_v, start in ((0.7, 19e-12), (0.0, 24e-12)):
        high = ibis.fixture_level(*ibis.pullup_pin(pullup, rows, vdd), fixture_v)
        low = ibis.fixture_level(rows, pulldown, fixture_v)
        edges = {}
        for kind, first, last in (("rising", low, high), ("falling", high, low)):
            time, values = linear_edge(first, last, start=start + 1e-12)
            edges[kind] = {"v_start": first, "v_end": last, "t20_s": start + 11e-12, "t80_s": start + 41e-12,
                           "start_s": start, "settled_s": start + 52e-12, "band_v": 1e-3, "t0_s": float(time[0]),
                           "dt_s": 1e-12, "v": values.tolist()}
        fixtures[fixture_v] = {"v_fixture": fixture_v, "r_fixture": 50.0, "edges": edges, "dc_high_v": high,
                               "dc_low_v": low}
    return {"corner": name, "vdd": vdd, "temp": temp, "res_scale": res_scale, "cap_scale": 1.0,
            "bench_taps": [3, 21, 8], "pin_v": rows.tolist(), "pulldown_a": pulldown.tolist(),
            "pullup_a": pullup.tolist(), "i_sink_a": 8e-3, "r_leg_ohm": term,
            "c_comp_f": capacitance, "c_comp_spread": 0.01, "c_low_f": capacitance, "c_low_spread": 0.01,
            "edges": fixtures[0.7]["edges"], "dc_high_v": fixtures[0.7]["dc_high_v"],
            "dc_low_v": fixtures[0.7]["dc_low_v"], "ground_fixture": fixtures[0.0], "cpu_s": {"vi": 1.0}}


def corner_blocks(name, scale=1.0):
    """blocks.json of a driver-only run whose unit pulses are 1 UI rectangles of 6.25 mV (pre, post negative)."""
    count = 640
    pulse = np.zeros(count)
    pulse[100:140] = 6.25e-3 * scale
    pad = {"dt_s": 1e-12, "t0_s": -80e-12, "load_ohm": 100.0,
           "source": {"f_hz": [1e7, 1e9], "re": [50.0, 50.0], "im": [0.0, -1.0]},
           "main": pulse.tolist(), "pre": (-pulse).tolist(), "post": (-pulse).tolist()}
    return {"corner": name, "ui_s": UI, "bench_taps": [3, 21, 8], "pad": pad,
            "pulses": {"dt_s": 1e-12, "t0_s": 0.0, "main": [0.0, 1.0], "pre": [0.0, 0.0], "post": [0.0, 0.0]},
            "duty": {"dcc_codes": [0], "dcc_ui_diff_ps": [0.1], "clock_gain": 2.0,
                     "tap_skew_ps": {"pre": 0.0, "main": 0.0, "post": 0.0}},
            "ui": {"even_ps": 40.1, "odd_ps": 39.9}, "driver_only": True}


def write_corner(folder, name, result=None, blocks=None):
    paths = folder / f"{name}_ibis.json", folder / f"{name}_blocks.json"
    paths[0].write_text(json.dumps(result or corner_result(name)))
    paths[1].write_text(json.dumps(blocks or corner_blocks(name)))
    return f"{paths[0]},{paths[1]}"


@pytest.fixture
def three(tmp_path):
    return [write_corner(tmp_path, name) for name in ("tt", "ss", "ff")]


def parse_quietly(path, caplog):
    caplog.set_level(logging.WARNING, logger="pyibisami")
    status, parsed = pyibisami_parser.parse_ibis_file(path.read_text())
    return status, parsed


# MEASUREMENTS

def test_pad_capacitance_of_known_rc():
    frequency = np.logspace(8, np.log10(25e9), 49)
    admittance = 1 / 50 + 1 / 50 + 2j * np.pi * frequency * 190e-15
    impedance = 1 / admittance
    mean, spread, conductance = ibis.pad_capacitance(frequency, impedance.real, impedance.imag)
    assert mean == pytest.approx(190e-15, rel=1e-4)
    assert spread < 1e-6
    assert conductance == pytest.approx(0.04, rel=1e-6)


def test_pad_capacitance_of_inductive_node_fails():
    frequency = np.logspace(8, np.log10(25e9), 49)
    impedance = 25 + 2j * np.pi * frequency * 1e-9
    with pytest.raises(ibis.IbisError, match="not capacitive"):
        ibis.pad_capacitance(frequency, impedance.real, impedance.imag)


def sweep(state, vdd=0.7, steering=0.4):
    """A DC sweep record: pin voltages, i(vpin) and six latch outputs of the state's sign."""
    volts = np.array(ibis.sweep_volts(state, vdd))
    into = (volts - vdd) / 50 + (sink(volts) if state == "low" else 0)
    signs = [1 if ibis.STATES[state][tap][0] else -1 for tap in ibis.TAPS for _ in "ab"]
    return volts, -into, [np.full(len(volts), sign * steering) for sign in signs]


@pytest.mark.parametrize("state", ["low", "high"])
def test_sweep_gives_the_current_into_the_pin(state):
    volts, branch, latches = sweep(state, vdd=0.665)
    # the simulator may step a little off the rows, and in either direction
    table = ibis.sweep_table(volts[::-1] + 1e-4, branch[::-1], [row[::-1] for row in latches],
                             ibis.sweep_volts(state, 0.665), state)
    expected = (volts - 0.665) / 50 + (sink(volts) if state == "low" else 0)
    assert table == pytest.approx(expected, abs=1e-12)
    if state == "low":
        assert table[ibis.PIN_VOLTS.index(0.7)] == pytest.approx(0.035 / 50 + 8e-3)


def test_high_state_sweep_sits_on_the_pullup_rows():
    volts = ibis.sweep_volts("high", 0.735)
    assert volts[0] == pytest.approx(0.735 + 0.7) and volts[-1] == pytest.approx(0.735 - 1.4)
    assert ibis.sweep_volts("low", 0.735) == list(ibis.PIN_VOLTS)


@pytest.mark.parametrize("state", ["low", "high"])
def test_half_steered_latch_fails(state):
    volts, branch, latches = sweep(state)
    latches[3][5] *= 0.1
    with pytest.raises(ibis.IbisError, match="mainb latch"):
        ibis.sweep_table(volts, branch, latches, ibis.sweep_volts(state, 0.7), state)


def test_latch_of_the_other_state_fails():
    volts, branch, latches = sweep("high")
    with pytest.raises(ibis.IbisError, match="not fully steered"):
        ibis.sweep_table(volts, branch, latches, ibis.sweep_volts("low", 0.7), "low")


def test_sweep_missing_a_row_fails():
    volts, branch, latches = sweep("low")
    with pytest.raises(ibis.IbisError, match="0 points at 1.400 V"):
        ibis.sweep_table(volts[:-1], branch[:-1], [row[:-1] for row in latches], ibis.sweep_volts("low", 0.7),
                         "low")


@pytest.mark.parametrize("first, last", [(0.5, 0.7), (0.7, 0.5)])
def test_edge_of_linear_ramp(first, last):
    change, hold = 200e-12, 24 * UI
    time = np.arange(0, change + hold + 1e-12, 0.5e-12)
    values = first + (last - first) * np.clip((time - change - 20e-12) / 50e-12, 0, 1)
    found = ibis.edge(time, values, change, hold)
    assert found["t80_s"] - found["t20_s"] == pytest.approx(30e-12, abs=0.1e-12)
    assert found["t20_s"] == pytest.approx(30e-12, abs=0.1e-12)
    assert found["v_start"] == pytest.approx(first) and found["v_end"] == pytest.approx(last)
    assert 19e-12 <= found["start_s"] <= 21e-12
    assert 69e-12 <= found["settled_s"] <= 71e-12


def test_edge_still_moving_at_its_end_fails():
    change, hold = 200e-12, 24 * UI
    time = np.arange(0, change + hold + 1e-12, 0.5e-12)
    values = 0.7 - 0.2 * np.clip((time - change) / (hold - 2 * UI), 0, 1)
    with pytest.raises(ibis.IbisError, match="not settled"):
        ibis.edge(time, values, change, hold)


def test_fixture_level_off_the_table_fails():
    rows = np.linspace(0.0, 0.7, 8)
    with pytest.raises(ibis.IbisError, match="meets the table 0 times"):
        ibis.fixture_level(rows, np.full(8, 1.0))


def test_fixture_level_of_resistor():
    rows = np.array(ibis.PIN_VOLTS)
    # 50 ohm to 0.7 V against a 50 ohm leg to 0.7 V sinking 8 mA: 0.7 - 8 mA x 25 ohm
    assert ibis.fixture_level(rows, (rows - 0.7) / 50 + 8e-3) == pytest.approx(0.5, abs=1e-9)


@pytest.mark.parametrize("fixture_v, fixture_ohm, low, high", [
    (0.0, 50.0, 0.15, 0.35),
    # 100 ohm to ground: -V/100 = (V - 0.7)/50 + 8 mA, and with the sink off 0.7 x 2/3
    (0.0, 100.0, 0.2, 1.4 / 3),
])
def test_fixture_level_of_other_fixtures(fixture_v, fixture_ohm, low, high):
    rows = np.array(ibis.PIN_VOLTS)
    assert ibis.fixture_level(rows, (rows - 0.7) / 50 + 8e-3, fixture_v, fixture_ohm) == pytest.approx(low, abs=1e-9)
    assert ibis.fixture_level(*ibis.pullup_pin(-rows / 50, rows, 0.7), fixture_v, fixture_ohm) == pytest.approx(
        high, abs=1e-9)


@pytest.mark.parametrize("fixture_v, low, high", [(0.7, 0.5, 0.7), (0.0, 0.15, 0.35)])
def test_fixture_result_takes_the_levels_of_its_own_line(fixture_v, low, high):
    rows = np.array(ibis.PIN_VOLTS)
    pulldown, pullup = (rows - 0.7) / 50 + 8e-3, -rows / 50
    edges = {"rising": {"v_end": high + 0.004}, "falling": {"v_end": low - 0.004}}
    result = ibis.fixture_result(edges, pulldown, pullup, 0.7, fixture_v)
    assert (result["dc_low_v"], result["dc_high_v"]) == pytest.approx((low, high), abs=1e-9)
    assert (result["v_fixture"], result["r_fixture"], result["edges"]) == (fixture_v, 50.0, edges)


@pytest.mark.parametrize("state, kind, offset", [("high", "rising", 0.006), ("low", "falling", -0.006)])
def test_fixture_result_off_its_line_fails(state, kind, offset):
    rows = np.array(ibis.PIN_VOLTS)
    pulldown, pullup = (rows - 0.7) / 50 + 8e-3, -rows / 50
    edges = {"rising": {"v_end": 0.35}, "falling": {"v_end": 0.15}}
    edges[kind]["v_end"] += offset
    message = f"settled {state} level of the V-t run into 50 ohm to 0 V is {offset * 1e3:+.2f} mV off"
    with pytest.raises(ibis.IbisError, match=re.escape(message)):
        ibis.fixture_result(edges, pulldown, pullup, 0.7, 0.0)


def test_vt_stimulus_puts_txp_in_its_fixture():
    for fixture_v, line in ((0.7, "Rfixp txp vterm 50"), (0.0, "Rfixp txp 0 50")):
        lines, _ = ibis.vt_stimulus(fixture_v)
        assert [text for text in lines if text.startswith("Rfix")] == [line]
    with pytest.raises(ibis.IbisError, match="no V-t fixture to 0.35 V"):
        ibis.vt_stimulus(0.35)


def test_unit_steps_of_rectangular_pulses():
    times, steps = ibis.unit_steps(corner_blocks("tt"))
    assert len(times) == 256 and times[0] == pytest.approx(-80) and times[1] - times[0] == pytest.approx(2.5)
    # a 1 UI pulse summed every UI gives a step of the pulse height from its start, 20 ps into the record
    assert steps["main"][-1] == pytest.approx(6.25) and steps["pre"][-1] == pytest.approx(-6.25)
    assert steps["main"][int(95 / 2.5)] == 0 and steps["main"][int(105 / 2.5)] == pytest.approx(6.25)


@pytest.mark.parametrize("name, swing", [("tt", 8e-3 * 25), ("ss", 8e-3 * 45 * 50 / 95), ("ff", 8e-3 * 55 * 50 / 105)])
def test_unit_reference_is_the_steered_level_in_the_fixture(name, swing, tmp_path):
    # 8 mA under the termination in parallel with the 50 ohm fixture, in mV, whatever the unit steps add up to
    assert ibis.unit_reference(corner_result(name)) == pytest.approx(swing * 1e3, rel=1e-6)
    typ = write_corner(tmp_path, name, blocks=corner_blocks(name, scale=0.9))
    _, ami = ibis.write(typ, None, None, tmp_path / "out", "test")
    params = AMIParamConfigurator(ami.read_text()).ami_param_defs["Model_Specific"]
    assert params["unit_reference"].pcorners["typ"] == pytest.approx(swing * 1e3, rel=1e-5)


def test_wrapped_notes_never_open_a_keyword():
    text = "word " * 14 + "[Pullup] and [Pulldown] carry " + "x" * 70 + " [Ramp]"
    lines = ibis.wrap(text, width=78)
    assert all(len(line) <= 78 and not line.startswith("[") for line in lines)
    assert " ".join(lines) == " ".join(text.split())


def test_vt_rows_keep_the_corners_of_a_ramp():
    time = np.arange(0, 300e-12, 1e-12)
    column = np.clip((time - 50e-12) / 100e-12, 0, 1)
    rows = ibis.vt_rows((time, [column, 0.5 * column]))
    assert len(rows) <= ibis.MAX_ROWS
    assert set(np.round(time[rows] * 1e12).astype(int)) >= {0, 50, 150, 299}
    assert np.max(np.abs(np.interp(time, time[rows], column[rows]) - column)) < 1e-6


# WRITER

def table(text, keyword):
    lines = text.split(keyword + "\n", 1)[1].splitlines()
    rows = []
    for line in lines:
        if line.startswith("["):
            break
        if not line.startswith("|") and "=" not in line and line.strip():
            rows.append(line.split())
    return rows


def test_written_ibs_parses_to_its_values(three, tmp_path, caplog):
    ibs, ami = ibis.write(*three, tmp_path / "out", "python -m model.ibis write at abc1234")
    status, parsed = parse_quietly(ibs, caplog)
    assert status == "Success!", status
    assert parsed["warnings"] == []
    assert not [record for record in caplog.records if record.levelno >= logging.WARNING]
    model = parsed["models"]["soartx_tx"]
    assert model._vrange == pytest.approx([0.70, 0.665, 0.735])
    # C_comp by value: typ tt, min ff, max ss
    assert model._ccomp == pytest.approx([190e-15, 180e-15, 200e-15], rel=1e-4)
    assert model._vmeas == pytest.approx(ibis.vmeas(corner_result("tt")), abs=1e-4)
    pulldown = dict((volts, currents) for volts, currents in model._subDict["pulldown"])
    pullup = dict((volts, currents) for volts, currents in model._subDict["pullup"])
    for column, name in enumerate(("tt", "ss", "ff")):
        expected = corner_result(name)
        for k, volts in enumerate(ibis.PIN_VOLTS):
            assert pulldown[volts][column] == pytest.approx(expected["pulldown_a"][k], rel=1e-4, abs=1e-12)
            assert pullup[volts][column] == pytest.approx(expected["pullup_a"][k], rel=1e-4, abs=1e-12)
    loaded = IBISModel(str(ibs))
    assert "Warnings" not in loaded.ibis_parsing_errors


def test_written_tables_are_not_swapped(three, tmp_path):
    ibs, _ = ibis.write(*three, tmp_path / "out", "test")
    text = ibs.read_text()
    rising, falling = table(text, "[Rising Waveform]"), table(text, "[Falling Waveform]")
    assert 3 <= len(rising) <= 101 and 3 <= len(falling) <= 101
    assert float(rising[0][1].rstrip("m")) < float(rising[-1][1].rstrip("m"))
    assert float(falling[0][1].rstrip("m")) > float(falling[-1][1].rstrip("m"))
    # the low state sinks: at Vpin = Vdd the pulldown carries the 8 mA, the pullup nothing
    pulldown = {row[0]: row[1] for row in table(text, "[Pulldown]")}
    pullup = {row[0]: row[1] for row in table(text, "[Pullup]")}
    assert pulldown["0.70"] == "8m" and pullup["0.00"] == "0"


def test_written_ami_loads(three, tmp_path):
    _, ami = ibis.write(*three, tmp_path / "out", "test")
    configurator = AMIParamConfigurator(ami.read_text())
    assert not configurator.ami_parsing_errors
    params = configurator.ami_param_defs["Model_Specific"]
    assert params["unit_reference"].pcorners["typ"] == pytest.approx(200.0)
    rows = params["unit_step"].pvalue
    assert len(rows) == 256 and len(rows[0]) == 10
    assert rows[-1][2] == pytest.approx(6.25) and rows[-1][1] == pytest.approx(-6.25)
    assert params["ui_diff"].pcorners == {"typ": 0.431, "min": 0.486, "max": -0.472}
    assert params["tx_taps"].pdefault == "1/21/10" and len(params["tx_taps"].pvalue) == 64


def test_one_corner_write_says_so(tmp_path, caplog):
    typ = write_corner(tmp_path, "ss")
    ibs, ami = ibis.write(typ, None, None, tmp_path / "out", "test")
    status, parsed = parse_quietly(ibs, caplog)
    assert status == "Success!" and parsed["warnings"] == []
    text = ibs.read_text()
    assert "ss corner alone" in text
    assert text.split("[Voltage Range]", 1)[1].split()[:3] == ["0.665", "NA", "NA"]
    configurator = AMIParamConfigurator(ami.read_text())
    assert not configurator.ami_parsing_errors
    assert configurator.ami_param_defs["Model_Specific"]["ui_diff"].pcorners == {"typ": 0.486, "min": 0.486,
                                                                               "max": 0.486}
    assert "repeated" in ami.read_text()


# BAD INPUT

def test_min_without_typ_fails(three, tmp_path):
    with pytest.raises(ibis.IbisError, match="--typ"):
        ibis.write(None, three[1], three[2], tmp_path / "out", "test")


def test_min_without_max_fails(three, tmp_path):
    with pytest.raises(ibis.IbisError, match="both"):
        ibis.write(three[0], three[1], None, tmp_path / "out", "test")


def test_columns_out_of_order_fail(three, tmp_path):
    with pytest.raises(ibis.IbisError, match="tt, ss and ff"):
        ibis.write(three[0], three[2], three[1], tmp_path / "out", "test")


def test_unequal_voltage_rows_fail(tmp_path):
    result = corner_result("ss")
    result["pin_v"] = result["pin_v"][:-1]
    result["pulldown_a"] = result["pulldown_a"][:-1]
    result["pullup_a"] = result["pullup_a"][:-1]
    with pytest.raises(ibis.IbisError, match="pin_v"):
        ibis.write(write_corner(tmp_path, "tt"), write_corner(tmp_path, "ss", result), write_corner(tmp_path, "ff"),
                   tmp_path / "out", "test")
    assert not (tmp_path / "out").exists()


def test_shifted_voltage_rows_fail(tmp_path):
    result = corner_result("tt")
    result["pin_v"] = [volts + 0.05 for volts in result["pin_v"]]
    with pytest.raises(ibis.IbisError, match="pin_v"):
        ibis.write(write_corner(tmp_path, "tt", result), None, None, tmp_path / "out", "test")


def test_truncated_ibis_json_fails(tmp_path):
    path = tmp_path / "ibis.json"
    path.write_text(json.dumps(corner_result("tt"))[:500])
    with pytest.raises(ibis.IbisError, match="is not JSON"):
        ibis.load(path)


@pytest.mark.parametrize("key, value, message", [
    ("c_comp_f", "190f", "c_comp_f"),
    ("pulldown_a", [1.0] * 5, "pulldown_a"),
    ("pullup_a", [math.nan] * 22, "pullup_a"),
    ("edges", {"rising": {}}, "edges"),
])
def test_garbled_ibis_json_fails(tmp_path, key, value, message):
    result = corner_result("tt")
    result[key] = value
    path = tmp_path / "ibis.json"
    path.write_text(json.dumps(result))
    with pytest.raises(ibis.IbisError, match=message):
        ibis.load(path)


def test_swapped_edges_fail(tmp_path):
    result = corner_result("tt")
    result["edges"]["rising"], result["edges"]["falling"] = result["edges"]["falling"], result["edges"]["rising"]
    path = tmp_path / "ibis.json"
    path.write_text(json.dumps(result))
    with pytest.raises(ibis.IbisError, match="does not rise"):
        ibis.load(path)


def test_missing_file_fails_on_the_command_line(tmp_path, capsys):
    blocks = tmp_path / "tt_blocks.json"
    blocks.write_text(json.dumps(corner_blocks("tt")))
    code = ibis.main(["write", "--typ", f"{tmp_path / 'none.json'},{blocks}", "--out", str(tmp_path / "out"),
                      "--source", "test"])
    assert code == 1
    assert "cannot read" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_corner_pair_mismatch_fails(tmp_path):
    typ = write_corner(tmp_path, "tt", blocks=corner_blocks("ss"))
    with pytest.raises(ibis.IbisError, match="paired"):
        ibis.write(typ, None, None, tmp_path / "out", "test")


def test_missing_header_value_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* corner tt\n.temp 25\n.param vdd=0.70\n.param res_scale=1.0\n")
    with pytest.raises(ibis.IbisError, match="cap_scale"):
        ibis.header_values(header)


# CHECK

def test_check_names_a_missing_library(three, tmp_path):
    ibis.write(*three, tmp_path / "out", "test")
    problems = ibis.check_model(tmp_path / "out")
    assert len(problems) == 1 and "soartx_tx.so" in problems[0]


def test_check_passes_a_complete_model(three, tmp_path):
    ibis.write(*three, tmp_path / "out", "test")
    source = tmp_path / "stub.c"
    source.write_text("long AMI_Init(void) { return 1; }\nlong AMI_GetWave(void) { return 1; }\n"
                      "long AMI_Close(void) { return 1; }\n")
    subprocess.run(["gcc", "-shared", "-fPIC", "-o", str(tmp_path / "out" / "soartx_tx.so"), str(source)],
                   check=True)
    assert ibis.check_model(tmp_path / "out") == []


def test_check_counts_a_broken_ibs(three, tmp_path):
    ibis.write(*three, tmp_path / "out", "test")
    path = tmp_path / "out" / "soartx.ibs"
    path.write_text(path.read_text().replace("Model_type      Output", "Model_type      Outptu"))
    problems = ibis.check_model(tmp_path / "out")
    assert any("soartx.ibs" in problem for problem in problems)


def test_header_corner_in_both_forms(tmp_path):
    body = ".temp 85\n.param vdd=0.665\n.param res_scale=0.9\n.param cap_scale=1.05\n"
    for first in ("* ss", "* corner ss", "* ss wire_scale=2.0"):
        header = tmp_path / "header.spice"
        header.write_text(f"{first}\n{body}")
        assert ibis.header_values(header)["corner"] == "ss"
    for first in ("* ", "* ss two words"):
        header.write_text(f"{first}\n{body}")
        with pytest.raises(ibis.IbisError, match="names no corner"):
            ibis.header_values(header)


def test_unit_steps_follow_each_tap_own_slot():
    # The pulses are timed from the sent bit's slot. Pre sends bit k in slot k-1, so against its own slot its
    # step rises one UI later than main's, and post's one UI earlier.
    times, steps = ibis.unit_steps(corner_blocks("tt"))

    def rise(step):
        return float(np.interp(0.5, step / step[-1], times))

    assert rise(steps["pre"]) - rise(steps["main"]) == pytest.approx(40.0, abs=2.5)
    assert rise(steps["post"]) - rise(steps["main"]) == pytest.approx(-40.0, abs=2.5)
    assert steps["pre"][0] == 0 and steps["post"][-1] == pytest.approx(-6.25)


def test_post_step_past_its_record_holds_the_last_ui_mean():
    # A ripple on the record's last UI: post's rows past the record take its mean, not the last sample.
    blocks = corner_blocks("tt")
    post = np.array(blocks["pad"]["post"])
    ripple = 1e-3 * np.sin(2 * np.pi * np.arange(40) / 40 + 1.5)
    post[-40:] += ripple
    blocks["pad"]["post"] = post.tolist()
    times, steps = ibis.unit_steps(blocks)
    step = np.cumsum(post.reshape(-1, 40), axis=0).ravel()
    last_ui = int(40 / 2.5)
    assert step[-1] * 1e3 == pytest.approx(-6.25 + 0.975, abs=0.01)
    assert np.all(steps["post"][-last_ui:] == pytest.approx(np.mean(step[-40:]) * 1e3, abs=1e-9))
    assert np.mean(steps["post"][-last_ui:]) == pytest.approx(-6.25, abs=0.02)


def test_written_waveforms_and_diff_pin_read_back(three, tmp_path):
    ibis.write(*three, tmp_path / "out", "test")
    tables = ibis_file.read(tmp_path / "out" / "soartx.ibs")
    assert tables.corners == ("typ", "min", "max")
    assert [(pin.pin, pin.inv_pin, pin.vdiff) for pin in tables.diff_pins] == [("txp", "txn", 0.0)]
    for kind in ("rising", "falling"):
        shapes = getattr(tables, kind)
        assert [(shape.r_fixture, shape.v_fixture["typ"]) for shape in shapes] == [(50, 0.7), (50, 0.0)]
        for shape in shapes:
            assert shape.others == {"C_fixture": 0.0}
            assert len(set(shape.v_fixture.values())) == 1
            # both tables start 10 ps before the earliest edge start of either fixture and any corner (19 ps)
            assert shape.time[0] == 0
            for column, name in zip(tables.corners, ("tt", "ss", "ff")):
                data = corner_result(name)
                edges = data["edges"] if shape.v_fixture["typ"] == 0.7 else data["ground_fixture"]["edges"]
                edge = edges[kind]
                source_time = edge["t0_s"] + edge["dt_s"] * np.arange(len(edge["v"]))
                expected = np.interp(shape.time + 9e-12, source_time, edge["v"])
                assert np.max(np.abs(shape.voltage[column] - expected)) < 1e-4
            first, last = shape.voltage["typ"][0], shape.voltage["typ"][-1]
            assert (last > first) == (kind == "rising")


REFERENCE = {"Vref": 0.7, "Rref": 50.0, "Cref": 0.0, "Rref_diff": 100.0, "Cref_diff": 0.0}


def model_spec(text):
    rows = text.split("[Model Spec]\n", 1)[1].split("\n[", 1)[0].splitlines()
    return {row.split()[0]: row.split()[1:] for row in rows if row.strip() and not row.startswith("|")}


def test_written_vmeas_names_its_reference_load(three, tmp_path, caplog):
    ibs, _ = ibis.write(*three, tmp_path / "out", "test")
    text = ibs.read_text()
    tables = ibis_file.read(ibs)
    assert tables.reference == pytest.approx({"Vmeas": ibis.vmeas(corner_result("tt")), **REFERENCE}, abs=1e-4)
    spec = model_spec(text)
    for name, value in REFERENCE.items():
        assert [float(cell) for cell in spec[name]] == [value] * 3
    # Vmeas lies halfway between the levels in 50 ohm to Vref, at every corner
    for cell, name in zip(spec["Vmeas"], ("tt", "ss", "ff")):
        data = corner_result(name)
        high = ibis.fixture_level(*ibis.pullup_pin(data["pullup_a"], ibis.PIN_VOLTS, data["vdd"]),
                                  REFERENCE["Vref"], REFERENCE["Rref"])
        low = ibis.fixture_level(ibis.PIN_VOLTS, data["pulldown_a"], REFERENCE["Vref"], REFERENCE["Rref"])
        assert float(cell) == pytest.approx((high + low) / 2, abs=1e-4)
    notes = " ".join(text.split("[Notes]", 1)[1].split("[Component]", 1)[0].split())
    assert "Vmeas also sets the pin voltage at which pyibis-ami" in notes
    assert "output impedance" in notes and "zero by intent" in notes

    status, parsed = parse_quietly(ibs, caplog)
    assert status == "Success!" and parsed["warnings"] == []
    model = parsed["models"]["soartx_tx"]
    assert (model._vref, model._rref, model._cref) == (0.7, 50.0, 0.0)


def test_one_corner_reference_load_is_na_in_min_and_max(tmp_path):
    ibs, _ = ibis.write(write_corner(tmp_path, "ff"), None, None, tmp_path / "out", "test")
    spec = model_spec(ibs.read_text())
    assert spec["Rref"] == ["50", "NA", "NA"] and spec["Vref"] == ["0.7", "NA", "NA"]


@pytest.mark.parametrize("corners", [("tt", "ss", "ff"), ("ss",)], ids=["three corners", "one corner"])
def test_written_fixtures_sit_on_the_pull_tables(tmp_path, corners):
    paths = [write_corner(tmp_path, name) for name in corners] + [None] * (3 - len(corners))
    ibs, _ = ibis.write(*paths, tmp_path / "out", "test")
    tables = ibis_file.read(ibs)
    assert ibis_file.check_fixtures(tables) < 1e-4


def test_written_ground_edge_off_its_load_line_fails(tmp_path):
    result = corner_result("ss")
    edge = result["ground_fixture"]["edges"]["falling"]
    edge["v"] = (np.array(edge["v"]) + np.where(np.arange(len(edge["v"])) > 100, 0.02, 0.0)).tolist()
    paths = [write_corner(tmp_path, "tt"), write_corner(tmp_path, "ss", result), write_corner(tmp_path, "ff")]
    ibs, _ = ibis.write(*paths, tmp_path / "out", "test")
    with pytest.raises(ibis_file.IbisFileError, match="last min sample of the falling waveform into 50 ohm to 0 V"):
        ibis_file.check_fixtures(ibis_file.read(ibs))


def test_ground_fixture_of_another_load_fails(tmp_path):
    result = corner_result("tt")
    result["ground_fixture"]["v_fixture"] = 0.35
    path = tmp_path / "ibis.json"
    path.write_text(json.dumps(result))
    with pytest.raises(ibis.IbisError, match="ground_fixture is 50 ohm to 0.35 V"):
        ibis.load(path)


def test_missing_ground_fixture_fails(tmp_path):
    result = corner_result("tt")
    del result["ground_fixture"]["edges"]["rising"]
    path = tmp_path / "ibis.json"
    path.write_text(json.dumps(result))
    with pytest.raises(ibis.IbisError, match="no ground_fixture.edges.rising"):
        ibis.load(path)


def test_check_names_a_file_with_one_fixture(three, tmp_path):
    ibs, _ = ibis.write(*three, tmp_path / "out", "test")
    # the folder holds no library, which check_model reports too
    assert not [problem for problem in ibis.check_model(ibs.parent) if "waveform" in problem]
    text = ibs.read_text()
    first = text.index("[Rising Waveform]")
    second = text.index("[Rising Waveform]", first + 1)
    ibs.write_text(text[:second] + text[text.index("[Falling Waveform]"):])
    assert any("1 rising waveforms on 1 fixtures" in problem for problem in ibis.check_model(ibs.parent))


# TYP, MIN AND MAX ORDER
# Under [Model] the IBIS specification orders C_comp by value (min holds the smallest, max the largest), as its
# golden parser checks. Every other triple follows the corners: typ the typical data, min the slow (weak) and
# max the fast (strong) corner, whatever the values. [Temperature Range] holds the temperature of each corner
# (ss is the hottest, in the min column), [Voltage Range] the supply of each, [C Comp Corner] exists to give
# C_comp by corner, and [Model Spec] values track the operating conditions of the corner.
ORDER = {
    ("c_comp", ""): "value",
    ("c comp corner", "C_comp"): "corner",
    ("model spec", "Vmeas"): "corner",
    ("model spec", "Vref"): "corner",
    ("model spec", "Rref"): "corner",
    ("model spec", "Cref"): "corner",
    ("model spec", "Rref_diff"): "corner",
    ("model spec", "Cref_diff"): "corner",
    ("voltage range", ""): "corner",
    ("temperature range", ""): "corner",
    ("pulldown", ""): "corner",
    ("pullup", ""): "corner",
    ("ramp", "dV/dt_r"): "corner",
    ("ramp", "dV/dt_f"): "corner",
    ("rising waveform", ""): "corner",
    ("falling waveform", ""): "corner",
}
COLUMNS = ("typ", "min", "max")


def model_triples(text):
    """Every typ/min/max triple under [Model] up to [Algorithmic Model]: (keyword, label, row, three cells)."""
    body = text.split("[Model]", 1)[1].split("[Algorithmic Model]", 1)[0]
    keyword, triples = "", []
    for line in body.splitlines()[1:]:
        line = line.split("|", 1)[0].strip()
        if not line or "=" in line:
            continue
        if line.startswith("["):
            keyword, line = line[1:].split("]", 1)
            keyword = keyword.lower()
            if not line.strip():
                continue
        tokens = line.split()
        if tokens[0] == "Model_type":
            continue
        if tokens[0][0].isalpha() and keyword == "":
            key, label, row, cells = tokens[0].lower(), "", None, tokens[1:]
        elif tokens[0][0].isalpha():
            key, label, row, cells = keyword, tokens[0], None, tokens[1:]
        elif len(tokens) == 4:
            key, label, row, cells = keyword, "", tokens[0], tokens[1:]
        else:
            key, label, row, cells = keyword, "", None, tokens
        assert len(cells) == 3, f"[{keyword}] {line}: not a typ/min/max triple"
        triples.append((key, label, row, cells))
    return triples


def cell(text):
    return None if text == "NA" else ibis_file.number(text.split("/")[0], "test")


def corner_values(key, label, row, data):
    """What a corner-ordered triple holds for the corner whose bench result is data."""
    if key == "c comp corner":
        return data["c_comp_f"]
    if key == "model spec" and label == "Vmeas":
        return (data["dc_high_v"] + data["dc_low_v"]) / 2
    if key == "model spec":
        return REFERENCE[label]
    if key == "voltage range":
        return data["vdd"]
    if key == "temperature range":
        return data["temp"]
    if key in ("pulldown", "pullup"):
        return data[f"{key}_a"][ibis.PIN_VOLTS.index(float(row))]
    if key == "ramp":
        return ibis.ramp(data["edges"]["rising" if label == "dV/dt_r" else "falling"])[0]
    raise AssertionError(f"no expected value for [{key}]")


def check_order(text, results):
    """Every triple under [Model] in the order its rule gives, for the corners' bench results (typ first)."""
    triples = model_triples(text)
    keys = {(key, label) for key, label, _, _ in triples}
    assert keys == set(ORDER), f"triples without a rule: {keys - set(ORDER)}; rules not met: {set(ORDER) - keys}"
    capacitance = [data["c_comp_f"] for data in results]
    for key, label, row, cells in triples:
        values = [cell(text) for text in cells]
        assert values[0] is not None
        if len(results) == 1:
            assert values[1:] == [None, None], f"[{key}] {label} {row}: {cells}"
        if ORDER[key, label] == "value":
            assert values[0] == pytest.approx(capacitance[0], rel=1e-4)
            if len(results) == 3:
                assert values[1] <= values[0] <= values[2], f"[{key}] {label}: {cells}"
                assert sorted(values) == pytest.approx(sorted(capacitance), rel=1e-4)
        elif key not in ("rising waveform", "falling waveform"):
            for column, data in zip(COLUMNS, results):
                expected = corner_values(key, label, row, data)
                tolerance = 1e-4 if key == "model spec" else 1e-9
                assert values[COLUMNS.index(column)] == pytest.approx(expected, rel=2e-4, abs=tolerance), \
                    f"[{key}] {label} {row} {column}: {cells}"

    # V-t tables: the first and last rows of each fixture's table sit at each corner's own levels there
    tables = ibis_file.parse(text)
    for kind, first, last in (("rising", "dc_low_v", "dc_high_v"), ("falling", "dc_high_v", "dc_low_v")):
        for shape, fixture in zip(getattr(tables, kind), ("edges", "ground_fixture")):
            for column, data in zip(COLUMNS, results):
                levels = data if fixture == "edges" else data[fixture]
                assert shape.voltage[column][0] == pytest.approx(levels[first], abs=2e-4)
                assert shape.voltage[column][-1] == pytest.approx(levels[last], abs=2e-4)


@pytest.mark.parametrize("capacitance", [{"tt": 190e-15, "ss": 200e-15, "ff": 180e-15},
                                         {"tt": 190e-15, "ss": 180e-15, "ff": 200e-15}],
                         ids=["ss largest", "ff largest"])
def test_three_corners_are_written_in_ibis_order(tmp_path, caplog, capacitance):
    results = []
    for name in ("tt", "ss", "ff"):
        results.append(corner_result(name))
        results[-1]["c_comp_f"] = capacitance[name]
    ibs, _ = ibis.write(*(write_corner(tmp_path, data["corner"], data) for data in results), tmp_path / "out",
                        "test")
    text = ibs.read_text()
    check_order(text, results)

    small, large = sorted(("ss", "ff"), key=capacitance.get)
    notes = " ".join(text.split("[Notes]", 1)[1].split("[Component]", 1)[0].split())
    assert (f"typ 190fF (tt), min {capacitance[small] * 1e15:.0f}fF ({small}), max {capacitance[large] * 1e15:.0f}fF "
            f"({large})") in notes

    status, parsed = parse_quietly(ibs, caplog)
    assert status == "Success!" and parsed["warnings"] == []
    assert not [record for record in caplog.records if record.levelno >= logging.WARNING]
    loaded = IBISModel(str(ibs))
    assert "Warnings" not in loaded.ibis_parsing_errors
    assert ibis_file.read(ibs).c_comp_corner == pytest.approx({column: capacitance[name] for column, name in
                                                               zip(COLUMNS, ("tt", "ss", "ff"))})


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_one_corner_is_written_in_ibis_order(tmp_path, caplog, corner):
    ibs, _ = ibis.write(write_corner(tmp_path, corner), None, None, tmp_path / "out", "test")
    text = ibs.read_text()
    check_order(text, [corner_result(corner)])
    assert f"Vmeas = {ibis.vmeas(corner_result(corner)):.4f}" in text
    status, parsed = parse_quietly(ibs, caplog)
    assert status == "Success!" and parsed["warnings"] == []
    assert not [record for record in caplog.records if record.levelno >= logging.WARNING]
    assert ibis_file.read(ibs).c_comp_corner == pytest.approx({column: CORNERS[corner][3] for column in COLUMNS})


def test_vmeas_is_the_mid_swing_of_the_leg():
    # 50 ohm to 0.7 V against a 50 ohm leg sinking 8 mA: 0.7 V high, 0.5 V low
    assert ibis.vmeas({"dc_high_v": 0.7, "dc_low_v": 0.5}) == pytest.approx(0.6)
    data = corner_result("ss")
    assert data["dc_high_v"] > data["dc_low_v"] + 0.1
    assert ibis.vmeas(data) == pytest.approx((data["dc_high_v"] + data["dc_low_v"]) / 2)


def test_typ_c_comp_outside_the_others_fails(tmp_path):
    result = corner_result("tt")
    result["c_comp_f"] = 210e-15
    with pytest.raises(ibis.IbisError, match="does not lie between"):
        ibis.write(write_corner(tmp_path, "tt", result), write_corner(tmp_path, "ss"), write_corner(tmp_path, "ff"),
                   tmp_path / "out", "test")


def test_swapped_dc_levels_fail(tmp_path):
    result = corner_result("tt")
    result["dc_high_v"], result["dc_low_v"] = result["dc_low_v"], result["dc_high_v"]
    path = tmp_path / "ibis.json"
    path.write_text(json.dumps(result))
    with pytest.raises(ibis.IbisError, match="dc_high_v is not above dc_low_v"):
        ibis.load(path)


def test_order_check_catches_c_comp_by_corner(three, tmp_path):
    ibs, _ = ibis.write(*three, tmp_path / "out", "test")
    text = ibs.read_text().replace("C_comp            190f       180f       200f",
                                   "C_comp            190f       200f       180f", 1)
    with pytest.raises(AssertionError, match="c_comp"):
        check_order(text, [corner_result(name) for name in ("tt", "ss", "ff")])


def test_order_check_catches_temperatures_by_value(three, tmp_path):
    ibs, _ = ibis.write(*three, tmp_path / "out", "test")
    text = ibs.read_text().replace("[Temperature Range] 25  85  0", "[Temperature Range] 25  0  85")
    with pytest.raises(AssertionError, match="temperature range"):
        check_order(text, [corner_result(name) for name in ("tt", "ss", "ff")])


# DUTY RESIDUAL

DUTY_RECORD = Path(__file__).resolve().parents[1] / "runs" / "duty_dcc.txt"
SEED_ROW = re.compile(r"^\| (\d+) \| ([+-]3) \|(?: [^|]+ \|){6} ([+-]\d+\.\d+) \|$")


def recorded_worst(text):
    """The signed worst UI difference of each corner, from the per-seed tables of the duty record."""
    worst = {}
    corner = None
    for line in text.splitlines():
        cells = [part.strip() for part in line.split("|")]
        if line.strip() in ("FF", "SS", "TT"):
            corner = line.strip().lower()
            worst[corner] = []
        elif corner and len(cells) > 3 and cells[2] in ("+3", "-3"):
            found = SEED_ROW.match(line)
            if not found:
                raise ValueError(f"unreadable seed row of {corner}: {line}")
            worst[corner].append(float(found.group(3)))
    for name in ("tt", "ss", "ff"):
        if len(worst.get(name, [])) != 12:
            raise ValueError(f"the duty record has {len(worst.get(name, []))} seed rows at {name}, not 12")
    return {name: max(values, key=abs) for name, values in worst.items()}


def test_duty_residual_matches_the_duty_record():
    recorded = recorded_worst(DUTY_RECORD.read_text())
    assert ibis.duty_residual() == recorded
    assert recorded["ff"] < 0 < recorded["tt"]


def test_duty_record_picks_the_worst_in_both_orders():
    text = DUTY_RECORD.read_text()
    seeds = [line for line in text.splitlines() if SEED_ROW.match(line)]
    assert len(seeds) == 36
    # swap one ff seed's worst for a larger one of the other sign, and the other way round
    line = next(line for line in seeds if line.endswith("| -0.472 |"))
    assert recorded_worst(text.replace(line, line.replace("| -0.472 |", "| +0.500 |")))["ff"] == 0.5
    line = next(line for line in seeds if line.endswith("| +0.431 |"))
    assert recorded_worst(text.replace(line, line.replace("| +0.431 |", "| -0.440 |")))["tt"] == -0.44


@pytest.mark.parametrize("change", [
    lambda text: text.replace("| -0.265 / -0.472 | -0.472 |", "| -0.265 / -0.472 | -0.47x |"),
    lambda text: text.split("\nTT\n")[0],
    lambda text: "",
], ids=["garbled row", "missing corner", "empty"])
def test_garbled_duty_record_fails(change):
    text = change(DUTY_RECORD.read_text())
    with pytest.raises(ValueError):
        recorded_worst(text)


@pytest.mark.parametrize("content, problem", [
    ("tt 0.431\nss 0.486\n", "no value for ff"),
    ("tt 0.431\nss 0.486\nff -0.472\ntt 0.5\n", "tt is given twice"),
    ("tt 0.431\nss 0.486\nff -0.47x\n", "'-0.47x' is not a number"),
    ("tt 0.431\nss 0.486\nff nan\n", "'nan' is not a number"),
    ("tt 0.431\nss 0.486\nff 1_0\n", "'1_0' is not a number"),
    ("tt 0.431 ps\nss 0.486\nff -0.472\n", "is not a line 'corner value'"),
    ("xx 0.431\n", "is not a line 'corner value'"),
])
def test_garbled_duty_residual_file_fails(tmp_path, content, problem):
    path = tmp_path / "duty_residual.txt"
    path.write_text(content)
    with pytest.raises(ibis.IbisError, match=problem):
        ibis.duty_residual(path)


def test_missing_duty_residual_file_fails(tmp_path):
    with pytest.raises(ibis.IbisError, match="cannot read"):
        ibis.duty_residual(tmp_path / "none.txt")


def tcl_residual(folder, corner, path=None):
    bench = Path(__file__).resolve().parents[1] / "benches" / "model.tcl"
    call = f"model::duty_residual {corner}" + (f" {{{path}}}" if path else "")
    script = folder / "residual.tcl"
    script.write_text(f"set ::model_library 1\nsource {{{bench}}}\nputs [{call}]\n")
    return subprocess.run(["tclsh", str(script)], capture_output=True, text=True, timeout=60)


def test_model_bench_reads_the_same_signed_values(tmp_path):
    for corner, value in ibis.duty_residual().items():
        result = tcl_residual(tmp_path, corner)
        assert result.returncode == 0, result.stderr
        assert float(result.stdout) == value


@pytest.mark.parametrize("content, problem", [
    ("tt 0.431\nss 0.486\nff -0.47x\n", "is not a line 'corner value'"),
    ("tt 0.431\nss 0.486\nff inf\n", "is not a line 'corner value'"),
    ("tt 0.431\nss 0.486\n", "no duty residual for corner ff"),
    ("tt 0.431\nss 0.486\nff -0.472\nff 0.1\n", "corner ff is given twice"),
])
def test_model_bench_refuses_a_garbled_file(tmp_path, content, problem):
    path = tmp_path / "duty_residual.txt"
    path.write_text(content)
    result = tcl_residual(tmp_path, "ff", path)
    assert result.returncode != 0
    assert problem in result.stderr
