from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np
import skrf
from scipy.optimize import brentq, nnls

SPEED_OF_LIGHT = 299792458.0

# TRACE FIGURES
LENGTH = 3e-3  # m
Z_LINE = 50.0
Z_PORT = 50.0
EPS_EFF = 4.0
F_REF = 8e9
LOSS_AT_REF_DB = 2.5
R_DC_TOTAL = 6.0  # ohm for the whole 3 mm

# Conductor loss dominates, as on any thin interposer line. At 8 GHz the 2.5 dB splits into about
# 0.5 dB of DC resistance, 1.8 dB of skin effect and 0.2 dB of dielectric. The loss tangent is an
# effective value that lumps the oxide with leakage into the silicon below it.
TAN_DELTA = 0.04
F_DEBYE_LOW = 10e6
F_DEBYE_HIGH = 1e12

# LADDER
SECTIONS = 50
FIT_BAND = (0.1e9, 40e9)
SKIN_CORNERS = np.logspace(np.log10(0.03e9), np.log10(150e9), 7)
DEBYE_CORNERS = np.logspace(np.log10(0.03e9), np.log10(150e9), 6)

ROOT = Path(__file__).resolve().parent.parent
DECK_PATH = ROOT / "benches" / "channel.sp"
PLOT_PATH = ROOT / "doc" / "plots" / "channel_loss.png"


# Per metre, the trace has
#   Z(f) = R_dc + R_s (1 + j) sqrt(f / f_ref) + j 2 pi f L
#   Y(f) = j 2 pi f C(f),  C(f) = C_inf + dC ln((f_high + j f) / (f_low + j f)) / ln(f_high / f_low)
# so R(f) = R_dc + R_s sqrt(f / f_ref) and G(f) = 2 pi f C tan_delta with tan_delta nearly flat
# between f_low and f_high. The skin term carries its own internal inductance and the wideband
# Debye form ties C(f) to G(f). Both keep the model causal, so its inverse FFT has no precursor
# and the ladder can match its phase as well as its loss.
@dataclass(frozen=True)
class Line:
    length: float
    r_dc: float  # ohm/m
    r_skin: float  # ohm/m at f_ref, real part of the skin term
    l_ext: float  # H/m, outside the conductor
    c_inf: float  # F/m
    delta_c: float  # F/m, dielectric relaxation from f_low to f_high
    f_ref: float = F_REF
    f_low: float = F_DEBYE_LOW
    f_high: float = F_DEBYE_HIGH

    def skin_impedance(self, f):
        return self.r_skin * (1 + 1j) * np.sqrt(np.asarray(f) / self.f_ref)

    def series_impedance(self, f):
        f = np.asarray(f, dtype=float)
        return self.r_dc + self.skin_impedance(f) + 2j * np.pi * f * self.l_ext

    def complex_capacitance(self, f):
        f = np.asarray(f, dtype=float)
        relax = np.log((self.f_high + 1j * f) / (self.f_low + 1j * f)) / np.log(self.f_high / self.f_low)
        return self.c_inf + self.delta_c * relax

    def shunt_admittance(self, f):
        return 2j * np.pi * np.asarray(f, dtype=float) * self.complex_capacitance(f)

    # R, L, G, C per metre
    def resistance(self, f):
        return self.series_impedance(f).real

    def inductance(self, f):
        return self.series_impedance(f).imag / (2 * np.pi * np.asarray(f, dtype=float))

    def conductance(self, f):
        return self.shunt_admittance(f).real

    def capacitance(self, f):
        return self.complex_capacitance(f).real

    def loss_tangent(self, f):
        return self.conductance(f) / (2 * np.pi * np.asarray(f, dtype=float) * self.capacitance(f))

    def gamma(self, f):
        return np.sqrt(self.series_impedance(f) * self.shunt_admittance(f))

    def impedance(self, f):
        return np.sqrt(self.series_impedance(f) / self.shunt_admittance(f))


def build_line(r_skin, tan_delta=TAN_DELTA, r_dc_total=R_DC_TOTAL, length=LENGTH):
    """Line whose inductance and capacitance at f_ref give Z_LINE and EPS_EFF."""
    c_ref = np.sqrt(EPS_EFF) / (Z_LINE * SPEED_OF_LIGHT)
    l_ref = Z_LINE**2 * c_ref

    relax = np.log((F_DEBYE_HIGH + 1j * F_REF) / (F_DEBYE_LOW + 1j * F_REF)) / np.log(F_DEBYE_HIGH / F_DEBYE_LOW)
    delta_c = tan_delta * c_ref / -relax.imag
    c_inf = c_ref - delta_c * relax.real

    # The skin term adds r_skin of reactance at f_ref, so the outer inductance is cut by as much.
    l_ext = l_ref - r_skin / (2 * np.pi * F_REF)
    return Line(length, r_dc_total / length, r_skin, l_ext, c_inf, delta_c)


def s_network(line, f):
    frequency = skrf.Frequency.from_f(np.asarray(f, dtype=float), unit="Hz")
    media = skrf.media.DefinedGammaZ0(frequency, z0_port=Z_PORT, z0=line.impedance(f), gamma=line.gamma(f))
    return media.line(line.length, unit="m")


def s21(line, f):
    return s_network(line, f).s[:, 1, 0]


def s11(line, f):
    return s_network(line, f).s[:, 0, 0]


def insertion_loss_db(f, line=None):
    line = line or nominal_line()
    return -20 * np.log10(np.abs(s21(line, np.atleast_1d(f))))


@lru_cache(maxsize=None)
def nominal_line():
    """Skin coefficient solved so that the trace loses LOSS_AT_REF_DB at F_REF."""

    def miss(r_skin):
        return insertion_loss_db(F_REF, build_line(r_skin))[0] - LOSS_AT_REF_DB

    r_skin = brentq(miss, 0.0, 50 * R_DC_TOTAL / LENGTH, xtol=1e-9)
    return build_line(r_skin)


# PULSE RESPONSE
def trapezoid(t, width, edge, start):
    """Unit pulse with linear edges, `width` measured at half height."""
    rise = np.clip((t - start) / edge, 0, 1)
    fall = np.clip((t - start - width) / edge, 0, 1)
    return rise - fall


def pulse_response(line=None, width=62.5e-12, edge=15e-12, start=20e-12, step=0.1e-12, duration=4e-9):
    """Voltage at port b for a 1 V open-circuit pulse behind Z_PORT at port a, with b loaded by Z_PORT."""
    line = line or nominal_line()
    count = int(round(duration / step))
    t = np.arange(count) * step
    source = trapezoid(t, width, edge, start)

    f = np.fft.rfftfreq(count, step)
    f[0] = 1.0  # the model is singular at exactly DC
    spectrum = np.fft.rfft(source) * s21(line, f) / 2
    return t, np.fft.irfft(spectrum, count)


# LADDER FIT
def fit_skin(line, corners=SKIN_CORNERS, band=FIT_BAND):
    """Series R || L branches, one per corner frequency, matching the skin term per metre."""
    f = np.logspace(np.log10(band[0]), np.log10(band[1]), 200)
    target = line.skin_impedance(f)
    basis = (1j * f[:, None] / corners) / (1 + 1j * f[:, None] / corners)
    weight = 1 / np.abs(target)[:, None]
    matrix = np.vstack([(basis * weight).real, (basis * weight).imag])
    rhs = np.concatenate([(target * weight[:, 0]).real, (target * weight[:, 0]).imag])
    resistances, _ = nnls(matrix, rhs)
    keep = resistances > 0
    resistances = resistances[keep]
    inductances = resistances / (2 * np.pi * corners[keep])
    return resistances, inductances


def fit_dielectric(line, corners=DEBYE_CORNERS, band=FIT_BAND):
    """Shunt C plus series R-C branches matching C(f) per metre.

    The fit is done on the complex capacitance rather than on G alone, so that the branches also
    carry the drop of C with frequency and the phase stays right.
    """
    f = np.logspace(np.log10(band[0]), np.log10(band[1]), 200)
    target = line.complex_capacitance(f)
    basis = np.hstack([np.ones((f.size, 1)), 1 / (1 + 1j * f[:, None] / corners)])
    weight = 1 / np.abs(target)[:, None]
    matrix = np.vstack([(basis * weight).real, (basis * weight).imag])
    rhs = np.concatenate([(target * weight[:, 0]).real, (target * weight[:, 0]).imag])
    values, _ = nnls(matrix, rhs)
    c_shunt = values[0]
    keep = values[1:] > 0
    capacitances = values[1:][keep]
    resistances = 1 / (2 * np.pi * corners[keep] * capacitances)
    return c_shunt, resistances, capacitances


@dataclass(frozen=True)
class Section:
    """Element values of one ladder section."""

    r_dc: float
    l_ext: float
    skin_r: tuple
    skin_l: tuple
    c_shunt: float
    diel_r: tuple
    diel_c: tuple

    def series_impedance(self, f):
        w = 2 * np.pi * np.asarray(f, dtype=float)
        z = self.r_dc + 1j * w * self.l_ext
        for r, l in zip(self.skin_r, self.skin_l):
            z = z + 1j * w * l * r / (r + 1j * w * l)
        return z

    def shunt_admittance(self, f):
        w = 2 * np.pi * np.asarray(f, dtype=float)
        y = 1j * w * self.c_shunt
        for r, c in zip(self.diel_r, self.diel_c):
            y = y + 1j * w * c / (1 + 1j * w * r * c)
        return y


def ladder_section(line, sections=SECTIONS):
    piece = line.length / sections
    skin_r, skin_l = fit_skin(line)
    c_shunt, diel_r, diel_c = fit_dielectric(line)
    return Section(
        r_dc=line.r_dc * piece,
        l_ext=line.l_ext * piece,
        skin_r=tuple(skin_r * piece),
        skin_l=tuple(skin_l * piece),
        c_shunt=c_shunt * piece,
        diel_r=tuple(diel_r / piece),
        diel_c=tuple(diel_c * piece),
    )


def ladder_s21(line=None, f=None, sections=SECTIONS):
    """S21 of the ladder as written to SPICE, from a chain of ABCD matrices."""
    line = line or nominal_line()
    section = ladder_section(line, sections)
    z = section.series_impedance(f)
    y = section.shunt_admittance(f)
    one = np.ones_like(z)
    series = np.array([[one, z], [0 * one, one]]).transpose(2, 0, 1)
    shunt = np.array([[one, 0 * one], [y, one]]).transpose(2, 0, 1)
    chain = np.linalg.matrix_power(series @ shunt, sections)
    a, b, c, d = chain[:, 0, 0], chain[:, 0, 1], chain[:, 1, 0], chain[:, 1, 1]
    return 2 / (a + b / Z_PORT + c * Z_PORT + d)


# SPICE
def write_spice(path=DECK_PATH, sections=SECTIONS, line=None):
    line = line or nominal_line()
    section = ladder_section(line, sections)

    text = [
        f"* trace3mm: {line.length * 1e3:g} mm {Z_LINE:g} Ohm interposer trace, RLGC ladder",
        "* Generated by model/channel.py (python3 -m model.channel), edit the model instead.",
        "",
        ".subckt trace3mm a b",
    ]
    for index in range(sections):
        start = "a" if index == 0 else f"n{index}"
        end = "b" if index == sections - 1 else f"n{index + 1}"
        node = f"s{index}"
        text.append(f"Rdc{index} {start} {node}_0 {section.r_dc:.6g}")
        for branch, (r, l) in enumerate(zip(section.skin_r, section.skin_l)):
            nxt = f"{node}_{branch + 1}"
            text.append(f"Rs{index}_{branch} {node}_{branch} {nxt} {r:.6g}")
            text.append(f"Ls{index}_{branch} {node}_{branch} {nxt} {l:.6g}")
        text.append(f"L{index} {node}_{len(section.skin_r)} {end} {section.l_ext:.6g}")
        text.append(f"C{index} {end} 0 {section.c_shunt:.6g}")
        for branch, (r, c) in enumerate(zip(section.diel_r, section.diel_c)):
            text.append(f"Rg{index}_{branch} {end} g{index}_{branch} {r:.6g}")
            text.append(f"Cg{index}_{branch} g{index}_{branch} 0 {c:.6g}")
    text += [".ends trace3mm", ""]
    Path(path).write_text("\n".join(text))


# PLOT
def plot_loss(path=PLOT_PATH, line=None):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    line = line or nominal_line()
    f = np.linspace(0.05e9, 32e9, 400)
    model = insertion_loss_db(f, line)
    ladder = -20 * np.log10(np.abs(ladder_s21(line, f)))

    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    axes.plot(f / 1e9, model, label="RLGC model (scikit-rf)")
    axes.plot(f / 1e9, ladder, "--", label=f"SPICE ladder, {SECTIONS} sections")
    axes.axvline(F_REF / 1e9, color="grey", linewidth=0.8)
    axes.plot([F_REF / 1e9], insertion_loss_db(F_REF, line), "o", color="black")
    axes.annotate(f"{insertion_loss_db(F_REF, line)[0]:.2f} dB at 8 GHz", (F_REF / 1e9, LOSS_AT_REF_DB),
                  xytext=(10, 20), textcoords="offset points")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("insertion loss (dB)")
    axes.set_title("3 mm interposer trace between 50 Ohm ports")
    axes.set_xlim(0, 32)
    axes.set_ylim(0, None)
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


def summary(line=None):
    line = line or nominal_line()
    rows = []
    for f in (1e9, 4e9, 8e9, 16e9):
        rows.append(
            f"{f / 1e9:5g} GHz  IL {insertion_loss_db(f, line)[0]:6.3f} dB"
            f"  R {line.resistance(f) * 1e-3:6.3f} ohm/mm  L {line.inductance(f) * 1e6:6.4f} nH/mm"
            f"  G {line.conductance(f):7.4f} mS/mm  C {line.capacitance(f) * 1e9:6.4f} pF/mm"
        )
    return "\n".join(rows)


def main():
    line = nominal_line()
    write_spice(DECK_PATH, SECTIONS, line)
    plot_loss(PLOT_PATH, line)
    print(summary(line))


if __name__ == "__main__":
    main()
