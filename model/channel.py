import tempfile
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np
import skrf
from scipy.optimize import brentq, least_squares, nnls
from skrf.media import DefinedGammaZ0

from simulation.spice import SimulationError, run

ROOT = Path(__file__).resolve().parent.parent
CHANNEL_DIR = ROOT / "channels"
PLOT = ROOT / "doc" / "plots" / "channel_loss.png"

UI = 1 / 1.2e9
F_LOSS = 600e6  # loss is specified here, between Z0 ports
EDGE = 10e-12  # 0-100 % edge of the test pulse


class ChannelError(ValueError):
    pass


# LINE PER METRE

Z0 = 40.0
DELAY = 6.2e-9  # s/m at 600 MHz, eps_eff 3.45
L = Z0 * DELAY  # 248 nH/m
C = DELAY / Z0  # 155 pF/m at 600 MHz
R_DC = 1.6  # ohm/m, 0.3 mm by 35 um copper
R_SKIN = 1.35e-3  # ohm/m/sqrt(Hz), 33 ohm/m at 600 MHz with roughness
TAN_DELTA = 0.02  # FR-4 class
DEBYE_BAND = (1e3, 1e12)  # Hz


def _debye_shape(f):
    low, high = DEBYE_BAND
    return np.log((high + 1j * f) / (low + 1j * f)) / np.log(high / low)


def _debye_capacitance():
    shape = _debye_shape(F_LOSS)
    spread = TAN_DELTA * C / -shape.imag
    return C - spread * shape.real, spread


def capacitance(f):
    """Complex capacitance per metre, C' - jC''.

    The dielectric is a wideband Debye (Djordjevic-Sarkar) medium, so tan_delta stays close to
    0.02 across the band while C' falls slowly with frequency. A constant C with
    G = 2 pi f C tan_delta would make S21 non-causal, and the ladder pulse could never match it.
    """
    c_inf, spread = _debye_capacitance()
    return c_inf + spread * _debye_shape(f)


def series_impedance(f):
    # Skin term as R_SKIN (1 + j) sqrt(f), so its internal reactance keeps S21 causal
    f = np.asarray(f, dtype=float)
    return R_DC + R_SKIN * np.sqrt(2j * f) + 2j * np.pi * f * L


def shunt_admittance(f):
    # G = 2 pi f C' tan_delta appears as the real part
    f = np.asarray(f, dtype=float)
    return 2j * np.pi * f * capacitance(f)


# REFERENCE LINE

def _checked_freqs(freqs):
    freqs = np.asarray(freqs, dtype=float)
    if freqs.ndim != 1 or freqs.size == 0:
        raise ChannelError("frequencies must be a non-empty 1-D array")
    if not np.all(np.isfinite(freqs)) or np.any(freqs < 0):
        raise ChannelError("frequencies must be finite and non-negative")
    return freqs


def _line_s21(length, freqs):
    # DC is taken at 1 Hz, where the line is a plain resistor
    freqs = np.maximum(_checked_freqs(freqs), 1.0)
    unique, back = np.unique(freqs, return_inverse=True)
    z, y = series_impedance(unique), shunt_admittance(unique)
    media = DefinedGammaZ0(skrf.Frequency.from_f(unique, unit="hz"), z0_port=Z0,
                           z0=np.sqrt(z / y), gamma=np.sqrt(z * y))
    return media.line(length, "m").s[:, 1, 0][back]


@dataclass(frozen=True)
class Channel:
    name: str
    loss_db: float  # line only, at F_LOSS

    @property
    def subckt(self):
        return f"channel_{self.name}"

    @property
    def path(self):
        return CHANNEL_DIR / f"{self.name}.spice"


CHANNELS = {
    "short": Channel("short", 3.0),
    "long": Channel("long", 7.0),
}


def channel(name):
    try:
        return CHANNELS[name]
    except (KeyError, TypeError):
        raise ChannelError(f"no channel named {name!r}") from None


@lru_cache(maxsize=None)
def length(name):
    """Line length in metres that gives the channel its loss at 600 MHz."""
    target = channel(name).loss_db
    excess = lambda metres: -20 * np.log10(abs(_line_s21(metres, [F_LOSS])[0])) - target
    return brentq(excess, 0.01, 10.0, xtol=1e-9)


def s21(name, freqs):
    """S21 of the distributed line between 40 ohm ports."""
    return _line_s21(length(name), freqs)


# LADDER

BRANCHES = 4
SECTIONS = 3
FIT_TOP = 20e9
LADDER_DELAY = 100e-12  # starting guess


@dataclass(frozen=True)
class Ladder:
    flat: float  # ohm
    branches: tuple  # (R, L) of the parallel R-L branches
    inductance: float  # H, sets the ladder's own delay and its high-frequency roll-off
    delay: float  # s, bulk delay in the T line
    sections: int = SECTIONS

    def impedance(self, f):
        """Series impedance of the whole ladder; the shunt arms hold its dual."""
        s = 2j * np.pi * np.asarray(f, dtype=float)
        total = self.flat + s * self.inductance
        for resistance, inductance in self.branches:
            total = total + resistance * s * inductance / (resistance + s * inductance)
        return total

    @property
    def own_delay(self):
        return self.inductance / Z0

    @property
    def reactive_count(self):
        return (2 * self.sections + 1) * (len(self.branches) + 1)


def ladder_s21(ladder, freqs):
    """S21 of the ladder and its T line between 40 ohm ports, from the ABCD cascade.

    Every section is symmetric (half series arm, shunt arm, half series arm). The shunt arm
    is the dual of the series arm (Y = Z / Z0^2), so each arm takes half of the loss and the
    ladder stays at 40 ohm however short its own delay is.
    """
    freqs = _checked_freqs(freqs)
    series = ladder.impedance(freqs) / ladder.sections
    shunt = series / Z0**2
    a = 1 + series * shunt / 2
    b = series * (1 + series * shunt / 4)
    abcd = np.array([[a, b], [shunt, a]]).transpose(2, 0, 1)
    total = np.linalg.matrix_power(abcd, ladder.sections)
    a, b, c, d = total[:, 0, 0], total[:, 0, 1], total[:, 1, 0], total[:, 1, 1]
    delay = np.exp(-2j * np.pi * freqs * ladder.delay)
    return 2 / (a + b / Z0 + c * Z0 + d) * delay


def _fit_grid():
    low = np.geomspace(1e3, 1e8, 60)  # down to 1 kHz, so the far-end DC level is held
    return np.unique(np.concatenate([low, np.linspace(1e8, FIT_TOP, 240)]))


def _unwrapped_phase(name, freqs):
    dense = np.unique(np.concatenate([freqs, np.linspace(freqs[0], freqs[-1], 8000)]))
    return np.interp(freqs, dense, np.unwrap(np.angle(s21(name, dense))))


def _pole_basis(freqs, poles):
    s = 2j * np.pi * freqs
    return np.array([np.ones_like(s)] + [s / (s + 2 * np.pi * pole) for pole in poles]).T


def _pack(flat, branches, inductance, delay):
    values = [np.log10(flat)]
    for resistance, pole in branches:
        values += [np.log10(resistance), np.log10(pole)]
    return np.array(values + [np.log10(inductance), delay * 1e9])


def _unpack(values):
    powers = 10.0 ** np.asarray(values[:-1])
    branches = tuple((r, r / (2 * np.pi * pole)) for r, pole in powers[1:-1].reshape(-1, 2))
    return Ladder(powers[0], branches, powers[-1], values[-1] * 1e-9)


@lru_cache(maxsize=None)
def fit(name):
    """RLGC ladder for a channel, fitted to its S21 with the bulk delay taken out."""
    freqs = _fit_grid()
    reference = s21(name, freqs)
    phase = _unwrapped_phase(name, freqs)
    envelope = np.minimum(1.0, 1 / (np.pi * freqs * UI))  # of the pulse spectrum

    # Poles of the loss impedance -Z0 ln(S21)
    delay = -phase[-1] / (2 * np.pi * FIT_TOP)
    target = -Z0 * (np.log(np.abs(reference)) + 1j * (phase + 2 * np.pi * freqs * delay))
    weight = np.abs(reference) * envelope / Z0

    def residues(log_poles):
        basis = _pole_basis(freqs, 10.0**log_poles) * weight[:, None]
        matrix = np.vstack([basis.real, basis.imag])
        vector = np.concatenate([(target * weight).real, (target * weight).imag])
        solution, _ = nnls(matrix, vector)
        return solution, matrix @ solution - vector

    starts = [np.linspace(low, low + 3, BRANCHES) for low in (6.5, 7.0, 7.5, 8.0)]
    runs = [least_squares(lambda x: residues(x)[1], start, bounds=(5.0, 11.0)) for start in starts]
    log_poles = min(runs, key=lambda result: result.cost).x
    solution = np.maximum(residues(log_poles)[0], 1e-3)

    # Whole ladder on S21
    start = _pack(solution[0], zip(solution[1:], 10.0**log_poles), Z0 * LADDER_DELAY,
                  delay - LADDER_DELAY)
    loss = np.log(abs(s21(name, [F_LOSS])[0]))

    def error(values):
        ladder = _unpack(values)
        miss = (ladder_s21(ladder, freqs) - reference) * envelope
        # The loss at 600 MHz gets a stiff weight because it is the specified figure
        held = 10 * (np.log(abs(ladder_s21(ladder, [F_LOSS])[0])) - loss)
        return np.concatenate([miss.real, miss.imag, [held]])

    return _unpack(least_squares(error, start, x_scale=0.1).x)


# NETLIST

def _si(value):
    return f"{value:.6g}"


def ladder_netlist(name):
    """The channel's .subckt text (ports a near end, b far end), as written to channels/."""
    chan = channel(name)
    ladder = fit(name)
    fitted_db = -20 * np.log10(abs(ladder_s21(ladder, [F_LOSS])[0]))
    lines = [
        f"* Generated by python3 -m model.channel: {chan.name} channel, {length(name):.4f} m of "
        f"40 ohm line ({chan.loss_db:.2f} dB at 600 MHz), ladder {fitted_db:.3f} dB, "
        f"own delay {ladder.own_delay * 1e12:.0f} ps, bulk delay {ladder.delay * 1e9:.4f} ns, "
        f"{ladder.reactive_count} reactive elements",
        f".subckt {chan.subckt} a b",
    ]

    def add(element, first, second, value, reason):
        lines.append(f"{element} {first} {second} {value:.6g} $ {reason}")

    count = ladder.sections
    nodes = ["a"] + [f"n{k}" for k in range(1, count + 2)]
    for arm in range(count + 1):
        scale = (0.5 if arm in (0, count) else 1.0) / count
        inner = [f"n{arm}s{j}" for j in range(len(ladder.branches) + 1)]
        chain = [nodes[arm]] + inner + [nodes[arm + 1]]
        lines.append(f"* SERIES ARM {arm}")
        add(f"RA{arm}", chain[0], chain[1], ladder.flat * scale, "flat loss")
        add(f"LA{arm}", chain[1], chain[2], ladder.inductance * scale, "own delay and roll-off")
        for j, (resistance, inductance) in enumerate(ladder.branches, start=1):
            corner = f"loss branch, corner {resistance / (2 * np.pi * inductance) / 1e6:.4g} MHz"
            add(f"RA{arm}B{j}", chain[j + 1], chain[j + 2], resistance * scale, corner)
            add(f"LA{arm}B{j}", chain[j + 1], chain[j + 2], inductance * scale, corner)
        if arm == count:
            break

        node = nodes[arm + 1]
        scale = 1.0 / count
        lines.append(f"* SHUNT ARM {arm + 1}")
        add(f"RG{arm + 1}", node, 0, Z0**2 / (ladder.flat * scale), "dual of flat loss")
        add(f"CG{arm + 1}", node, 0, ladder.inductance * scale / Z0**2, "dual of delay inductor")
        for j, (resistance, inductance) in enumerate(ladder.branches, start=1):
            middle, reason = f"n{arm + 1}d{j}", f"dual of loss branch {j}"
            add(f"RG{arm + 1}B{j}", node, middle, Z0**2 / (resistance * scale), reason)
            add(f"CG{arm + 1}B{j}", middle, 0, inductance * scale / Z0**2, reason)

    lines += [
        "* BULK DELAY",
        f"T1 {nodes[-1]} 0 b 0 Z0={Z0:g} TD={_si(ladder.delay)} rel=10",
        f".ends {chan.subckt}",
    ]
    return "\n".join(lines) + "\n"


# REFERENCE PULSE

def _input_spectrum(freqs, ui, edge):
    # trapezoid of 50 % width ui, rising from t = 0
    shape = ui * np.sinc(freqs * ui) * np.sinc(freqs * edge)
    return shape * np.exp(-1j * np.pi * freqs * (ui + edge))


def _checked_timing(ui, samples_per_ui, n_ui):
    if not (np.isfinite(ui) and ui > 0):
        raise ChannelError("ui must be a positive time")
    if int(samples_per_ui) != samples_per_ui or samples_per_ui < 4:
        raise ChannelError("samples_per_ui must be an integer of 4 or more")
    if int(n_ui) != n_ui or n_ui < 1:
        raise ChannelError("n_ui must be a positive integer")
    return float(ui), int(samples_per_ui), int(n_ui)


def pulse_from_s21(name, ui=UI, samples_per_ui=32, n_ui=64, edge=EDGE, span_ui=2048):
    """Far-end pulse of the reference line from an FFT of its S21.

    The source is 1 V open circuit behind 40 ohm and the far end has 40 ohm, so the far-end
    voltage is S21 / 2 of the source. The pulse rises from t = 0 with the given 0-100 % edge
    and returns samples at k ui / samples_per_ui for n_ui UI. The FFT spans span_ui UI, so the
    skin-effect tail has settled before it wraps around.
    """
    ui, samples_per_ui, n_ui = _checked_timing(ui, samples_per_ui, n_ui)
    if span_ui < 2 * n_ui:
        raise ChannelError("span_ui must be at least twice n_ui")
    step = ui / samples_per_ui
    count = int(2 ** np.ceil(np.log2(span_ui * samples_per_ui)))
    freqs = np.fft.rfftfreq(count, step)
    spectrum = s21(name, freqs) / 2 * _input_spectrum(freqs, ui, edge)
    pulse = np.fft.irfft(spectrum, count) / step
    time = np.arange(n_ui * samples_per_ui) * step
    return time, pulse[: n_ui * samples_per_ui]


# MEASUREMENTS

def _checked_pair(first, second):
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.ndim != 1 or first.shape != second.shape or first.size < 2:
        raise ChannelError("expected two equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise ChannelError("a value is not finite")
    return first, second


def loss_db(freqs, response, at):
    """Insertion loss in dB (positive) at one frequency, interpolated in dB on a log axis."""
    freqs, magnitude = _checked_pair(freqs, np.abs(np.asarray(response)))
    if np.any(np.diff(freqs) <= 0) or freqs[0] <= 0:
        raise ChannelError("frequencies must be positive and rising")
    if not freqs[0] <= at <= freqs[-1]:
        raise ChannelError(f"{at:g} Hz lies outside the sweep")
    if np.any(magnitude <= 0):
        raise ChannelError("a response of zero has no loss in dB")
    loss = -20 * np.log10(magnitude)
    return float(np.interp(np.log(at), np.log(freqs), loss))


def peak_error(reference, candidate):
    """Largest difference between two pulses on one grid, over the reference peak."""
    reference, candidate = _checked_pair(reference, candidate)
    peak = np.max(np.abs(reference))
    if peak == 0:
        raise ChannelError("the reference pulse is zero")
    return float(np.max(np.abs(candidate - reference)) / peak)


def tail_sum(pulse, samples_per_ui, n_ui):
    """Sum of |cursor| at UI spacing from the peak that lies beyond n_ui UI, over the peak.

    This is the peak-distortion error left by cutting the pulse at n_ui UI.
    """
    pulse = np.asarray(pulse, dtype=float)
    if pulse.ndim != 1 or not np.all(np.isfinite(pulse)):
        raise ChannelError("pulse must be a finite 1-D array")
    if int(samples_per_ui) != samples_per_ui or samples_per_ui < 1:
        raise ChannelError("samples_per_ui must be a positive integer")
    cut = int(n_ui) * int(samples_per_ui)
    if not 0 < cut < pulse.size:
        raise ChannelError("the pulse must run past n_ui UI")
    main = int(np.argmax(np.abs(pulse)))
    if main >= cut:
        raise ChannelError("the main cursor lies beyond n_ui UI")
    cursors = pulse[main::int(samples_per_ui)]
    beyond = np.arange(cursors.size) * int(samples_per_ui) + main >= cut
    return float(np.sum(np.abs(cursors[beyond])) / abs(pulse[main]))


def truncation_error(name, ui=UI, samples_per_ui=32, n_ui=55):
    """tail_sum of the reference pulse cut at n_ui UI after launch."""
    _, pulse = pulse_from_s21(name, ui, samples_per_ui, 1024)
    return tail_sum(pulse, samples_per_ui, n_ui)


# NGSPICE

def _netlist_path(name, netlist):
    path = Path(netlist) if netlist else channel(name).path
    if not path.is_file():
        raise SimulationError(f"channel netlist {path} is missing")
    return path


def _read_columns(path, columns):
    if not path.is_file():
        raise SimulationError(f"{path.name} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != columns or not np.all(np.isfinite(data)):
        raise SimulationError(f"{path.name} holds {data.shape[1]} columns, expected {columns}")
    return data


def ladder_ac(name, freqs, netlist=None):
    """ngspice AC of the channel netlist between 40 ohm ports, returned as S21."""
    path = _netlist_path(name, netlist)
    freqs = _checked_freqs(freqs)
    if np.any(freqs <= 0):
        raise ChannelError("AC frequencies must be positive")

    # One single-point sweep per frequency, so a list of any spacing comes back exactly
    sweeps = "\n".join(f"ac lin 1 {_si(f)} {_si(f)}\nwrdata ac.txt v(b)" for f in freqs)
    deck = f"""* {channel(name).subckt} ac
.include {path}
V1 in 0 dc 0 ac 1
R1 in a {Z0:g}
X1 a b {channel(name).subckt}
R2 b 0 {Z0:g}
.control
set appendwrite
{sweeps}
.endc
.end
"""
    with tempfile.TemporaryDirectory(prefix="channel_ac_") as folder:
        run(deck, folder, "ac", minutes=2)
        data = _read_columns(Path(folder) / "ac.txt", 3)
    if data.shape[0] != freqs.size or not np.allclose(data[:, 0], freqs, rtol=1e-4):
        raise SimulationError("ngspice returned other frequencies than were asked for")
    return 2 * (data[:, 1] + 1j * data[:, 2])


def ladder_pulse(name, ui=UI, samples_per_ui=32, n_ui=64, edge=EDGE, netlist=None):
    """ngspice transient pulse of the channel netlist, on the grid of pulse_from_s21."""
    ui, samples_per_ui, n_ui = _checked_timing(ui, samples_per_ui, n_ui)
    path = _netlist_path(name, netlist)
    step = ui / samples_per_ui
    stop = n_ui * ui
    deck = f"""* {channel(name).subckt} pulse
.include {path}
V1 in 0 pulse(0 1 0 {_si(edge)} {_si(edge)} {_si(ui - edge)} {_si(2 * stop)})
R1 in a {Z0:g}
X1 a b {channel(name).subckt}
R2 b 0 {Z0:g}
.tran {_si(step)} {_si(stop)} 0 {_si(min(step, edge) / 2)}
.control
run
wrdata pulse.txt v(b)
.endc
.end
"""
    with tempfile.TemporaryDirectory(prefix="channel_tran_") as folder:
        run(deck, folder, "pulse", minutes=5)
        data = _read_columns(Path(folder) / "pulse.txt", 2)
    time = np.arange(n_ui * samples_per_ui) * step
    if data[-1, 0] < time[-1]:
        raise SimulationError("the transient stopped early")
    return time, np.interp(time, data[:, 0], data[:, 1])


# GENERATOR

def plot(path=PLOT):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    freqs = np.geomspace(1e7, 1e10, 300)
    figure, axes = plt.subplots(figsize=(6.0, 3.6), dpi=100)
    for name, colour in (("short", "tab:blue"), ("long", "tab:red")):
        axes.semilogx(freqs, 20 * np.log10(np.abs(s21(name, freqs))), color=colour,
                      label=f"{name}, line")
        axes.semilogx(freqs, 20 * np.log10(np.abs(ladder_s21(fit(name), freqs))), color=colour,
                      linestyle="--", label=f"{name}, ladder")
    axes.axvline(F_LOSS, color="grey", linewidth=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("|S21| (dB), 40 ohm ports")
    axes.set_ylim(-40, 1)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, metadata={"Software": None})
    plt.close(figure)


def check(name, n_ui=64):
    """ngspice loss at 600 MHz, pulse peak error against the FFT and truncation at 55 UI."""
    loss = -20 * np.log10(abs(ladder_ac(name, [F_LOSS])[0]))
    _, reference = pulse_from_s21(name, n_ui=n_ui)
    _, ladder = ladder_pulse(name, n_ui=n_ui)
    return loss, peak_error(reference, ladder), truncation_error(name)


def main():
    for name in CHANNELS:
        text = ladder_netlist(name)
        channel(name).path.parent.mkdir(parents=True, exist_ok=True)
        channel(name).path.write_text(text)
        print(text.splitlines()[0][2:])
    plot()

    print("channel  ngspice loss (dB)  pulse peak error  tail beyond 55 UI")
    for name in CHANNELS:
        loss, error, tail = check(name)
        print(f"{name:7s}  {loss:17.3f}  {100 * error:14.2f} %  {100 * tail:15.2f} %")


if __name__ == "__main__":
    main()
