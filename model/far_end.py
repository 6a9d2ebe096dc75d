import math

import numpy as np
import skrf

from model.channel import Ladder, abcd_to_s, channel as make_channel

TAPS = ("pre", "main", "post")
FAR_LOAD_OHM = 100.0      # 50 ohm per leg to the termination supply
FAR_LOAD_FARAD = 75e-15   # 150 fF per leg, in series across the pair
FAR_SPAN_UI = 480         # kept after the pad pulse's first sample, past the PRBS7 period


# CHANNEL AND LOADS

def channel_network(f, name="channel14"):
    """Differential 2-port of the stripline, 100 ohm reference, from the scikit-rf 4-port."""
    mixed = make_channel(name).mixed_mode(f)
    return skrf.Network(frequency=mixed.frequency, s=mixed.s[:, :2, :2], z0=100.0)


def ladder_network(f, name="channel14"):
    """Differential 2-port of the channel's SPICE ladder, which the transistor lane runs, 100 ohm reference."""
    f = np.maximum(np.asarray(f, dtype=float), 1e3)
    s = abcd_to_s(Ladder(make_channel(name)).differential_abcd(f), 100.0)
    return skrf.Network(frequency=skrf.Frequency.from_f(f, unit="hz"), s=s, z0=100.0)


def source_impedance(blocks, f):
    """Differential impedance of the driver's own pads, with the bench load taken off the measured one."""
    source = blocks["pad"]["source"]
    f_ac = np.asarray(source["f_hz"])
    measured = np.asarray(source["re"]) + 1j * np.asarray(source["im"])
    f = np.clip(f, f_ac[0], f_ac[-1])
    total = np.interp(np.log(f), np.log(f_ac), measured.real) + 1j * np.interp(np.log(f), np.log(f_ac), measured.imag)
    return 1 / (1 / total - 1 / blocks["pad"]["load_ohm"])


def parallel(a, b):
    return a * b / (a + b)


def pad_to_far(blocks, f, network):
    """Far-end voltage over pad voltage into the bench load, for the same driver current.

    The driver is a current source behind Zs. Into the bench load R it gives I (Zs || R) at the pad, and
    into the channel I (Zs || Zin), of which the line passes ZL / (A ZL + B) to the far end.
    """
    f = np.asarray(f, dtype=float)
    abcd = network.a
    a, b, c, d = abcd[:, 0, 0], abcd[:, 0, 1], abcd[:, 1, 0], abcd[:, 1, 1]
    w = 2 * np.pi * f
    z_load = parallel(FAR_LOAD_OHM, 1 / (1j * w * FAR_LOAD_FARAD))
    z_in = (a * z_load + b) / (c * z_load + d)
    z_source = source_impedance(blocks, f)
    return parallel(z_source, z_in) / parallel(z_source, blocks["pad"]["load_ohm"]) * z_load / (a * z_load + b)


# PULSES

def far_end_pulses(blocks, line=channel_network, span_ui=FAR_SPAN_UI):
    """Far-end differential pulse of one unit of each tap, from the pad pulses into the bench load.

    line(f) gives the differential 2-port between the pads, 100 ohm reference.
    """
    pad = blocks["pad"]
    dt, ui = pad["dt_s"], blocks["ui_s"]
    count = int(round(span_ui * ui / dt))
    size = 1 << int(math.ceil(math.log2(2 * count)))
    f = np.fft.rfftfreq(size, dt)

    # The 1 kHz floor of the line model stands in for DC
    band = f <= pad["source"]["f_hz"][-1]
    gain = np.zeros(len(f), dtype=complex)
    f_band = np.maximum(f[band], 1e3)
    gain[band] = pad_to_far(blocks, f_band, line(f_band))

    result = {"t0_s": pad["t0_s"], "dt_s": dt, "ui_s": ui}
    for tap in TAPS:
        spectrum = np.fft.rfft(np.asarray(pad[tap], dtype=float), size)
        result[tap] = np.fft.irfft(spectrum * gain, size)[:count]
    return result
