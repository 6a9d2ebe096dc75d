import argparse
import math
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np
import skrf
from scipy.optimize import brentq, nnls

C0 = 299792458.0
MU0 = 4e-7 * math.pi
RHO_COPPER = 1.72e-8

Z_REFERENCE = 50.0  # per leg, so 100 ohm differential
NYQUIST = 12.5e9
UI = 40e-12


# DIELECTRIC
@dataclass(frozen=True)
class Dielectric:
    """Wideband Debye (Djordjevic-Sarkar) dielectric, given by er and tan delta at f_ref."""

    er: float
    tan_delta: float
    f_ref: float = 10e9
    f_low: float = 10e6  # lower and upper ends of the loss band
    f_high: float = 1e12

    def _shape(self, f):
        w = 2 * np.pi * np.asarray(f, dtype=float)
        w1, w2 = 2 * np.pi * self.f_low, 2 * np.pi * self.f_high
        return np.log10((w2 + 1j * w) / (w1 + 1j * w)) / math.log10(w2 / w1)

    def permittivity(self, f):
        shape_ref = self._shape(self.f_ref)
        delta = self.er * self.tan_delta / -shape_ref.imag
        infinity = self.er - delta * shape_ref.real
        return infinity + delta * self._shape(f)


# CONDUCTOR
@dataclass(frozen=True)
class Conductor:
    """Rectangular trace with skin effect, rough surface and return current in both planes."""

    width: float
    thickness: float
    roughness: float = 1.3  # skin loss factor for foil roughness, edge crowding and the planes

    @property
    def r_dc(self):
        return RHO_COPPER / (self.width * self.thickness)

    def r_skin(self, f):
        surface = np.sqrt(np.pi * np.asarray(f, dtype=float) * MU0 * RHO_COPPER)
        return self.roughness * surface / self.width

    def impedance(self, f):
        """Internal impedance per metre: DC resistance plus (1 + j) times the skin resistance."""
        return self.r_dc + (1 + 1j) * self.r_skin(f)


# COUPLED LINE
@dataclass(frozen=True)
class Section:
    """Uniform edge-coupled pair. Odd and even impedances hold at the dielectric's f_ref."""

    length: float
    z_odd: float
    z_even: float
    dielectric: Dielectric
    conductor: Conductor

    def inductance(self):
        """External self and mutual inductance per metre."""
        slowness = math.sqrt(self.dielectric.er) / C0
        l_odd, l_even = self.z_odd * slowness, self.z_even * slowness
        return (l_even + l_odd) / 2, (l_even - l_odd) / 2

    def capacitance(self):
        """Capacitance per metre to the planes and between the legs at f_ref."""
        slowness = math.sqrt(self.dielectric.er) / C0
        c_odd, c_even = slowness / self.z_odd, slowness / self.z_even
        return c_even, (c_odd - c_even) / 2

    def modes(self, f):
        """Characteristic impedance and propagation constant of the odd and even modes."""
        f = np.asarray(f, dtype=float)
        w = 2 * np.pi * f
        l_self, l_mutual = self.inductance()
        c_ground, c_mutual = self.capacitance()
        z_int = self.conductor.impedance(f)
        relative = self.dielectric.permittivity(f) / self.dielectric.er
        result = {}
        for mode, l_mode, c_mode in (("odd", l_self - l_mutual, c_ground + 2 * c_mutual),
                                     ("even", l_self + l_mutual, c_ground)):
            z = z_int + 1j * w * l_mode
            y = 1j * w * c_mode * relative
            result[mode] = (np.sqrt(z / y), np.sqrt(z * y))
        return result

    def delay(self):
        return self.length * math.sqrt(self.dielectric.er) / C0


def abcd_line(z0, gamma, length):
    a = np.cosh(gamma * length)
    s = np.sinh(gamma * length)
    return np.array([[a, z0 * s], [s / z0, a]]).transpose(2, 0, 1)


def abcd_to_s(abcd, z_ref):
    a, b, c, d = abcd[:, 0, 0], abcd[:, 0, 1], abcd[:, 1, 0], abcd[:, 1, 1]
    denominator = a + b / z_ref + c * z_ref + d
    s = np.empty_like(abcd)
    s[:, 0, 0] = (a + b / z_ref - c * z_ref - d) / denominator
    s[:, 0, 1] = 2 * (a * d - b * c) / denominator
    s[:, 1, 0] = 2 / denominator
    s[:, 1, 1] = (-a + b / z_ref - c * z_ref + d) / denominator
    return s


# CHANNEL
CONNECTOR = Section(length=0.010, z_odd=46.0, z_even=58.0,
                    dielectric=Dielectric(er=3.2, tan_delta=0.006),
                    conductor=Conductor(width=300e-6, thickness=100e-6, roughness=1.0))

STRIPLINE = Section(length=0.25, z_odd=50.0, z_even=62.0,
                    dielectric=Dielectric(er=3.9, tan_delta=0.013),
                    conductor=Conductor(width=120e-6, thickness=17e-6))


@dataclass(frozen=True)
class Channel:
    """Connector at the transmitter end, then the board stripline, pad to pad without pad capacitance."""

    name: str = "channel14"
    loss_db: float = 14.0  # SDD21 loss at 12.5 GHz, which sets the stripline length
    sections: tuple = field(default=(CONNECTOR, STRIPLINE))

    def __post_init__(self):
        if self.loss_db is not None:
            def excess(length):
                trial = replace(self, loss_db=None, sections=self._with_length(length))
                return -20 * np.log10(abs(trial.sdd21([NYQUIST])[0])) - self.loss_db
            length = brentq(excess, 0.01, 2.0, xtol=1e-7)
            object.__setattr__(self, "sections", self._with_length(length))

    def _with_length(self, length):
        return self.sections[:-1] + (replace(self.sections[-1], length=length),)

    @property
    def length(self):
        return sum(section.length for section in self.sections)

    def delay(self):
        return sum(section.delay() for section in self.sections)

    def mode_abcd(self, f):
        # The line impedance is singular at DC, so DC is taken at 1 kHz
        f = np.maximum(np.asarray(f, dtype=float), 1e3)
        total = {}
        for section in self.sections:
            for mode, (z0, gamma) in section.modes(f).items():
                step = abcd_line(z0, gamma, section.length)
                total[mode] = step if mode not in total else total[mode] @ step
        return total

    def sdd21(self, f):
        """Differential insertion gain, 100 ohm reference."""
        return abcd_to_s(self.mode_abcd(f)["odd"], Z_REFERENCE)[:, 1, 0]

    def network(self, f):
        """Single-ended 4-port, 50 ohm: ports inp, inn, outp, outn."""
        abcd = self.mode_abcd(f)
        odd = abcd_to_s(abcd["odd"], Z_REFERENCE)
        even = abcd_to_s(abcd["even"], Z_REFERENCE)
        s = np.zeros((len(odd), 4, 4), dtype=complex)
        for i in range(2):
            for j in range(2):
                s[:, 2 * i, 2 * j] = s[:, 2 * i + 1, 2 * j + 1] = (even[:, i, j] + odd[:, i, j]) / 2
                s[:, 2 * i, 2 * j + 1] = s[:, 2 * i + 1, 2 * j] = (even[:, i, j] - odd[:, i, j]) / 2
        frequency = skrf.Frequency.from_f(np.asarray(f, dtype=float), unit="Hz")
        return skrf.Network(frequency=frequency, s=s, z0=Z_REFERENCE, name=self.name)

    def mixed_mode(self, f):
        """Mixed-mode network from scikit-rf, port order (d1, d2, c1, c2), so SDD21 is s[:, 1, 0]."""
        network = self.network(f)
        network.se2gmm(p=2)
        return network

    def pulse(self, amplitude=0.4, width=UI, edge=10e-12, start=100e-12, step=0.5e-12, points=1 << 15):
        """Far-end differential pulse for a matched 50 ohm source and load, from an FFT of SDD21.

        amplitude is the differential step that the source would put on a matched load."""
        time = np.arange(points) * step
        source = np.interp(time, [0, start, start + edge, start + width, start + width + edge, time[-1]],
                           [0, 0, amplitude, amplitude, 0, 0])
        f = np.fft.rfftfreq(points, step)
        gain = np.zeros(len(f), dtype=complex)
        band = f <= 300e9
        gain[band] = self.sdd21(f[band])
        gain[0] = gain[0].real
        return time, np.fft.irfft(np.fft.rfft(source) * gain, points)


# LADDER FITS
def weighted_nnls(matrix, target):
    """Non-negative fit with the real and imaginary parts each held to a relative error."""
    real = matrix.real / np.abs(target.real)[:, None]
    imag = matrix.imag / np.abs(target.imag)[:, None]
    rhs = np.concatenate([np.sign(target.real), np.sign(target.imag)])
    coefficients, _ = nnls(np.vstack([real, imag]), rhs)
    return coefficients


def fit_skin(conductor, corners, f_fit):
    """R0 plus a chain of R || L elements; the extra series inductance is returned too."""
    w = 2 * np.pi * f_fit
    target = conductor.impedance(f_fit) - conductor.r_dc
    columns = [1j * w * 1e-9]
    for corner in corners:
        tau = 1 / (2 * np.pi * corner)
        columns.append(1j * w * tau / (1 + 1j * w * tau))
    coefficients = weighted_nnls(np.array(columns).T, target)
    extra_l = coefficients[0] * 1e-9
    resistors = coefficients[1:]
    inductors = resistors / (2 * np.pi * np.asarray(corners))
    return conductor.r_dc, extra_l, list(zip(resistors, inductors))


def fit_dielectric(dielectric, corners, f_fit):
    """Relative admittance s*eps(s)/er as s*c_inf plus series R-C branches."""
    w = 2 * np.pi * f_fit
    target = 1j * w * dielectric.permittivity(f_fit) / dielectric.er
    columns = [1j * w]
    taus = 1 / (2 * np.pi * np.asarray(corners))
    for tau in taus:
        columns.append(1j * w / (1 + 1j * w * tau))
    coefficients = weighted_nnls(np.array(columns).T, target)
    return coefficients[0], [(tau / c, c) for tau, c in zip(taus, coefficients[1:]) if c > 0]


SKIN_CORNERS = (30e6, 150e6, 0.7e9, 3e9, 12e9, 50e9)
DIELECTRIC_CORNERS = (100e6, 400e6, 1.2e9, 3.5e9, 10e9, 30e9, 100e9)
FIT_BAND = np.geomspace(10e6, 60e9, 200)


# SPICE WRITER
def spice_number(value):
    return f"{value:.6g}"


def written(value):
    """A value as the netlist holds it."""
    return float(spice_number(value))


class Ladder:
    """Loss cells between lossless coupled lines (each leg to ref and leg to leg).

    Cell lengths are spread about the mean from a fixed seed, because equal cells form a grating with a
    stop band at 1 / (2 cell_delay), which is 25 GHz for 20 ps cells."""

    def __init__(self, channel, cell_delay=20e-12, spread=0.5, seed=1):
        self.channel = channel
        self.cell_delay = cell_delay
        self.spread = spread
        self.seed = seed

    def lengths(self):
        generator = np.random.default_rng(self.seed)
        result = []
        for section in self.channel.sections:
            cells = max(1, math.ceil(section.delay() / self.cell_delay))
            weights = 1 + self.spread * (2 * generator.random(cells) - 1)
            result.append(section.length * weights / weights.sum())
        return result

    @staticmethod
    def cell_values(section):
        """Element values of one metre of cell, as the netlist writes them."""
        l_self, l_mutual = section.inductance()
        c_ground, c_mutual = section.capacitance()
        r0, extra_l, skin = fit_skin(section.conductor, SKIN_CORNERS, FIT_BAND)
        c_inf, debye = fit_dielectric(section.dielectric, DIELECTRIC_CORNERS, FIT_BAND)

        # The branches of the leg-to-leg capacitance are moved to ground, which keeps the odd mode exact and
        # runs about a third faster. The even mode takes (c_ground + 2 c_mutual) / c_ground too much loss.
        capacitance = c_ground + 2 * c_mutual
        l_odd = l_self - l_mutual + extra_l
        l_even = l_self + l_mutual + extra_l
        c_odd = c_inf * (c_ground + 2 * c_mutual)
        c_even = c_inf * c_ground
        z_odd, z_even = math.sqrt(l_odd / c_odd), math.sqrt(l_even / c_even)
        return {"r0": r0, "skin": skin,
                "debye": [(resistance / capacitance, c * capacitance) for resistance, c in debye],
                "z_even": z_even, "z_leg_leg": 2 / (1 / z_odd - 1 / z_even), "delay": math.sqrt(l_odd * c_odd)}

    def cell_lines(self, name, section):
        """One cell per metre of line, scaled by the instance parameter dx."""
        values = self.cell_values(section)
        lines = [f".subckt {name} ap an bp bn ref dx=1"]

        # Skin loss, one chain per leg
        skin = values["skin"]
        for leg in "pn":
            nodes = [f"a{leg}"] + [f"s{leg}{k}" for k in range(len(skin))] + [f"m{leg}"]
            lines.append(f"R0{leg} {nodes[0]} {nodes[1]} {{{spice_number(values['r0'])}*dx}}")
            for k, (resistance, inductance) in enumerate(skin):
                lines.append(f"RS{leg}{k} {nodes[k + 1]} {nodes[k + 2]} {{{spice_number(resistance)}*dx}}")
                lines.append(f"LS{leg}{k} {nodes[k + 1]} {nodes[k + 2]} {{{spice_number(inductance)}*dx}}")

        # Dielectric loss
        for leg in "pn":
            for k, (resistance, capacitance) in enumerate(values["debye"]):
                lines.append(f"RD{leg}{k} m{leg} d{leg}{k} {{{spice_number(resistance)}/dx}}")
                lines.append(f"CD{leg}{k} d{leg}{k} ref {{{spice_number(capacitance)}*dx}}")

        # Lossless coupled lines
        delay = values["delay"]
        for tag, ports, impedance in (("p", "mp ref bp ref", values["z_even"]), ("n", "mn ref bn ref", values["z_even"]),
                                      ("m", "mp mn bp bn", values["z_leg_leg"])):
            lines.append(f"T{tag} {ports} z0={spice_number(impedance)} td={{{spice_number(delay)}*dx}} rel=10")
        lines.append(f".ends {name}")
        return lines

    def differential_abcd(self, f):
        """ABCD of the written ladder in its differential mode (100 ohm), from the rounded values in the netlist.

        The transistor lane runs the ladder, not the line it stands for, so a model compared with the lane can
        use this network to see the same channel."""
        f = np.maximum(np.asarray(f, dtype=float), 1e3)
        w = 2 * np.pi * f
        one, zero = np.ones(len(f), dtype=complex), np.zeros(len(f), dtype=complex)
        total = np.array([[one, zero], [zero, one]]).transpose(2, 0, 1)
        for section, cells in zip(self.channel.sections, self.lengths()):
            values = self.cell_values(section)
            for dx in cells:
                dx = float(f"{dx:.6e}")
                z = written(values["r0"]) * dx + zero
                for resistance, inductance in values["skin"]:
                    r, l = written(resistance) * dx, written(inductance) * dx
                    z = z + r * 1j * w * l / (r + 1j * w * l)
                y = zero.copy()
                for resistance, capacitance in values["debye"]:
                    y = y + 1 / (written(resistance) / dx + 1 / (1j * w * written(capacitance) * dx))

                # Odd mode of each leg: its line to ref in parallel with half the leg-to-leg line
                z_line = 1 / (1 / written(values["z_even"]) + 2 / written(values["z_leg_leg"]))
                angle = w * written(values["delay"]) * dx
                series = np.array([[one, 2 * z], [zero, one]]).transpose(2, 0, 1)
                shunt = np.array([[one, zero], [y / 2, one]]).transpose(2, 0, 1)
                line = np.array([[np.cos(angle) + zero, 2j * z_line * np.sin(angle)],
                                 [1j * np.sin(angle) / (2 * z_line), np.cos(angle) + zero]]).transpose(2, 0, 1)
                total = total @ series @ shunt @ line
        return total

    def lines(self):
        name = self.channel.name
        body = []
        top = [f".subckt {name} inp inn outp outn ref"]
        node = ("inp", "inn")
        lengths = self.lengths()
        total = sum(len(cells) for cells in lengths)
        count = 0
        for index, (section, cells) in enumerate(zip(self.channel.sections, lengths)):
            cell_name = f"{name}_s{index}"
            body += self.cell_lines(cell_name, section)
            for dx in cells:
                count += 1
                after = ("outp", "outn") if count == total else (f"p{count}", f"n{count}")
                top.append(f"X{count} {node[0]} {node[1]} {after[0]} {after[1]} ref {cell_name} dx={dx:.6e}")
                node = after
        top.append(f".ends {name}")
        return body + [""] + top

    def lines_with_header(self):
        channel = self.channel
        return [
            f"* {channel.name}: generated by model/channel.py (python -m model.channel --write channel/), do not edit.",
            f"* Coupled stripline with connector, {channel.loss_db:g} dB SDD21 at 12.5 GHz pad to pad, "
            f"{channel.length * 100:.2f} cm, delay {channel.delay() * 1e12:.1f} ps.",
            f"* Loss cells of {self.cell_delay * 1e12:g} ps +-{self.spread * 100:g} % between lossless coupled lines.",
            "",
        ] + self.lines()

    def write(self, path):
        Path(path).write_text("\n".join(self.lines_with_header()) + "\n")


# TOUCHSTONE WRITER
# A 100 MHz grid to 50 GHz keeps each file near 200 kB. A tool that interpolates in magnitude and phase
# (PyBERT does) moves the eye by about 0.05 % against a 10 MHz grid.
TOUCHSTONE_STEP = 100e6
TOUCHSTONE_TOP = 50e9
PORTS = (("inp", "transmitter end, positive leg"), ("inn", "transmitter end, negative leg"),
         ("outp", "receiver end, positive leg"), ("outn", "receiver end, negative leg"))


def touchstone_lines(channel, step=TOUCHSTONE_STEP, top=TOUCHSTONE_TOP):
    f = np.arange(int(round(top / step)) + 1) * step
    s = channel.network(f).s
    lines = [
        f"! {channel.name}: generated by model/channel.py (python -m model.channel --write channel/), do not edit.",
        f"! Coupled stripline with connector, {channel.loss_db:g} dB SDD21 at 12.5 GHz pad to pad, "
        f"{channel.length * 100:.2f} cm, delay {channel.delay() * 1e12:.1f} ps.",
        f"! Single-ended 4-port, {Z_REFERENCE:g} ohm on every port, the same network as the ladder {channel.name}.sp.",
    ]
    lines += [f"! Port {k + 1}: {name} ({where})" for k, (name, where) in enumerate(PORTS)]
    lines += [
        "! The through paths are port 1 to 3 and port 2 to 4, so SDD21 is (S31 - S32 - S41 + S42) / 2.",
        "! A tool that expects 1 to 2 and 3 to 4 must renumber the ports (PyBERT: renumber = True).",
        "! The 0 Hz row is the model at 1 kHz.",
        f"# Hz S RI R {Z_REFERENCE:g}",
    ]
    for k, frequency in enumerate(f):
        for row in range(4):
            cells = " ".join(f"{value.real:.6g} {value.imag:.6g}" for value in s[k, row])
            lines.append(f"{frequency:.0f} {cells}" if row == 0 else f"  {cells}")
    return lines


def write_touchstone(channel, path):
    Path(path).write_text("\n".join(touchstone_lines(channel)) + "\n")


VARIANTS = {"channel14": 14.0, "channel17": 17.0}


def channel(name="channel14"):
    return Channel(name=name, loss_db=VARIANTS[name])


# PLOT
def plot_loss(path, names=("channel14", "channel17")):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    f = np.linspace(10e6, 30e9, 600)
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for name in names:
        loss = -20 * np.log10(np.abs(channel(name).sdd21(f)))
        axes.plot(f / 1e9, loss, label=f"{name}")
    axes.axvline(NYQUIST / 1e9, color="grey", linestyle="--", linewidth=1)
    axes.text(NYQUIST / 1e9 + 0.3, 2, "12.5 GHz", color="grey")
    axes.set_xlim(0, 30)
    axes.invert_yaxis()
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("SDD21 loss (dB)")
    axes.set_title("Differential insertion loss, pad to pad")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m model.channel")
    parser.add_argument("--write", metavar="DIR", help="write the SPICE ladders and Touchstone files into DIR")
    parser.add_argument("--plot", metavar="PNG", help="plot the differential loss")
    parser.add_argument("--delay", metavar="NAME", choices=VARIANTS, help="print only the delay of NAME in seconds")
    arguments = parser.parse_args(argv)
    if arguments.delay:
        print(f"{channel(arguments.delay).delay():.6e}")
        return
    for name in VARIANTS:
        model = channel(name)
        loss = -20 * np.log10(abs(model.sdd21([NYQUIST])[0]))
        print(f"{name}: {loss:.2f} dB at 12.5 GHz, {model.length * 100:.2f} cm, "
              f"delay {model.delay() * 1e12:.1f} ps ({model.delay() / UI:.1f} UI)")
        if arguments.write:
            Path(arguments.write).mkdir(parents=True, exist_ok=True)
            Ladder(model).write(Path(arguments.write) / f"{name}.sp")
            write_touchstone(model, Path(arguments.write) / f"{name}.s4p")
    if arguments.plot:
        plot_loss(arguments.plot)


if __name__ == "__main__":
    main()
