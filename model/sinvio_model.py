import math
import re
from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
TWO_PI = 2 * math.pi

# One carrier cycle for the describing-function averages
PHASES = TWO_PI * (np.arange(64) + 0.5) / 64


class ModelError(ValueError):
    pass


# SOURCE PATH

def coil_admittance(omega, inductance, resistance):
    return 1 / (resistance + 1j * omega * inductance)


def source_admittance(omega, c2, g2=0.0, le=None, r_le=0.0):
    """C2 and its loss at the source, with Le and its series loss to the tail when given."""
    admittance = g2 + 1j * omega * c2
    if le is not None:
        admittance = admittance + coil_admittance(omega, le, r_le)
    return admittance


def source_impedance(omega, c2, g2=0.0, le=None, r_le=0.0):
    return 1 / source_admittance(omega, c2, g2, le, r_le)


def c2_effective(omega, c2, le=None, r_le=0.0):
    """C2 - 1/(w^2 Le), with the coil's series loss folded in."""
    return source_admittance(omega, c2, 0.0, le, r_le).imag / omega


# GATE

def input_impedance(omega, c1, y2, gm, g1=0.0):
    """Zin = 1/Y1 + 1/Y2 + gm/(Y1 Y2), looking into the gate past C1.

    With lossless C1 and Y2 = jw C2eff this is -gm/(w^2 C1 C2eff) - j/w (1/C1 + 1/C2eff).
    """
    y1 = g1 + 1j * omega * c1
    return 1 / y1 + 1 / y2 + gm / (y1 * y2)


def gate_impedance(omega, c1, y2, gm, y_gate, g1=0.0):
    """Zin in parallel with the gate node's own admittance."""
    return 1 / (1 / input_impedance(omega, c1, y2, gm, g1) + y_gate)


def source_to_gate(omega, c1, y2, gm, g1=0.0):
    """Source voltage over gate voltage."""
    y1 = g1 + 1j * omega * c1
    return (y1 + gm) / (y1 + gm + y2)


# FREQUENCY

def series(c_a, c_b):
    return c_a * c_b / (c_a + c_b)


def colpitts_frequency(lb, c1, c2, le, c_gate, r_le=0.0, start=2.4e9, iterations=100,
                       tolerance=1e-10):
    """f = 1 / (2 pi sqrt(Lb Ctank)), Ctank = series(C1, C2eff) + Cgate, with C2eff taken at f."""
    carrier = start
    for _ in range(iterations):
        c2eff = c2_effective(TWO_PI * carrier, c2, le, r_le)
        ctank = series(c1, c2eff) + c_gate
        if c2eff <= 0 or ctank <= 0:
            raise ModelError(f"C2eff of {c2eff:.3g} F leaves no Colpitts resonance")
        updated = 1 / (TWO_PI * math.sqrt(lb * ctank))
        if abs(updated - carrier) < tolerance * carrier:
            return updated
        carrier = updated
    raise ModelError("Colpitts frequency did not settle")


def loop_resonance(loop_impedance, start, iterations=50, tolerance=1e-10):
    """Frequency near start at which the reactance of the gate loop vanishes."""
    previous, current = 0.98 * start, start
    x_previous = loop_impedance(TWO_PI * previous).imag
    for _ in range(iterations):
        x_current = loop_impedance(TWO_PI * current).imag
        if x_current == x_previous:
            break
        step = x_current * (current - previous) / (x_current - x_previous)
        previous, x_previous = current, x_current
        current = current - step
        if not 0.5 * start < current < 2 * start:
            raise ModelError(f"loop resonance wandered to {current:.4g} Hz")
        if abs(step) < tolerance * current:
            return current
    raise ModelError("loop resonance did not settle")


# NEGATIVE RESISTANCE

def resistance_ratio(z_gate, r_coil):
    """Negative resistance at the gate over the gate coil's loss."""
    return -z_gate.real / r_coil


# START-UP

def growth_rate(net_resistance, reactance_slope):
    """Envelope growth rate of a series loop, -R / (dX/dw), which is -R/2L for a plain RLC."""
    return -net_resistance / reactance_slope


def thermal_amplitude(capacitance, temperature):
    """RMS thermal-noise voltage on the tank, sqrt(kT/C)."""
    return math.sqrt(BOLTZMANN * temperature / capacitance)


def envelope(time, rate, start, final):
    """Van der Pol envelope: it grows as exp(rate t) from start and limits at final."""
    growth = np.exp(-2 * rate * np.asarray(time, dtype=float))
    return final / np.sqrt(1 + (final ** 2 / start ** 2 - 1) * growth)


def settling_time(rate, start, final, tolerance=0.1):
    """Time for the envelope to come within tolerance of its final amplitude."""
    if rate <= 0:
        raise ModelError(f"growth rate of {rate:.3g}/s: the oscillator does not start")
    if not 0 < start < final * (1 - tolerance):
        raise ModelError("start amplitude must be positive and below the settled band")
    reach = 1 - tolerance
    return math.log((final ** 2 / start ** 2 - 1) / (1 / reach ** 2 - 1)) / (2 * rate)


# PHASE NOISE

def leeson(offset, carrier, q, power, noise_factor, temperature):
    """Leeson's estimate in dBc/Hz, without the flicker corner."""
    spread = 1 + (carrier / (2 * q * offset)) ** 2
    return 10 * math.log10(2 * noise_factor * BOLTZMANN * temperature / power * spread)


# DESCRIBING FUNCTIONS

def describing_average(samples):
    """(1/pi) times the integral of x(theta) sin^2(theta) over the cycle PHASES."""
    return np.sum(2 * np.sin(PHASES) ** 2 * samples, axis=-1) / PHASES.size


def fundamental_average(samples, phase):
    """Describing-function value of a small-signal element driven from a port of given phase.

    Over a cycle in which the element varies as x(theta), a port voltage cos(theta + phase)
    sends a fundamental current of (mean(x) - x2 exp(-2j phase)) times its phasor, x2 being
    the second Fourier coefficient of x. With every port in phase this is the sin^2 average.
    """
    weights = (1 - np.exp(-2j * (PHASES + phase))) / PHASES.size
    return np.sum(weights * samples, axis=-1)


# BLOCK TABLES

def _axis(values, name, minimum=3):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < minimum:
        raise ModelError(f"{name} needs at least {minimum} points")
    if not np.all(np.isfinite(values)) or np.any(np.diff(values) <= 0):
        raise ModelError(f"{name} must be finite and rising")
    return values


def _finite(values, shape, name):
    values = np.asarray(values)
    if values.shape != shape:
        raise ModelError(f"{name} has shape {values.shape}, expected {shape}")
    if not np.all(np.isfinite(values)):
        raise ModelError(f"{name} holds a value that is not finite")
    return values


def _locate(axis, values, name):
    values = np.asarray(values, dtype=float)
    margin = 1e-9 * (axis[-1] - axis[0])
    if np.any(values < axis[0] - margin) or np.any(values > axis[-1] + margin):
        raise ModelError(f"{name} from {values.min():.3f} to {values.max():.3f} V leaves the "
                         f"simulated {axis[0]:.3f} to {axis[-1]:.3f} V")
    index = np.clip(np.searchsorted(axis, values) - 1, 0, axis.size - 2)
    return index, (values - axis[index]) / (axis[index + 1] - axis[index])


class Curve:
    """Small-signal admittance of a block against one bias voltage, taken at omega."""

    def __init__(self, voltage, admittance, omega):
        self.voltage = _axis(voltage, "curve voltage")
        self.admittance = _finite(admittance, self.voltage.shape, "curve admittance")
        self.omega = omega

    def __call__(self, voltage):
        index, fraction = _locate(self.voltage, voltage, "curve bias")
        low, high = self.admittance[index], self.admittance[index + 1]
        return low + fraction * (high - low)

    def capacitance(self, voltage):
        return self(voltage).imag / self.omega

    def average(self, centre, amplitude):
        return describing_average(self(centre + amplitude * np.cos(PHASES)))


class CoreGrid:
    """Y-parameters and drain current of one core half against gate and source voltage.

    Tables are indexed [source, gate]. Port 1 is the gate and port 2 the source, the drain
    sits at VDD, and the admittances were taken at omega.
    """

    def __init__(self, gate, source, drain, y11, y12, y21, y22, omega):
        self.gate = _axis(gate, "core gate voltage")
        self.source = _axis(source, "core source voltage")
        shape = (self.source.size, self.gate.size)
        self.drain = _finite(drain, shape, "core drain current")
        self.y = [_finite(table, shape, "core Y-parameter") for table in (y11, y12, y21, y22)]
        self.omega = omega

    def at(self, table, gate, source):
        i, tx = _locate(self.gate, gate, "core gate")
        j, ty = _locate(self.source, source, "core source")
        return (table[j, i] * (1 - tx) * (1 - ty) + table[j, i + 1] * tx * (1 - ty)
                + table[j + 1, i] * (1 - tx) * ty + table[j + 1, i + 1] * tx * ty)

    def trajectory(self, gate_bias, source_bias, gate_amplitude, source_phasor):
        """Gate and source voltage over one cycle; the source phasor is relative to the gate."""
        return (gate_bias + gate_amplitude * np.cos(PHASES),
                source_bias + np.real(source_phasor * np.exp(1j * PHASES)))

    def mean_current(self, gate_bias, source_bias, gate_amplitude, source_phasor):
        gate, source = self.trajectory(gate_bias, source_bias, gate_amplitude, source_phasor)
        return float(np.mean(self.at(self.drain, gate, source)))

    def average(self, gate_bias, source_bias, gate_amplitude, source_phasor):
        """Fundamental conductance and capacitance matrices along the cycle."""
        gate, source = self.trajectory(gate_bias, source_bias, gate_amplitude, source_phasor)
        phases = (0.0, np.angle(source_phasor))
        conductance = np.zeros((2, 2), dtype=complex)
        capacitance = np.zeros((2, 2), dtype=complex)
        for index, table in enumerate(self.y):
            row, column = divmod(index, 2)
            samples = self.at(table, gate, source)
            conductance[row, column] = fundamental_average(samples.real, phases[column])
            capacitance[row, column] = fundamental_average(samples.imag / self.omega,
                                                           phases[column])
        return conductance, capacitance

    def source_bias(self, gate_bias, gate_amplitude, source_phasor, current, iterations=50):
        """Source DC level at which the mean drain current over a cycle equals the tail's share."""
        swing = abs(source_phasor)
        low, high = self.source[0] + swing, self.source[-1] - swing
        if low >= high:
            raise ModelError(f"source amplitude of {swing:.3f} V exceeds the sweep")

        def excess(level):
            return self.mean_current(gate_bias, level, gate_amplitude, source_phasor) - current

        if excess(low) < 0 or excess(high) > 0:
            raise ModelError("the tail current is not reached inside the source sweep")
        for _ in range(iterations):
            middle = (low + high) / 2
            if excess(middle) > 0:
                low = middle
            else:
                high = middle
        return (low + high) / 2


# VARACTOR BRANCH

def divider_ratio(coupling, varactor):
    """Diffusion swing over source swing, Ccouple / (Ccouple + Cvaractor)."""
    return coupling / (coupling + varactor)


class VaractorBranch:
    """Coupling MIM from the source to the diffusion, and the varactor from the diffusion to VSS.

    The MIM passes no DC, so the diffusion sits at VVAR on average, whatever the source level.
    Both parts are admittances at omega, the varactor's a Curve against the diffusion voltage.
    """

    def __init__(self, coupling, varactor, shunt=0j):
        coupling = complex(coupling)
        shunt = complex(shunt)
        if not np.isfinite(coupling) or coupling.imag <= 0:
            raise ModelError(f"coupling admittance of {coupling:.3g} S is not a capacitor")
        # a fitted shunt may come out a hair below zero, but not by more than the fit resolves
        if not np.isfinite(shunt) or shunt.imag < -1e-3 * coupling.imag:
            raise ModelError(f"shunt admittance of {shunt:.3g} S at the source is not a capacitor")
        capacitance = varactor.admittance.imag / varactor.omega
        if np.any(capacitance <= 0):
            raise ModelError("varactor capacitance must be positive")
        self.coupling = coupling
        self.shunt = shunt
        self.varactor = varactor
        self.coupling_capacitance = coupling.imag / varactor.omega

        # source voltage against diffusion voltage, up to a constant
        steps = np.diff(varactor.voltage) * (capacitance[1:] + capacitance[:-1]) / 2
        charge = np.concatenate([[0.0], np.cumsum(steps)])
        self.source_voltage = varactor.voltage + charge / self.coupling_capacitance

    @classmethod
    def from_measurement(cls, voltage, admittance, ratio, omega):
        """From the admittance at the source and the diffusion's swing over the source's.

        The source sees its own wiring (shunt) beside the MIM, so admittance = shunt + coupling
        (1 - ratio). Both are linear, so one pair must fit every diffusion level.
        """
        voltage = _axis(voltage, "varactor voltage")
        admittance = _finite(admittance, voltage.shape, "branch admittance")
        ratio = _finite(ratio, voltage.shape, "diffusion swing ratio")
        if np.any(np.abs(ratio) <= 0) or np.any(np.abs(ratio) >= 1):
            raise ModelError("the diffusion must swing less than the source")
        terms = np.column_stack([np.ones_like(ratio), 1 - ratio])
        (shunt, coupling), *_ = np.linalg.lstsq(terms, admittance, rcond=None)
        misfit = np.abs(terms @ np.array([shunt, coupling]) - admittance)
        if np.max(misfit) > 0.01 * np.max(np.abs(admittance)):
            raise ModelError("no fixed MIM and source wiring fit the branch at every diffusion level")
        varactor = coupling * (1 - ratio) / ratio
        return cls(coupling, Curve(voltage, varactor, omega), shunt)

    def ratio(self, diffusion):
        return divider_ratio(self.coupling_capacitance, self.varactor.capacitance(diffusion))

    def capacitance(self, diffusion):
        """Instantaneous capacitance seen from the source, the wiring and series(Ccouple, Cvaractor)."""
        return (self.shunt.imag / self.varactor.omega
                + series(self.coupling_capacitance, self.varactor.capacitance(diffusion)))

    def diffusion_swing(self, level, source_amplitude, iterations=50, tolerance=1e-9):
        """Fundamental amplitude at the diffusion, through the MIM and the averaged varactor."""
        swing = source_amplitude
        for _ in range(iterations):
            averaged = self.varactor.average(level, swing)
            updated = source_amplitude * abs(divider_ratio(self.coupling, averaged))
            if abs(updated - swing) <= tolerance:
                return updated
            swing = updated
        raise ModelError("diffusion swing did not settle")

    def average(self, level, source_amplitude):
        """Fundamental admittance of the branch at the source, the diffusion swinging about level."""
        swing = self.diffusion_swing(level, source_amplitude)
        return self.shunt + series(self.coupling, self.varactor.average(level, swing))

    def diffusion(self, level, source_wave, iterations=30, tolerance=1e-12):
        """Diffusion waveform from source = diffusion + charge / Ccouple, its mean held at level."""
        source_wave = np.asarray(source_wave, dtype=float)
        offset = np.interp(level, self.varactor.voltage, self.source_voltage) - np.mean(source_wave)
        for _ in range(iterations):
            drive = source_wave + offset
            if drive.min() < self.source_voltage[0] or drive.max() > self.source_voltage[-1]:
                raise ModelError(f"the diffusion about {level:.3f} V leaves the simulated "
                                 f"{self.varactor.voltage[0]:.3f} to {self.varactor.voltage[-1]:.3f} V")
            diffusion = np.interp(drive, self.source_voltage, self.varactor.voltage)
            error = np.mean(diffusion) - level
            if abs(error) < tolerance:
                return diffusion
            offset -= error / np.mean(self.ratio(diffusion))
        raise ModelError("diffusion level did not settle")


# TANK

def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
             "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
    match = re.fullmatch(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?",
                         text.lower())
    if not match:
        raise ModelError(f"not a SPICE number: {text}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


@dataclass
class Tank:
    lb: float
    rb: float
    le: float
    r_le: float

    @classmethod
    def from_coils(cls, lb, le, q, q_frequency):
        """Coils with R = 2 pi fq L / Q."""
        return cls(lb, TWO_PI * q_frequency * lb / q, le, TWO_PI * q_frequency * le / q)

    @classmethod
    def from_netlist(cls, path):
        names = ("lb_henry", "le_henry", "coil_q", "coil_fq")
        found = {}
        with open(path) as handle:
            for line in handle:
                if line.lower().startswith(".param"):
                    for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
                        if name.lower() in names:
                            found[name.lower()] = spice_number(value)
        missing = [name for name in names if name not in found]
        if missing:
            raise ModelError(f"{path} does not set {', '.join(missing)}")
        return cls.from_coils(*(found[name] for name in names))

    def coil(self, omega):
        return self.rb + 1j * omega * self.lb


class Network:
    """The linear tank around the core, per side: gate coils, source coils on the tail, bank.

    Each part is an impedance against frequency in the differential (dm) and common (cm) mode.
    The odd harmonics of the balanced core are differential and the even ones common mode.
    """

    def __init__(self, frequency, gate, coil, bank):
        self.frequency = _axis(frequency, "network frequency")
        self.impedance = {}
        for name, table in (("gate", gate), ("coil", coil), ("bank", bank)):
            for mode in ("dm", "cm"):
                if mode not in table:
                    raise ModelError(f"{name} has no {mode} impedance")
                self.impedance[name, mode] = _finite(table[mode], self.frequency.shape,
                                                     f"{name} {mode} impedance")

    def admittance(self, name, hz, harmonic=1):
        mode = "dm" if harmonic % 2 else "cm"
        hz = harmonic * hz
        if not self.frequency[0] <= hz <= self.frequency[-1]:
            raise ModelError(f"{hz:.4g} Hz lies outside the network sweep")
        table = self.impedance[name, mode]
        position = np.log(hz)
        axis = np.log(self.frequency)
        return 1 / (np.interp(position, axis, table.real) + 1j * np.interp(position, axis, table.imag))

    def gate(self, hz, harmonic=1):
        return self.admittance("gate", hz, harmonic)

    def source(self, hz, harmonic=1):
        return self.admittance("coil", hz, harmonic) + self.admittance("bank", hz, harmonic)


@dataclass
class Blocks:
    core: CoreGrid
    varactor: VaractorBranch     # per side at the tuning voltage
    buffer: Curve                # at one gate against the differential gate voltage
    network: Network
    gate_bias: float
    side_current: float
    rest_source: float           # source level at the resting operating point
    varactor_level: float        # diffusion level, VVAR at the resting operating point

    @property
    def bank(self):
        return self.network.admittance("bank", self.core.omega / TWO_PI)


# HALF CIRCUIT

@dataclass
class HalfCircuit:
    """One half of the balanced core as conductances and capacitances.

    Under a large swing the averaged elements take a small imaginary part, which carries the
    phase between gate and source swing into the same equations.
    """
    c1: complex
    g1: complex
    gm: complex
    cm: complex          # transcapacitance, the charge share of the controlled source
    c_gate: complex
    g_gate: complex
    c2: complex
    g2: complex

    def transadmittance(self, omega):
        return self.gm + 1j * omega * self.cm

    def y2(self, omega, tank, with_le=True):
        le = tank.le if with_le else None
        return source_admittance(omega, self.c2, self.g2, le, tank.r_le)

    def gate(self, omega, tank, with_le=True):
        y_gate = self.g_gate + 1j * omega * self.c_gate
        return gate_impedance(omega, self.c1, self.y2(omega, tank, with_le),
                              self.transadmittance(omega), y_gate, self.g1)

    def source_to_gate(self, omega, tank):
        return source_to_gate(omega, self.c1, self.y2(omega, tank), self.transadmittance(omega),
                              self.g1)

    def loop(self, omega, tank, with_le=True):
        return tank.coil(omega) + self.gate(omega, tank, with_le)

    def resonance(self, tank, with_le=True):
        le = tank.le if with_le else None
        guess = colpitts_frequency(tank.lb, self.c1.real, self.c2.real, le, self.c_gate.real)
        return loop_resonance(lambda omega: self.loop(omega, tank, with_le), guess)


def half_circuit(blocks, gate_amplitude, source_phasor, source_bias, core_loss=True):
    """Elements of a half at a gate amplitude and source phasor, averaged over the cycle.

    Without core_loss the core transistors keep their charge but conduct nothing, which leaves
    the passive loss of the tank.
    """
    conductance, capacitance = blocks.core.average(blocks.gate_bias, source_bias,
                                                   gate_amplitude, source_phasor)
    if not core_loss:
        conductance = np.zeros_like(conductance)
    buffer = blocks.buffer.average(0.0, 2 * gate_amplitude)
    varactor = blocks.varactor.average(blocks.varactor_level, abs(source_phasor))
    source = blocks.bank + varactor
    omega = blocks.core.omega
    return HalfCircuit(
        c1=-capacitance[0, 1],
        g1=-conductance[0, 1],
        gm=conductance[0, 1] - conductance[1, 0],
        cm=capacitance[0, 1] - capacitance[1, 0],
        c_gate=capacitance[0, 0] + capacitance[0, 1] + buffer.imag / omega,
        g_gate=conductance[0, 0] + conductance[0, 1] + buffer.real,
        c2=capacitance[1, 1] + capacitance[1, 0] + source.imag / omega,
        g2=conductance[1, 1] + conductance[1, 0] + source.real,
    )


# FUNDAMENTAL ONLY

@dataclass
class State:
    gate_amplitude: float
    source_phasor: complex
    source_bias: float
    frequency: float
    net_resistance: float
    half: HalfCircuit


def running_state(blocks, tank, gate_amplitude, iterations=60, tolerance=1e-5):
    """Source swing, source level and carrier that agree with one another at a gate amplitude."""
    source_phasor = 0.5 * gate_amplitude
    for _ in range(iterations):
        level = blocks.core.source_bias(blocks.gate_bias, gate_amplitude, source_phasor,
                                        blocks.side_current)
        half = half_circuit(blocks, gate_amplitude, source_phasor, level)
        carrier = half.resonance(tank)
        omega = TWO_PI * carrier
        updated = half.source_to_gate(omega, tank) * gate_amplitude
        if abs(updated - source_phasor) <= tolerance * max(gate_amplitude, 1e-3):
            return State(gate_amplitude, updated, level, carrier,
                         half.loop(omega, tank).real, half)
        # the source level reacts strongly to the swing's phase, so step halfway
        source_phasor = (source_phasor + updated) / 2
    raise ModelError(f"source swing did not settle at a gate amplitude of {gate_amplitude:.3f} V")


def resting_state(blocks, tank):
    half = half_circuit(blocks, 0.0, 0j, blocks.rest_source)
    carrier = half.resonance(tank)
    return State(0.0, 0j, blocks.rest_source, carrier, half.loop(TWO_PI * carrier, tank).real,
                 half)


def fundamental_state(blocks, tank, step=0.2, iterations=16):
    """Gate amplitude at which the averaged negative resistance just cancels the loss."""
    headroom = min(blocks.gate_bias - blocks.core.gate[0], blocks.core.gate[-1] - blocks.gate_bias,
                   blocks.buffer.voltage[-1] / 2, -blocks.buffer.voltage[0] / 2)
    low = 0.01
    if running_state(blocks, tank, low).net_resistance >= 0:
        raise ModelError("no negative resistance at small amplitude")

    # bracket
    for _ in range(math.ceil(headroom / step)):
        high = min(low + step, 0.95 * headroom)
        if running_state(blocks, tank, high).net_resistance >= 0:
            break
        low = high
    else:
        raise ModelError("the amplitude grows past the simulated gate sweep")

    # bisect
    for _ in range(iterations):
        middle = (low + high) / 2
        if running_state(blocks, tank, middle).net_resistance < 0:
            low = middle
        else:
            high = middle
    return running_state(blocks, tank, (low + high) / 2)


# HARMONIC BALANCE

@dataclass
class Balance:
    frequency: float
    source_bias: float
    gate: np.ndarray     # phasors of harmonics 1..K at the gate, the first real
    source: np.ndarray   # phasors of harmonics 1..K at the source
    residual: float

    @property
    def gate_amplitude(self):
        return float(self.gate[0].real)


def _pairs(phasors):
    phasors = np.asarray(phasors, dtype=complex)
    return np.column_stack([phasors.real, phasors.imag]).ravel()


def _phasors(pairs):
    pairs = np.asarray(pairs, dtype=float).reshape(-1, 2)
    return pairs[:, 0] + 1j * pairs[:, 1]


class HarmonicBalance:
    """Steady state of one core half with its harmonics, solved by Newton steps.

    The core, varactor and buffer act in time through their tables (current from the drain
    table, charge as C dv/dt), and the linear tank acts on each harmonic in its own mode.
    """

    def __init__(self, blocks, harmonics=8, samples=128):
        self.blocks = blocks
        self.orders = np.arange(1, harmonics + 1)
        theta = TWO_PI * np.arange(samples) / samples
        self.basis = np.exp(1j * np.outer(self.orders, theta))
        self.odd = self.orders % 2 == 1

    def pack(self, gate, source, source_bias, carrier):
        return np.concatenate([[gate[0].real], _pairs(gate[1:]), _pairs(source),
                               [source_bias, carrier / 1e9]])

    def unpack(self, unknowns):
        count = self.orders.size
        gate = np.concatenate([[unknowns[0]], _phasors(unknowns[1:2 * count - 1])])
        source = _phasors(unknowns[2 * count - 1:4 * count - 1])
        return gate, source, unknowns[-2], unknowns[-1] * 1e9

    def wave(self, phasors):
        return np.real(phasors @ self.basis)

    def slope(self, phasors, omega):
        return np.real((1j * omega * self.orders * phasors) @ self.basis)

    def harmonics(self, wave):
        return 2 * (self.basis.conj() @ wave) / wave.size

    def residual(self, unknowns):
        """Current left over at every harmonic of gate and source, and in the DC balance, in mA."""
        blocks, core = self.blocks, self.blocks.core
        gate, source, source_bias, carrier = self.unpack(unknowns)
        omega = TWO_PI * carrier

        gate_wave = blocks.gate_bias + self.wave(gate)
        source_wave = source_bias + self.wave(source)
        gate_slope = self.slope(gate, omega)
        source_slope = self.slope(source, omega)
        differential = np.where(self.odd, gate, 0)

        capacitance = [core.at(table, gate_wave, source_wave).imag / core.omega
                       for table in core.y]
        drain = core.at(core.drain, gate_wave, source_wave)
        diffusion = blocks.varactor.diffusion(blocks.varactor_level, source_wave)
        varactor = blocks.varactor.capacitance(diffusion)
        buffer = blocks.buffer.capacitance(2 * self.wave(differential))

        gate_current = (capacitance[0] * gate_slope + capacitance[1] * source_slope
                        + buffer * self.slope(differential, omega))
        source_current = (-drain + capacitance[2] * gate_slope + capacitance[3] * source_slope
                          + varactor * source_slope)

        gate_load = np.array([blocks.network.gate(carrier, k) for k in self.orders])
        source_load = np.array([blocks.network.source(carrier, k) for k in self.orders])
        gate_error = self.harmonics(gate_current) + gate_load * gate
        source_error = self.harmonics(source_current) + source_load * source
        dc_error = np.mean(drain) - blocks.side_current
        return 1e3 * np.concatenate([_pairs(gate_error), _pairs(source_error), [dc_error]])

    def solve(self, state, iterations=40, tolerance=1e-6):
        gate = np.zeros(self.orders.size, dtype=complex)
        source = np.zeros(self.orders.size, dtype=complex)
        gate[0], source[0] = state.gate_amplitude, state.source_phasor
        unknowns = self.pack(gate, source, state.source_bias, state.frequency)
        step = 1e-6
        for _ in range(iterations):
            error = self.residual(unknowns)
            if np.max(np.abs(error)) < tolerance:
                gate, source, source_bias, carrier = self.unpack(unknowns)
                return Balance(carrier, source_bias, gate, source,
                               float(np.max(np.abs(error))) * 1e-3)
            jacobian = np.empty((error.size, unknowns.size))
            for index in range(unknowns.size):
                shifted = unknowns.copy()
                shifted[index] += step
                jacobian[:, index] = (self.residual(shifted) - error) / step
            change = np.linalg.solve(jacobian, -error)
            # steps of at most 50 mV and 50 MHz keep the class-C current on its table
            largest = np.max(np.abs(change))
            if largest > 0.05:
                change *= 0.05 / largest
            unknowns = unknowns + change
        raise ModelError("harmonic balance did not converge")


# FIGURES

@dataclass
class Startup:
    frequency: float
    ratio: float
    ratio_without_le: float
    rate: float
    start_amplitude: float
    settling_time: float


def startup(blocks, tank, temperature, final_amplitude):
    """Small-signal growth at the resting bias, from thermal noise to the final amplitude."""
    rest = resting_state(blocks, tank)
    half = rest.half

    omega = TWO_PI * rest.frequency
    ratio = resistance_ratio(half.gate(omega, tank), tank.rb)
    step = 1e-4 * omega
    slope = (half.loop(omega + step, tank).imag - half.loop(omega - step, tank).imag) / (2 * step)
    rate = growth_rate(rest.net_resistance, slope)

    omega_nole = TWO_PI * half.resonance(tank, with_le=False)
    ratio_nole = resistance_ratio(half.gate(omega_nole, tank, with_le=False), tank.rb)

    start = thermal_amplitude(1 / (omega ** 2 * tank.lb), temperature)
    return Startup(rest.frequency, ratio, ratio_nole, rate, start,
                   settling_time(rate, start, final_amplitude))


@dataclass
class Resonator:
    q: float
    power: float
    loss: float


def resonator(blocks, tank, balance):
    """Q and carrier power of a half, from the passive series loss of the gate loop."""
    half = half_circuit(blocks, balance.gate_amplitude, balance.source[0], balance.source_bias,
                        core_loss=False)
    omega = TWO_PI * balance.frequency
    loss = tank.rb + half.gate(omega, tank).real
    power = balance.gate_amplitude ** 2 * loss / (2 * abs(tank.coil(omega)) ** 2)
    return Resonator(omega * tank.lb / loss, power, loss)


def noise_factor(frequency, noise_voltage, gate_impedance_dm, carrier, tank, loss, temperature):
    """Gate noise of the core and coil over the thermal noise of the whole loop loss.

    The core's noise is the differential output of .noise at the resting bias with the gate
    coil removed. ngspice has no periodic noise, so this is an estimate for the running core.
    """
    frequency = _axis(frequency, "noise frequency")
    noise_voltage = _finite(noise_voltage, frequency.shape, "noise voltage")
    gate_impedance_dm = _finite(gate_impedance_dm, frequency.shape, "gate impedance")
    if not frequency[0] <= carrier <= frequency[-1]:
        raise ModelError("the carrier lies outside the noise sweep")
    # two independent side currents make the differential noise
    current_density = noise_voltage ** 2 / (2 * np.abs(gate_impedance_dm) ** 2)
    core = float(np.interp(carrier, frequency, current_density))
    coil = abs(tank.coil(TWO_PI * carrier)) ** 2
    return (core * coil / (4 * BOLTZMANN * temperature) + tank.rb) / loss
