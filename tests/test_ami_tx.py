import ctypes
import dataclasses
import shutil
from pathlib import Path

import numpy as np
import pytest
import skrf

from model import ami_tx, budget, ibis, ibis_file
import ami_case
from test_ibis import corner_blocks, corner_result, write_corner

CASE = Path(__file__).parent / "cases" / "ibis_ideal.ibs"
TWO_FIXTURES = Path(__file__).parent / "cases" / "ibis_ideal_two_fixtures.ibs"
LEVELS = [(-1.0, 2.0, -0.5), (-0.8, 1.6, -0.4), (-1.2, 2.4, -0.6)]
CROSSINGS = [(12.0, 10.0, 13.0)] * 3
BITS = "0110100011101011" * 2 + "1100101001111000"


@pytest.fixture(scope="session")
def library(tmp_path_factory):
    return ami_case.library(tmp_path_factory.mktemp("ami"))


@pytest.fixture
def model_folder(tmp_path, library):
    shutil.copy(CASE, tmp_path / "soartx.ibs")
    shutil.copy(library, tmp_path / "soartx_tx.so")
    (tmp_path / "soartx_tx.ami").write_text(ami_case.ami_text(LEVELS, CROSSINGS))
    (tmp_path / "bits.txt").write_text(BITS + "\n")
    return tmp_path


def run(folder, *extra, taps="1,21,10"):
    return ami_tx.main(["--ibs", str(folder / "soartx.ibs"), "--taps", taps, "--bits", str(folder / "bits.txt"),
                        "--history", "8", *extra])


def thru(f):
    s = np.zeros((len(f), 2, 2), dtype=complex)
    s[:, 0, 1] = s[:, 1, 0] = 1.0
    return skrf.Network(frequency=skrf.Frequency.from_f(f, unit="hz"), s=s, z0=100.0)


# ANALOG MODEL

def test_full_switch_of_an_ideal_leg():
    # 2 x 8 mA x (50 || 50) into 100 ohm
    assert ami_tx.full_switch(50.0, 8e-3, 0.0, [1e6], np.array([100.0]))[0] == pytest.approx(0.4, rel=1e-9)
    assert ami_tx.full_switch(50.0, 8e-3, 0.0, [1e6], np.array([200.0]))[0] == pytest.approx(2 * 8e-3 * 100 / 3)


def test_leg_of_the_ideal_tables():
    ibis, errors, failure = ami_tx.load_ibis(CASE)
    assert failure is None and errors == 0
    tables = ami_tx.leg(ibis.model, "typ")
    r_leg, i_switch, v_operating = ami_tx.operating_point(tables)
    assert (tables.vdd, tables.c_comp) == (0.7, 0.0)
    assert r_leg == pytest.approx(50.0, rel=1e-6)
    assert i_switch == pytest.approx(8e-3, rel=1e-6)
    assert v_operating == pytest.approx(0.6, abs=1e-6)
    assert tables.i_high(0.7) == pytest.approx(0.0, abs=1e-12)
    assert tables.i_high(0.5) == pytest.approx(-4e-3)


def test_edge_of_the_ideal_tables_rises_over_its_ramp():
    ibis, _, _ = ami_tx.load_ibis(CASE)
    tables_file = ibis_file.read(CASE)
    for corner, middle in (("typ", 10e-12), ("min", 15e-12)):
        shape, start = ami_tx.edge(tables_file, corner, ami_tx.leg(ibis.model, corner))
        time = start + ami_tx.DT * np.arange(len(shape))
        assert shape[0] == 0.0 and shape[-1] == pytest.approx(1.0)
        assert np.interp(middle, time, shape) == pytest.approx(0.5, abs=1e-6)
        assert np.interp(middle - 5e-12, time, shape) == pytest.approx(0.25, abs=1e-6)


def test_edge_comes_from_the_termination_fixture(tmp_path):
    ibis, _, _ = ami_tx.load_ibis(CASE)
    tables = ami_tx.leg(ibis.model, "typ")
    one, start = ami_tx.edge(ibis_file.read(CASE), "typ", tables)
    two = ibis_file.read(TWO_FIXTURES)
    assert [shape.v_fixture["typ"] for shape in two.rising] == [0.7, 0.0]
    shape, two_start = ami_tx.edge(two, "typ", tables)
    assert two_start == start and np.array_equal(shape, one)

    # the ground table first, and then alone
    reordered = dataclasses.replace(two, rising=two.rising[::-1], falling=two.falling[::-1])
    assert np.array_equal(ami_tx.edge(reordered, "typ", tables)[0], one)
    ground = dataclasses.replace(two, rising=two.rising[1:], falling=two.falling[1:])
    with pytest.raises(ami_tx.AmiTxError, match="0 rising waveforms into 50 ohm to 0.7 V"):
        ami_tx.edge(ground, "typ", tables)


def test_run_on_two_fixtures_gives_the_one_fixture_eye(model_folder, capsys):
    assert run(model_folder) == 0
    one = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    shutil.copy(TWO_FIXTURES, model_folder / "soartx.ibs")
    assert run(model_folder) == 0
    two = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert two["ibis_errors"] == "0"
    assert two["ami_eye_height_mv"] == one["ami_eye_height_mv"]


def test_switching_fraction_recovers_a_ramp_through_a_known_c_comp():
    # Ideal leg: C dV/dt = (0.7 - V) / 25 - 8 mA s, with s ramping 1 to 0 over 0..20 ps
    c_comp = 200e-15
    step = 0.01e-12
    time = np.arange(-10e-12, 60e-12, step)
    s = np.clip(1 - time / 20e-12, 0, 1)
    v = np.empty(len(time))
    v[0] = 0.5
    for k in range(1, len(time)):
        final = 0.7 - 25 * 8e-3 * s[k - 1]
        v[k] = final + (v[k - 1] - final) * np.exp(-step / (25 * c_comp))
    kept = slice(None, None, 20)
    shape = ibis_file.Waveform("rising waveform", 50.0, {"typ": 0.7}, {}, time[kept], {"typ": v[kept]})
    ibis, _, _ = ami_tx.load_ibis(CASE)
    tables = dataclasses.replace(ami_tx.leg(ibis.model, "typ"), c_comp=c_comp)

    recovered = ami_tx.switching_fraction(shape, "typ", tables)
    inside = (time[kept] > 1e-12) & (time[kept] < 19e-12)
    assert recovered[inside] == pytest.approx(s[kept][inside], abs=0.01)

    halved = ami_tx.switching_fraction(shape, "typ", dataclasses.replace(tables, c_comp=c_comp / 2))
    assert np.max(np.abs(halved[inside] - s[kept][inside])) > 0.1


def test_far_end_step_through_a_thru_line():
    ibis, _, _ = ami_tx.load_ibis(CASE)
    tables = ami_tx.leg(ibis.model, "typ")
    shape, start = ami_tx.edge(ibis_file.read(CASE), "typ", tables)
    impulse = ami_tx.analog_impulse(shape, 50.0, 8e-3, 0.0, thru, span_ui=8)
    step = np.cumsum(impulse) * ami_tx.DT
    assert step[-1] == pytest.approx(0.4, rel=0.005)
    middle = start + np.interp(0.2, step[:100], np.arange(100)) * ami_tx.DT
    # 10 ps into the edge, plus 25 ohm x 150 fF of the far-end load
    assert 10e-12 + 3.75e-12 - 1e-12 < middle < 10e-12 + 3.75e-12 + 1e-12


# WHOLE RUN

def test_run_prints_the_figures(model_folder, capsys):
    assert run(model_folder) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert out["ibis_errors"] == "0"
    assert float(out["ami_w_pre"]) == pytest.approx(-1.0 / 49, rel=1e-5)
    assert float(out["ami_w_main"]) == pytest.approx(21 * 2.0 / 49, rel=1e-5)
    assert float(out["ami_w_post"]) == pytest.approx(10 * -0.5 / 49, rel=1e-5)
    assert float(out["ami_r_leg_ohm"]) == pytest.approx(50.0, rel=1e-4)
    assert float(out["ami_i_switch_ma"]) == pytest.approx(8.0, rel=1e-4)
    height = float(out["ami_eye_height_mv"])
    assert 0 < height < 400
    # With no duty error GetWave and Init must give the same eye
    assert float(out["ami_init_eye_height_mv"]) == pytest.approx(height, abs=0.05)


def test_duty_error_moves_the_getwave_eye_only(model_folder, capsys):
    (model_folder / "soartx_tx.ami").write_text(ami_case.ami_text(LEVELS, CROSSINGS, ui_diff=(8.0, 8.0, 8.0)))
    assert run(model_folder) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(out["ami_eye_width_ui"]) < 0.98 * ami_tx_init_width(model_folder)


def test_ui_diff_given_on_the_command_line_replaces_the_ami_value(model_folder, capsys):
    (model_folder / "soartx_tx.ami").write_text(ami_case.ami_text(LEVELS, CROSSINGS, ui_diff=(8.0, 8.0, 8.0)))
    assert run(model_folder) == 0
    own = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert run(model_folder, "--ui-diff-ps", "0") == 0
    cleared = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert cleared["ami_ui_diff_ps"] == "0.0000"
    assert float(cleared["ami_eye_height_mv"]) == pytest.approx(float(cleared["ami_init_eye_height_mv"]), abs=0.05)

    (model_folder / "soartx_tx.ami").write_text(ami_case.ami_text(LEVELS, CROSSINGS))
    assert run(model_folder, "--ui-diff-ps", "8") == 0
    given = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert given["ami_eye_height_mv"] == own["ami_eye_height_mv"]
    assert given["ami_eye_width_ui"] == own["ami_eye_width_ui"]
    assert float(given["ami_eye_width_ui"]) < 0.98 * float(cleared["ami_eye_width_ui"])


@pytest.mark.parametrize("value", ["nan", "inf"])
def test_ui_diff_that_is_not_a_number_fails(model_folder, capsys, value):
    assert run(model_folder, "--ui-diff-ps", value) == 1
    assert "is not a number" in capsys.readouterr().err


def test_ladder_takes_the_lane_channel(model_folder, monkeypatch):
    bits = np.array([int(bit) for bit in BITS])
    used = []

    def recorded(name, response):
        def network(f, channel="channel14"):
            used.append((name, channel))
            return response(f)
        return network

    monkeypatch.setattr(ami_tx.far_end, "ladder_network", recorded("ladder", thru))
    monkeypatch.setattr(ami_tx.far_end, "channel_network", recorded("line", thru))
    on_ladder = ami_tx.ami_eye(model_folder / "soartx.ibs", "typ", (1, 21, 10), bits, 8, None, ladder=True)
    on_line = ami_tx.ami_eye(model_folder / "soartx.ibs", "typ", (1, 21, 10), bits, 8, None)
    assert used == [("ladder", "channel14"), ("line", "channel14")]
    assert on_ladder["eye_height_mv"] == pytest.approx(on_line["eye_height_mv"], abs=1e-9)


def test_eye_is_read_on_the_lane_phase_grid():
    # Every bit is a triangle that peaks 0.5 ps after its nominal instant, so the eye's apex lies between two
    # 1 ps samples: the lane's 0.25 ps grid reads the full 2 V, a 1 ps grid would read 1.95 V.
    bits = np.array([int(bit) for bit in BITS])
    time = np.arange(len(bits) * 160) * ami_tx.UI / 160
    nearest = np.clip(np.round(time / ami_tx.UI - 0.5 / 40), 0, len(bits) - 1).astype(int)
    offset = time - nearest * ami_tx.UI - 0.5e-12
    v = np.where(bits[nearest] > 0, 1.0, -1.0) * (1 - np.abs(offset) / 20e-12)
    eye = ami_tx.read_eye(time, v, bits, 0.0, 2, 16)
    assert eye["eye_height_mv"] == pytest.approx(2000.0, abs=1e-6)
    assert eye["sample_phase_s"] == pytest.approx(0.5e-12, abs=1e-18)
    assert ami_tx.PHASES[1] - ami_tx.PHASES[0] == pytest.approx(0.25e-12)


def ami_tx_init_width(folder):
    bits = np.array([int(bit) for bit in BITS])
    (folder / "soartx_tx.ami").write_text(ami_case.ami_text(LEVELS, CROSSINGS))
    return ami_tx.ami_eye(folder / "soartx.ibs", "typ", (1, 21, 10), bits, 8, None)["eye_width_ui"]


# BAD INPUT

def test_missing_library_fails(model_folder, capsys):
    (model_folder / "soartx_tx.so").unlink()
    assert run(model_folder) == 1
    assert "missing AMI library" in capsys.readouterr().err


@pytest.mark.parametrize("taps", ["4,21,7", "1,21,11", "0,32,0"])
def test_taps_outside_the_list_fail(model_folder, capsys, taps):
    assert run(model_folder, taps=taps) == 1
    assert f"tx_taps = {taps.replace(',', '/')} is not one of the settings of soartx_tx.ami" in capsys.readouterr().err


def test_illegal_tap_setting_fails_in_the_library(model_folder, capsys):
    # An .ami whose list wrongly holds 3/20/8: the library still refuses it
    settings = budget.legal_settings() + [(3, 20, 8)]
    (model_folder / "soartx_tx.ami").write_text(ami_case.ami_text(LEVELS, CROSSINGS, settings=settings))
    assert run(model_folder, taps="3,20,8") == 1
    assert "taps 3/20/8 are not a legal setting" in capsys.readouterr().err


def test_ami_with_parsing_errors_fails(model_folder, capsys):
    # A default outside the list, which pyibis-ami replaces with the first setting
    text = (model_folder / "soartx_tx.ami").read_text().replace('(Default "1/21/10")', '(Default "1/21/11")')
    (model_folder / "soartx_tx.ami").write_text(text)
    assert run(model_folder) == 1
    assert "Default 1/21/11 is not a member of the List" in capsys.readouterr().err


@pytest.mark.parametrize("old, new, problem", [
    ("[Model]         soartx_tx", "[Model]         soartx_tx\nModel_type      Outputt", "could not parse"),
    ("15p             0.65      0.60      0.70", "15p             7.0xA     0.60      0.70", "'7.0xA' is not a number"),
    ("[End]", "", "could not parse"),
])
def test_malformed_ibis_fails(model_folder, capsys, old, new, problem):
    path = model_folder / "soartx.ibs"
    path.write_text(path.read_text().replace(old, new, 1))
    assert run(model_folder) == 1
    captured = capsys.readouterr()
    assert problem in captured.err
    assert "ibis_errors = " in captured.out


def test_missing_bits_fail(model_folder, capsys):
    (model_folder / "bits.txt").unlink()
    assert run(model_folder) == 1
    assert "cannot read bits" in capsys.readouterr().err


@pytest.mark.xfail(reason="pyibis-ami 10.1 reads Platform_Compiler_Bits as three fields, so the Executable line "
                          "Linux_gcc_x86_64 leaves the [Algorithmic Model] outside the [Model] with a warning",
                   strict=True)
def test_executable_line_with_x86_64_platform(model_folder, capsys):
    path = model_folder / "soartx.ibs"
    path.write_text(path.read_text().replace("Linux_gcc_64", "Linux_gcc_x86_64"))
    assert run(model_folder) == 0
    assert "ibis_errors = 0" in capsys.readouterr().out


# C_COMP BY CORNER

def test_leg_takes_c_comp_of_its_corner(tmp_path):
    text = CASE.read_text().replace("C_comp          0f        0f        0f",
                                    "C_comp          190f      180f      200f\n[C Comp Corner]\n"
                                    "C_comp          190f      200f      180f")
    path = tmp_path / "corner.ibs"
    path.write_text(text)
    model, errors, failure = ami_tx.load_ibis(path)
    assert failure is None and errors == 0
    assert list(model.model.ccomp) == pytest.approx([190e-15, 180e-15, 200e-15])
    corners = ibis_file.read(path).c_comp_corner
    for corner, value in (("typ", 190e-15), ("min", 200e-15), ("max", 180e-15)):
        assert ami_tx.leg(model.model, corner, corners).c_comp == pytest.approx(value)

    # Without [C Comp Corner] the by-value columns say nothing of the min and max corners
    assert ami_tx.leg(model.model, "typ").c_comp == pytest.approx(190e-15)
    with pytest.raises(ami_tx.AmiTxError, match="no \\[C Comp Corner\\]"):
        ami_tx.leg(model.model, "min")


# EVERY ALLOWED INPUT THROUGH PYIBIS-AMI

PRE_SHARE = {"tt": 0.5, "ss": 0.4, "ff": 0.6}     # pre and post unit steps against main's, unequal at each corner
POST_SHARE = {"tt": 0.75, "ss": 0.8, "ff": 0.7}
SIM_CORNERS = {"typ": "tt", "min": "ss", "max": "ff"}


def rule_settings():
    """The TAPS rule, written out again: 32 units, or main 31 alone."""
    settings = {(0, 31, 0)}
    for pre in range(4):
        for main in range(32):
            for post in range(16):
                if pre + main + post == 32:
                    settings.add((pre, main, post))
    return settings


def test_every_allowed_input_gives_init_success_and_its_weights(library, tmp_path):
    from pyibisami.ami.configurator import AMIParamConfigurator
    from pyibisami.ami.model import AMIModel

    folder = tmp_path / "corners"
    folder.mkdir()
    pairs = []
    for name in ("tt", "ss", "ff"):
        # Pre sends a bit one UI ahead of main and post one UI behind, so their pad pulses come that much
        # earlier and later
        blocks = corner_blocks(name)
        for tap, share, shift in (("pre", PRE_SHARE[name], -40), ("post", POST_SHARE[name], 40)):
            blocks["pad"][tap] = (np.roll(blocks["pad"][tap], shift) * share).tolist()
        pairs.append(write_corner(folder, name, corner_result(name), blocks))
    _, ami = ibis.write(*pairs, tmp_path / "out", "test")

    configurator = AMIParamConfigurator(ami.read_text())
    assert not configurator.ami_parsing_errors
    specific = configurator.ami_param_defs["Model_Specific"]
    chosen = {name for name, parameter in specific.items() if parameter.pusage in ("In", "InOut") and
              parameter.pformat not in ("Corner", "Table")}
    assert chosen == {"tx_taps"}, "an input with values to choose that this test does not cover"
    values = specific["tx_taps"].pvalue
    assert len(values) == 64 and {tuple(map(int, value.split("/"))) for value in values} == rule_settings()

    model = AMIModel(str(library))
    handle = ctypes.CDLL(str(library))
    handle.AMI_Init.restype = ctypes.c_long
    impulse = np.zeros(400)
    impulse[100] = 1 / ami_tx.DT
    checked = 0
    messaged = 0
    for sim_corner, name in SIM_CORNERS.items():
        configurator.sim_corner = sim_corner
        # unit pulses of 6.25 mV (main) and the shares of it, negative (pre and post), over the corner's steered
        # level in the fixture
        level = {"pre": -6.25 * PRE_SHARE[name], "main": 6.25, "post": -6.25 * POST_SHARE[name]}
        reference = ibis.unit_reference(corner_result(name))
        for value in values:
            configurator.set_param_val(["Model_Specific", "tx_taps"], value)
            init = configurator.get_init(bit_time=ami_tx.UI, sample_interval=ami_tx.DT, channel_response=impulse,
                                         ami_params=configurator.input_ami_params)
            model.initialize(init)
            counts = dict(zip(("pre", "main", "post"), map(int, value.split("/"))))
            if counts["main"] < counts["pre"] + counts["post"]:
                assert b"inverted low-frequency gain" in model.msg, f"{value} at {sim_corner}: {model.msg}"
                messaged += 1
            else:
                assert not model.msg, f"{value} at {sim_corner}: {model.msg}"
            weights = ami_tx.reported_weights(model.ami_params_out)
            expected = {f"w_{tap}": counts[tap] * level[tap] / reference for tap in counts}
            assert weights == pytest.approx(expected, rel=1e-7, abs=1e-12), f"{value} at {sim_corner}"

            # pyibis-ami drops AMI_Init's return value, so the same string goes to the library again
            out, memory, message = ctypes.c_char_p(), ctypes.c_void_p(), ctypes.c_char_p()
            row = (ctypes.c_double * len(impulse))(*impulse)
            status = handle.AMI_Init(row, ctypes.c_long(len(impulse)), ctypes.c_long(0), ctypes.c_double(ami_tx.DT),
                                     ctypes.c_double(ami_tx.UI), model.ami_params_in, ctypes.byref(out),
                                     ctypes.byref(memory), ctypes.byref(message))
            handle.AMI_Close(memory)
            assert status == 1, f"{value} at {sim_corner}: {message.value}"
            checked += 1
    assert checked == 192
    assert messaged == 9


def test_released_model_messages_exactly_the_settings_whose_gain_is_inverted(library):
    # The library's rule (main below pre plus post) against the weights of the measured unit steps
    from pyibisami.ami.configurator import AMIParamConfigurator
    from pyibisami.ami.model import AMIModel

    release = Path(__file__).resolve().parents[1] / "ibis" / "soartx_tx.ami"
    configurator = AMIParamConfigurator(release.read_text())
    assert not configurator.ami_parsing_errors
    model = AMIModel(str(library))
    impulse = np.zeros(400)
    impulse[100] = 1 / ami_tx.DT
    inverted = set()
    for sim_corner in ("typ", "min", "max"):
        configurator.sim_corner = sim_corner
        for value in configurator.ami_param_defs["Model_Specific"]["tx_taps"].pvalue:
            configurator.set_param_val(["Model_Specific", "tx_taps"], value)
            init = configurator.get_init(bit_time=ami_tx.UI, sample_interval=ami_tx.DT, channel_response=impulse,
                                         ami_params=configurator.input_ami_params)
            model.initialize(init)
            gain = sum(ami_tx.reported_weights(model.ami_params_out).values())
            assert np.isfinite(gain) and gain != 0, f"{value} at {sim_corner}"
            assert bool(model.msg) == (gain < 0), f"{value} at {sim_corner}: gain {gain}, message {model.msg}"
            if gain < 0:
                inverted.add(value)
    assert inverted == {"2/15/15", "3/15/14", "3/14/15"}
