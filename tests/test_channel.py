import re
import subprocess
from pathlib import Path

import numpy as np
import pytest
import skrf

from model.channel import NYQUIST, UI, VARIANTS, Ladder, channel, touchstone_lines
from model.far_end import ladder_network

ROOT = Path(__file__).resolve().parents[1]

LOSS_TOLERANCE_DB = 0.3
PEAK_TOLERANCE = 0.02  # relative to the FFT pulse peak
PEAK_TIME_TOLERANCE = 2e-12
RMS_TOLERANCE = 0.01  # RMS error over the main cursor +-10 UI, relative to the peak
LAUNCH = 0.4  # differential volts on a matched load


# NGSPICE
def ladder_file(name):
    path = ROOT / "channel" / f"{name}.sp"
    assert path.is_file(), f"missing ladder {path}"
    text = path.read_text()
    assert re.search(rf"^\.subckt {name} inp inn outp outn ref\s*$", text, re.M), f"{path} has no {name} subckt"
    return path


def run_ngspice(folder, body):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "deck.sp").write_text(body)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    for pattern in (r"(?m)^\s*Error\b.*$", r"(?mi)^.*timestep too small.*$", r"(?m)^.*aborted.*$",
                    r"(?mi)^.*unable to open.*$", r"(?mi)^.*unknown subckt.*$"):
        found = re.search(pattern, log)
        assert not found, f"ngspice: {found.group(0).strip()}"
    return log


def figure(log, name):
    found = re.search(rf"(?m)^\s*{name}\s*=\s*([-+0-9.eE]+)\s*$", log)
    assert found, f"ngspice printed no {name}"
    return float(found.group(1))


def terminated(path, name, source_p, source_n):
    return f"""{name} between 50 ohm per leg
.include {path}
VP sp 0 {source_p}
VN sn 0 {source_n}
RSP sp inp 50
RSN sn inn 50
X1 inp inn outp outn 0 {name}
RLP outp 0 50
RLN outn 0 50
"""


def ac_loss(folder, path, name):
    deck = terminated(path, name, "dc 0 ac 1", "dc 0 ac 1 180") + """.control
ac lin 1 12.5G 12.5G
let loss = -db(v(outp) - v(outn))
print loss
.endc
.end
"""
    log = run_ngspice(folder, deck)
    return figure(log, "loss")


def spice_pulse(folder, path, name, stop=2.6e-9):
    # each leg swings LAUNCH, so a matched load would see LAUNCH differential
    rise = "pwl(0 0 100p 0 110p {a} 140p {a} 150p 0)"
    deck = terminated(path, name, rise.format(a=LAUNCH), rise.format(a=-LAUNCH)) + f""".control
tran 1p {stop * 1e12:g}p 0 1p
let tran_end = time[length(time)-1]
print tran_end
let vd = v(outp) - v(outn)
wrdata pulse.txt vd
.endc
.end
"""
    log = run_ngspice(folder, deck)
    assert figure(log, "tran_end") >= 0.999 * stop, "transient stopped early"
    data = np.loadtxt(folder / "pulse.txt")
    return data[:, 0], data[:, 1]


# MODEL
@pytest.mark.parametrize("name", VARIANTS)
def test_model_loss_and_delay(name):
    model = channel(name)
    loss = -20 * np.log10(abs(model.sdd21([NYQUIST])[0]))
    assert loss == pytest.approx(VARIANTS[name], abs=0.01)
    assert 35 * UI < model.delay() < 55 * UI


def test_network_matches_mixed_mode():
    model = channel("channel14")
    f = np.array([1e9, 6.25e9, NYQUIST, 25e9])
    mixed = model.mixed_mode(f)
    assert np.allclose(mixed.s[:, 1, 0], model.sdd21(f), rtol=1e-9)
    assert np.max(np.abs(mixed.s[:, 3, 0])) < 1e-9  # no mode conversion in a symmetric pair
    assert mixed.is_reciprocal()


@pytest.mark.parametrize("name", VARIANTS)
def test_ladder_is_current(name):
    written = ladder_file(name).read_text()
    assert written == "\n".join(Ladder(channel(name)).lines_with_header()) + "\n", \
        "ladder out of date, rerun python -m model.channel --write channel/"


# LADDER
@pytest.mark.parametrize("name", VARIANTS)
def test_ladder_ac_loss(name, tmp_path):
    loss = ac_loss(tmp_path, ladder_file(name), name)
    assert loss == pytest.approx(VARIANTS[name], abs=LOSS_TOLERANCE_DB)


def test_ladder_pulse_matches_fft(tmp_path):
    name = "channel14"
    time, far = spice_pulse(tmp_path, ladder_file(name), name)
    reference_time, reference = channel(name).pulse(amplitude=LAUNCH)
    far = np.interp(reference_time, time, far, right=np.nan)

    peak = np.argmax(reference)
    window = np.abs(reference_time - reference_time[peak]) <= 10 * UI
    assert not np.isnan(far[window]).any(), "transient too short for the window"
    assert far[window].max() == pytest.approx(reference[peak], rel=PEAK_TOLERANCE)
    assert abs(reference_time[window][np.argmax(far[window])] - reference_time[peak]) <= PEAK_TIME_TOLERANCE
    rms = np.sqrt(np.mean((far[window] - reference[window]) ** 2))
    assert rms <= RMS_TOLERANCE * reference[peak]


def spice_sdd21(folder, path, name, f):
    """SDD21 of the ladder from an .ac run, 1 V differential behind 2 x 50 ohm."""
    runs = "\n".join(f"ac lin 1 {value:.6e} {value:.6e}\nwrdata point{k}.txt v(outp)-v(outn)"
                     for k, value in enumerate(f))
    deck = terminated(path, name, "dc 0 ac 0.5", "dc 0 ac 0.5 180") + f""".control
{runs}
.endc
.end
"""
    run_ngspice(folder, deck)
    points = [np.loadtxt(folder / f"point{k}.txt", ndmin=2)[0] for k in range(len(f))]
    return np.array([2 * (point[1] + 1j * point[2]) for point in points])


@pytest.mark.parametrize("name", VARIANTS)
def test_ladder_network_matches_the_ladder_in_ngspice(name, tmp_path):
    f = np.array([1e6, 1e9, 6.25e9, NYQUIST, 25e9, 50e9])
    expected = spice_sdd21(tmp_path, ladder_file(name), name, f)
    network = ladder_network(f, name)
    assert np.abs(network.s[:, 1, 0] - expected).max() < 1e-6
    # The ladder reads near, not on, the line it stands for
    assert -20 * np.log10(abs(network.s[3, 1, 0])) == pytest.approx(VARIANTS[name], abs=LOSS_TOLERANCE_DB)
    line = channel(name).sdd21(f)
    assert np.abs(network.s[:, 1, 0] - line).max() > 1e-3


def test_ladder_network_of_an_unknown_channel_fails():
    with pytest.raises(KeyError):
        ladder_network([1e9], "channel99")


def test_broken_ladder_is_refused(tmp_path):
    text = ladder_file("channel14").read_text()
    broken = tmp_path / "broken.sp"
    broken.write_text(text[: len(text) // 2])
    with pytest.raises(AssertionError):
        ac_loss(tmp_path / "run", broken, "channel14")
    with pytest.raises(AssertionError):
        ac_loss(tmp_path / "missing", tmp_path / "none.sp", "channel14")


# TOUCHSTONE
def touchstone_file(name):
    path = ROOT / "channel" / f"{name}.s4p"
    assert path.is_file(), f"missing Touchstone file {path}"
    return path


@pytest.mark.parametrize("name", VARIANTS)
def test_touchstone_is_current(name):
    written = touchstone_file(name).read_text()
    assert written == "\n".join(touchstone_lines(channel(name))) + "\n", \
        "Touchstone file out of date, rerun python -m model.channel --write channel/"


@pytest.mark.parametrize("name", VARIANTS)
def test_touchstone_port_order(name):
    text = touchstone_file(name).read_text()
    for port, label in enumerate(("inp", "inn", "outp", "outn"), start=1):
        assert re.search(rf"(?m)^! Port {port}: {label} ", text), f"port {port} is not stated as {label}"
    network = skrf.Network(str(touchstone_file(name)))
    assert network.nports == 4
    assert network.f[0] == 0 and network.f[-1] == pytest.approx(50e9)
    s = network.s
    through = (s[:, 2, 0] - s[:, 2, 1] - s[:, 3, 0] + s[:, 3, 1]) / 2
    k = int(np.argmin(np.abs(network.f - NYQUIST)))
    assert network.f[k] == pytest.approx(NYQUIST)
    assert -20 * np.log10(abs(through[k])) == pytest.approx(VARIANTS[name], abs=0.01)
    assert np.allclose(through[1:], channel(name).sdd21(network.f[1:]), rtol=1e-4, atol=1e-6)

    # The swapped order (1 to 2, 3 to 4) reads a leg-to-leg coupling as the line
    swapped = (s[k, 1, 0] - s[k, 1, 2] - s[k, 3, 0] + s[k, 3, 2]) / 2
    assert abs(-20 * np.log10(abs(swapped)) - VARIANTS[name]) > 3


def test_truncated_touchstone_is_refused(tmp_path):
    lines = touchstone_file("channel14").read_text().splitlines()
    broken = tmp_path / "broken.s4p"
    broken.write_text("\n".join(lines[:-2]) + "\n")
    with pytest.raises(ValueError):
        skrf.Network(str(broken))
