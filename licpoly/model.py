"""Filter model of errors and noise"""

import math
from dataclasses import dataclass, field

import numpy as np

from licpoly import measure

BOLTZMANN = 1.380649e-23
SECTIONS = (1, 2, 3)
PATHS = ("i", "q")
SIDES = (("p", "n"), ("n", "p"))
MODES = (0, 1)
SUFFIX = {0: "1m", 1: "2m"}
IF_HZ = {0: 1.0e6, 1: 2.0e6}
NOISE_BAND_HZ = (0.5e6, 1.5e6)
YIELD_LIMIT_DB = 30.0

# Resistors of the design at the typical corner
# Every one is rppd and follows the unit rppd's corner, except the bench's 1 kohm
# source resistors, which stand in for the mixer-TIA and do not move.
DESIGN_OHMS = {"input": 11.5e3, "ladder": 100e3, "cross1": 50e3, "cross2": 25e3, "cross3": 50e3,
               "isolation": 1e3}
SOURCE_OHMS = 1e3
UNIT_OHMS = DESIGN_OHMS["ladder"]

# Capacitors outside the banks
# The sampling load is 2 pF of cmim with 50 fF of wire. Each virtual ground carries
# its section's extracted wiring and the estimate between the sections that
# spice/licpoly.sp gives, both read by licpoly/blocks.py into Filter.wire_farads.
LOAD_FARADS = 2.05e-12


def fit_band(mode):
    """Return the band over which an OTA's A(s) is fitted: two octaves either side of the IF."""
    return IF_HZ[mode] / 4, IF_HZ[mode] * 4


class ModelError(ValueError):
    """Block figures from which no model can be built."""


def _number(name, value):
    try:
        return float(value)
    except (TypeError, ValueError) as error:
        raise ModelError(f"{name} must be a number, got {value!r}") from error


def _finite_number(name, value):
    number = _number(name, value)
    if not math.isfinite(number):
        raise ModelError(f"{name} must be finite, got {value!r}")
    return number


def _positive(name, value, allow_infinite=False):
    number = _number(name, value)
    if math.isnan(number) or (math.isinf(number) and not allow_infinite) or number <= 0:
        raise ModelError(f"{name} must be positive and finite, got {value!r}")
    return number


def _not_negative(name, value):
    number = _finite_number(name, value)
    if number < 0:
        raise ModelError(f"{name} must not be negative, got {value!r}")
    return number


# Blocks

@dataclass(frozen=True)
class Ota:
    """A(s) = A0 / ((1 + s/p1)(1 + s/p2)), with p1 set by A0, the unity-gain frequency and p2."""
    gain: float
    unity_hz: float
    second_pole_hz: float
    input_farads: float = 0.0
    noise_hz: tuple = ()
    noise_density: tuple = ()

    def __post_init__(self):
        gain = _positive("OTA gain", self.gain, allow_infinite=True)
        unity = _positive("OTA unity-gain frequency", self.unity_hz, allow_infinite=True)
        second = _positive("OTA second pole", self.second_pole_hz, allow_infinite=True)
        _not_negative("OTA input capacitance", self.input_farads)
        if math.isfinite(gain) and gain <= 1:
            raise ModelError(f"OTA gain must exceed 1, got {gain!r}")
        if math.isfinite(gain) and math.isfinite(second) and gain / math.hypot(1, unity / second) <= 1:
            raise ModelError("the OTA's second pole leaves it no unity-gain crossing")

        # Check the noise table
        freq = np.asarray(self.noise_hz, dtype=float)
        density = np.asarray(self.noise_density, dtype=float)
        if freq.shape != density.shape or freq.ndim != 1:
            raise ModelError("OTA noise frequencies and densities must be two lists of one length")
        if freq.size and (not np.all(np.isfinite(freq)) or not np.all(np.isfinite(density))
                          or np.any(freq <= 0) or np.any(density < 0) or np.any(np.diff(freq) <= 0)):
            raise ModelError("OTA noise table must hold rising positive frequencies and finite densities")

    @property
    def ideal(self):
        return math.isinf(self.gain)

    @property
    def first_pole_hz(self):
        if self.ideal:
            return math.inf
        slope = self.gain ** 2 / (1 + (self.unity_hz / self.second_pole_hz) ** 2) - 1
        return self.unity_hz / math.sqrt(slope)

    def inverse_gain(self, freq):
        """Return 1/A(j 2 pi f), which is zero for an ideal OTA."""
        freq = np.asarray(freq, dtype=float)
        if self.ideal:
            return np.zeros(freq.shape, dtype=complex)
        s = 2j * np.pi * freq
        return (1 + s / (2 * np.pi * self.first_pole_hz)) * (1 + s / (2 * np.pi * self.second_pole_hz)) / self.gain

    def density(self, freq):
        """Return the input-referred differential noise density in V/sqrt(Hz), log-log interpolated."""
        freq = np.asarray(freq, dtype=float)
        if len(self.noise_hz) == 0:
            return np.zeros(freq.shape)
        table_freq = np.log(np.asarray(self.noise_hz, dtype=float))
        table_density = np.log(np.maximum(np.asarray(self.noise_density, dtype=float), 1e-30))
        if freq.min() < self.noise_hz[0] * (1 - 1e-9) or freq.max() > self.noise_hz[-1] * (1 + 1e-9):
            raise ModelError(f"OTA noise table covers {self.noise_hz[0]:g} to {self.noise_hz[-1]:g} Hz, "
                             f"asked for {freq.min():g} to {freq.max():g} Hz")
        return np.exp(np.interp(np.log(freq), table_freq, table_density))


IDEAL_OTA = Ota(gain=math.inf, unity_hz=math.inf, second_pole_hz=math.inf)


@dataclass(frozen=True)
class Bank:
    """One side's capacitor bank: C in series with the lead and switch resistance, Cp at the virtual ground."""
    farads: float
    series_ohms: float = 0.0
    shunt_farads: float = 0.0

    def __post_init__(self):
        _positive("bank capacitance", self.farads)
        _not_negative("bank series resistance", self.series_ohms)
        _not_negative("bank shunt capacitance", self.shunt_farads)


@dataclass(frozen=True)
class Filter:
    """The filter in one mode: three sections of blocks, the resistor corner and the loads."""
    if_hz: float
    otas: dict
    banks: dict
    wire_farads: dict = field(default_factory=dict)
    resistor_scale: float = 1.0
    load_farads: float = LOAD_FARADS
    temperature_c: float = 27.0
    ohms: dict = field(default_factory=lambda: dict(DESIGN_OHMS))
    source_ohms: float = SOURCE_OHMS

    def __post_init__(self):
        _positive("IF", self.if_hz)
        _positive("resistor scale", self.resistor_scale)
        _not_negative("load capacitance", self.load_farads)
        for section in SECTIONS:
            if not isinstance(self.otas.get(section), Ota):
                raise ModelError(f"section {section} has no OTA")
            if not isinstance(self.banks.get(section), Bank):
                raise ModelError(f"section {section} has no bank")
        for name in DESIGN_OHMS:
            _positive(f"resistor {name}", self.ohms.get(name))
        for node, farads in self.wire_farads.items():
            _not_negative(f"wire capacitance at {node}", farads)


def prototype(mode=0, ota=IDEAL_OTA):
    """Return the design's prototype values: the Butterworth ladder shifted to the IF.

    C_k = g_k / (w_c R) with w_c = 2 pi BW/2, and RIF_k = 1/(w_IF C_k).
    """
    if_hz = IF_HZ[mode]
    cutoff = 2 * np.pi * if_hz / 2
    prototype_g = {1: 1.0, 2: 2.0, 3: 1.0}
    banks = {section: Bank(farads=g / (cutoff * DESIGN_OHMS["ladder"])) for section, g in prototype_g.items()}
    return Filter(if_hz=if_hz, otas={section: ota for section in SECTIONS}, banks=banks, load_farads=0.0)


# Netlist

@dataclass(frozen=True)
class Netlist:
    resistors: list
    banks: list
    otas: list
    grounded: list
    sources: tuple


def netlist(design, factors=None):
    """List every element of the filter with its nodes, as spice/licpoly.sp and the sections wire it.

    factors maps an element's name to a multiplier (a number or one value per draw).
    """
    factors = factors or {}
    scale = design.resistor_scale

    def factor(name):
        return factors.get(name, 1.0)

    def rppd(name, kind):
        return design.ohms[kind] * scale * factor(name)

    resistors = []
    for path in PATHS:
        for side, other in SIDES:
            tag = f"{path}{side}"

            # Drive through the source and input resistors
            resistors.append((f"source_{tag}", f"s{tag}", f"in{tag}", design.source_ohms * factor(f"source_{tag}")))
            resistors.append((f"input_{tag}", f"in{tag}", f"vg1{path}{other}", rppd(f"input_{tag}", "input")))

            # Close the ladder
            # An integrator inverts, so a feedback resistor lands on the opposite side
            # and a forward resistor on the same side.
            resistors.append((f"t1_{tag}", f"x1{tag}", f"vg1{path}{other}", rppd(f"t1_{tag}", "ladder")))
            resistors.append((f"r21_{tag}", f"x2{tag}", f"vg1{path}{other}", rppd(f"r21_{tag}", "ladder")))
            resistors.append((f"r12_{tag}", f"x1{tag}", f"vg2{path}{side}", rppd(f"r12_{tag}", "ladder")))
            resistors.append((f"r32_{tag}", f"x3{tag}", f"vg2{path}{other}", rppd(f"r32_{tag}", "ladder")))
            resistors.append((f"r23_{tag}", f"x2{tag}", f"vg3{path}{side}", rppd(f"r23_{tag}", "ladder")))
            resistors.append((f"t3_{tag}", f"x3{tag}", f"vg3{path}{other}", rppd(f"t3_{tag}", "ladder")))
            resistors.append((f"iso_{tag}", f"x3{tag}", f"out{tag}", rppd(f"iso_{tag}", "isolation")))

    # Couple Q into I straight and I into Q crossed
    for section in SECTIONS:
        kind = f"cross{section}"
        for side, other in SIDES:
            resistors.append((f"if{section}_q{side}", f"x{section}q{side}", f"vg{section}i{other}",
                              rppd(f"if{section}_q{side}", kind)))
            resistors.append((f"if{section}_i{side}", f"x{section}i{side}", f"vg{section}q{side}",
                              rppd(f"if{section}_i{side}", kind)))

    # Place the banks and OTAs
    banks, otas, grounded = [], [], []
    for section in SECTIONS:
        bank = design.banks[section]
        ota = design.otas[section]
        for path in PATHS:
            for side, other in SIDES:
                name = f"bank{section}_{path}{side}"
                banks.append((name, f"vg{section}{path}{other}", f"x{section}{path}{side}",
                              bank.farads * factor(name), bank.series_ohms))
                node = f"vg{section}{path}{side}"
                wire = design.wire_farads.get(node, 0.0)
                grounded.append((node, bank.shunt_farads + ota.input_farads + wire))
            otas.append((f"ota{section}_{path}", ota, f"vg{section}{path}p", f"vg{section}{path}n",
                         f"x{section}{path}p", f"x{section}{path}n", factor(f"ota{section}_{path}")))
    for path in PATHS:
        for side, _ in SIDES:
            grounded.append((f"out{path}{side}", design.load_farads))
    sources = tuple(f"s{path}{side}" for path in PATHS for side, _ in SIDES)
    return Netlist(resistors, banks, otas, grounded, sources)


# Nodal solution

class _System:
    """Nodal equations Y V = J at every frequency and draw, with the OTA outputs' rows as constraints."""

    def __init__(self, design, freq, factors=None):
        self.design = design
        self.freq = np.atleast_1d(np.asarray(freq, dtype=float))
        self.net = netlist(design, factors)
        nodes = sorted({node for element in self.net.resistors for node in element[1:3]} |
                       {node for element in self.net.banks for node in element[1:3]} |
                       {node for node, _ in self.net.grounded})
        self.index = {node: number for number, node in enumerate(nodes)}
        self.draws = self._draws()
        size = len(nodes)
        s = 2j * np.pi * self.freq[None, :]
        matrix = np.zeros((self.draws, self.freq.size, size, size), dtype=complex)

        def stamp(a, b, admittance):
            admittance = np.broadcast_to(admittance, (self.draws, self.freq.size))
            i, j = self.index[a], self.index[b]
            matrix[:, :, i, i] += admittance
            matrix[:, :, j, j] += admittance
            matrix[:, :, i, j] -= admittance
            matrix[:, :, j, i] -= admittance

        # Stamp resistors, banks and grounded capacitors
        for _, a, b, ohms in self.net.resistors:
            stamp(a, b, 1 / self._column(ohms))
        for _, a, b, farads, series in self.net.banks:
            stamp(a, b, 1 / (series + 1 / (s * self._column(farads))))
        for node, farads in self.net.grounded:
            i = self.index[node]
            matrix[:, :, i, i] += s * farads

        # Replace each OTA output's current balance by the amplifier's equations
        # Row outp holds (Vop - Von)/A - (Vip - Vin) = 0 and row outn holds Vop + Von = 0,
        # because the CMFB loops hold the output common mode at AC ground.
        self.constraint_rows = {}
        for name, ota, inp, inn, outp, outn, scale in self.net.otas:
            p, n = self.index[outp], self.index[outn]
            matrix[:, :, p, :] = 0
            matrix[:, :, n, :] = 0
            inverse = ota.inverse_gain(self.freq)[None, :] / self._column(scale)
            matrix[:, :, p, p] = inverse
            matrix[:, :, p, n] = -inverse
            matrix[:, :, p, self.index[inp]] = -1
            matrix[:, :, p, self.index[inn]] = 1
            matrix[:, :, n, p] = 1
            matrix[:, :, n, n] = 1
            self.constraint_rows[name] = p

        # Split off the driven source nodes
        self.known = [self.index[node] for node in self.net.sources]
        self.unknown = [i for i in range(size) if i not in self.known]
        self.position = {i: k for k, i in enumerate(self.unknown)}
        self.solved = matrix[:, :, self.unknown][:, :, :, self.unknown]
        self.coupling = matrix[:, :, self.unknown][:, :, :, self.known]
        self.balance_rows = set(self.unknown) - set(self.constraint_rows.values()) - \
            {self.index[outn] for *_, outn, _ in self.net.otas}

    def _draws(self):
        counts = set()
        values = [ohms for *_, ohms in self.net.resistors] + [farads for *_, farads, _ in self.net.banks] + \
            [scale for *_, scale in self.net.otas]
        for value in values:
            size = np.size(value)
            if size != 1:
                counts.add(size)
        if len(counts) > 1:
            raise ModelError(f"element draws differ in count: {sorted(counts)}")
        return counts.pop() if counts else 1

    def _column(self, value):
        return np.reshape(np.asarray(value, dtype=float), (-1, 1)) * np.ones((self.draws, 1))

    def outputs(self, drive):
        """Solve for a source drive {node: volts} and return the I and Q differential outputs."""
        volts = np.array([drive.get(node, 0.0) for node in self.net.sources], dtype=complex)
        right = -self.coupling @ volts
        voltages = np.linalg.solve(self.solved, right[..., None])[..., 0]
        pick = {node: voltages[..., self.position[self.index[node]]] for node in ("outip", "outin", "outqp", "outqn")}
        return pick["outip"] - pick["outin"], pick["outqp"] - pick["outqn"]

    def output_transfers(self):
        """Return each noise source's transfer to the I output, by one adjoint solve.

        A current into a node counts only where that node's row is a current balance,
        because a source node or an OTA output absorbs it. An OTA's input noise enters
        its constraint row.
        """
        select = np.zeros(len(self.unknown), dtype=complex)
        select[self.position[self.index["outip"]]] = 1
        select[self.position[self.index["outin"]]] = -1
        adjoint = np.linalg.solve(np.swapaxes(self.solved, -1, -2), np.broadcast_to(select, self.solved.shape[:-1])[..., None])[..., 0]

        def into(node):
            i = self.index[node]
            if i not in self.balance_rows:
                return np.zeros(adjoint.shape[:-1], dtype=complex)
            return adjoint[..., self.position[i]]

        currents = {name: into(b) - into(a) for name, a, b, _ in self.net.resistors}
        voltages = {name: adjoint[..., self.position[row]] for name, row in self.constraint_rows.items()}
        return currents, voltages


DRIVE_I = {"sip": 0.5, "sin": -0.5}
DRIVE_Q = {"sqp": 0.5, "sqn": -0.5}


@dataclass(frozen=True)
class Response:
    freq: np.ndarray
    h_ii: np.ndarray
    h_iq: np.ndarray
    h_qi: np.ndarray
    h_qq: np.ndarray

    def passband(self):
        return measure.passband(self.freq, measure.plus_if_gain(self.h_ii, self.h_iq))

    def image_rejection(self, if_hz):
        return measure.image_rejection(self.freq, self.h_ii, self.h_iq, self.h_qi, self.h_qq, if_hz)


def response(design, freq):
    """Return the four transfer functions from the I and Q inputs to the I and Q outputs."""
    system = _System(design, freq)
    h_ii, h_qi = system.outputs(DRIVE_I)
    h_iq, h_qq = system.outputs(DRIVE_Q)
    return Response(system.freq, h_ii[0], h_iq[0], h_qi[0], h_qq[0])


def image_rejection_at_if(design, factors=None):
    """Return the image rejection at the IF in dB at the I and Q outputs, one value per draw.

    Gain at +IF (Q lags I) over gain at -IF (Q leads), as the benches measure it.
    """
    system = _System(design, [design.if_hz], factors)
    h_ii, h_qi = (value[:, 0] for value in system.outputs(DRIVE_I))
    h_iq, h_qq = (value[:, 0] for value in system.outputs(DRIVE_Q))
    i_db = 20 * np.log10(np.abs(h_ii - 1j * h_iq) / np.abs(h_ii + 1j * h_iq))
    q_db = 20 * np.log10(np.abs(h_qi - 1j * h_qq) / np.abs(h_qi + 1j * h_qq))
    return i_db, q_db


def noise_contributions(design, freq):
    """Return each element's noise power density at the I output in V^2/Hz.

    Every resistor carries 4kT/R across it, and each OTA its input noise density.
    """
    system = _System(design, freq)
    currents, voltages = system.output_transfers()
    kelvin = design.temperature_c + 273.15
    powers = {}
    for name, _, _, ohms in system.net.resistors:
        powers[name] = np.abs(currents[name][0]) ** 2 * 4 * BOLTZMANN * kelvin / float(ohms)
    for name, ota, *_ in system.net.otas:
        powers[name] = np.abs(voltages[name][0]) ** 2 * ota.density(system.freq) ** 2
    return powers


def output_noise(design, freq):
    """Return the noise density at the I output in V/sqrt(Hz)."""
    return np.sqrt(sum(noise_contributions(design, freq).values()))


def referred_noise(design, freq):
    """Return the input-referred noise per branch in Vrms over the noise band, as the noise bench refers it."""
    freq = np.asarray(freq, dtype=float)
    result = response(design, freq)
    return measure.referred_noise(freq, output_noise(design, freq), result.h_ii, result.h_iq, *NOISE_BAND_HZ)


def agreement_db(model_db, transistor_db):
    """Return how far the model's figure lies from the transistors', as a magnitude in dB."""
    model_db = _finite_number("model figure", model_db)
    transistor_db = _finite_number("transistor figure", transistor_db)
    return abs(model_db - transistor_db)


# Mismatch

@dataclass(frozen=True)
class Sigmas:
    """Relative standard deviations of one element of each kind, from the unit devices' mismatch run."""
    resistors: dict
    bank: float
    ota_gain: float
    ota_unity: float

    def __post_init__(self):
        for name in DESIGN_OHMS:
            _not_negative(f"sigma of resistor {name}", self.resistors.get(name))
        _not_negative("sigma of the bank", self.bank)
        _not_negative("sigma of the OTA gain", self.ota_gain)
        _not_negative("sigma of the OTA unity-gain frequency", self.ota_unity)


def draw_factors(design, sigmas, count, seed):
    """Draw a multiplier for every resistor, bank and OTA of the filter, count draws from a fixed seed.

    An OTA draw scales its whole A(s), which moves the gain and the unity-gain
    frequency together by the larger of their two sigmas.
    """
    if int(count) < 1:
        raise ModelError(f"draw count must be at least 1, got {count!r}")
    generator = np.random.default_rng(seed)
    net = netlist(design)
    factors = {}
    for name, *_ in net.resistors:
        kind = name.split("_")[0]
        sigma = 0.0 if kind == "source" else sigmas.resistors[RESISTOR_KIND[kind]]
        factors[name] = 1 + sigma * generator.standard_normal(count)
    for name, *_ in net.banks:
        factors[name] = 1 + sigmas.bank * generator.standard_normal(count)
    for name, *_ in net.otas:
        factors[name] = 1 + max(sigmas.ota_gain, sigmas.ota_unity) * generator.standard_normal(count)
    return factors


RESISTOR_KIND = {"input": "input", "t1": "ladder", "r21": "ladder", "r12": "ladder", "r32": "ladder",
                 "r23": "ladder", "t3": "ladder", "iso": "isolation", "if1": "cross1", "if2": "cross2",
                 "if3": "cross3"}


@dataclass(frozen=True)
class Yield:
    draws: int
    passed: int
    lowest_db: float
    median_db: float

    @property
    def percent(self):
        return 100.0 * self.passed / self.draws


def image_rejection_yield(design, sigmas, count, seed, limit_db=YIELD_LIMIT_DB):
    """Return the share of mismatch draws whose lower image rejection of the two outputs meets limit_db."""
    factors = draw_factors(design, sigmas, count, seed)
    i_db, q_db = image_rejection_at_if(design, factors)
    worst = np.minimum(i_db, q_db)
    if not np.all(np.isfinite(worst)):
        raise ModelError("a mismatch draw gave an image rejection that is not finite")
    return Yield(draws=int(count), passed=int(np.count_nonzero(worst >= limit_db)),
                 lowest_db=float(worst.min()), median_db=float(np.median(worst)))
