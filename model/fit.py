from dataclasses import dataclass, fields

import numpy as np

from rfmeas.reader import DataError, read_table

# Ports of the block bench, in the order of its portnum
G1, G2, S, D, IN, OUT, SHB, VDD = range(8)
Z0 = 50.0
CHOKE = 1e-6

# Band of the linear fits around 2.4 GHz
BAND = (1.0e9, 5.0e9)


@dataclass
class Admittance:
    """g + jwc + w^2 h: a conductance, a capacitance, and the rise of the conductance with
    frequency that a resistance in series with a capacitance gives."""
    g: float
    c: float
    h: float = 0.0

    def __call__(self, omega):
        return self.g + omega**2 * self.h + 1j * omega * self.c


@dataclass
class Series:
    """A resistance in series with a capacitance, as the damped decoupling is. Its admittance turns
    from capacitive to resistive within the band, which g + jwc + w^2 h does not follow."""
    r: float
    c: float

    def __call__(self, omega):
        return 1.0 / (self.r + 1.0 / (1j * omega * self.c))


def fit_series(frequency, y):
    """Least-squares r of the real part of the impedance, and c of its imaginary part."""
    chosen = in_band(frequency)
    omega, y = 2 * np.pi * frequency[chosen], y[chosen]
    if not np.all(np.isfinite(y)) or np.any(y == 0):
        raise DataError("admittance is not finite or is zero in the band")
    z = 1.0 / y
    inverse = -1.0 / omega
    elastance = np.sum(inverse * z.imag) / np.sum(inverse**2)
    if elastance <= 0:
        raise DataError("the group is not capacitive")
    return Series(float(np.mean(z.real)), float(1.0 / elastance))


# Entries of the eight-port admittance that the model uses: the core's six-port (SHB is the input
# shunt's switch, VDD the core's own supply pin) and the follower's two-port. The core and the
# follower meet only through the tank and the die's VDD.
CORE_PORTS = {"g1": G1, "g2": G2, "s": S, "d": D, "shb": SHB, "vdd": VDD}
ENTRIES = {f"{row}_{column}": (CORE_PORTS[row], CORE_PORTS[column]) for row in CORE_PORTS for column in CORE_PORTS}
ENTRIES |= {"in_in": (IN, IN), "in_out": (IN, OUT), "out_in": (OUT, IN), "out_out": (OUT, OUT)}


@dataclass
class Blocks:
    """Small-signal admittances of lna_core and lna_buffer at one corner and mode. y["d_g1"] is
    the current into D per volt on G1, so its real part is the transconductance of M1."""
    y: dict

    def __getitem__(self, name):
        return self.y[name]


@dataclass
class Passives:
    """Admittances of the top level's MIM and rsil groups at one corner, from their own run."""
    cin: Admittance
    cc2: Admittance
    cout: Admittance
    rd: Admittance
    rb1: Admittance
    rb2: Admittance
    decoupling: Series
    shunt: Series  # the input shunt's MIM and rppd, without the core's switch
    wire_scale: float  # the kit's wire load against its nominal value


def in_band(frequency):
    chosen = (frequency >= BAND[0]) & (frequency <= BAND[1])
    if chosen.sum() < 4:
        raise DataError(f"fewer than 4 points between {BAND[0]:g} and {BAND[1]:g} Hz")
    return chosen


def fit_admittance(frequency, y):
    """Least-squares g and h of the real part, and c of the imaginary part."""
    chosen = in_band(frequency)
    omega, y = 2 * np.pi * frequency[chosen], y[chosen]
    if not np.all(np.isfinite(y)):
        raise DataError("admittance is not finite in the band")
    scale = (omega / (2 * np.pi * 1e9))**2
    (g, h), *_ = np.linalg.lstsq(np.column_stack([np.ones_like(omega), scale]), y.real, rcond=None)
    return Admittance(float(g), float(np.sum(omega * y.imag) / np.sum(omega**2)), float(h) / (2 * np.pi * 1e9)**2)


def admittance_matrix(s):
    unit = np.eye(s.shape[-1])
    return (unit - s) @ np.linalg.inv(unit + s) / Z0


def read_sparameters(path, ports=8):
    table = read_table(path)
    table.expect_scale("frequency")
    s = np.zeros((len(table.scale), ports, ports), complex)
    for row in range(ports):
        for column in range(ports):
            s[:, row, column] = table.column(f"s_{row + 1}_{column + 1}", complex_valued=True)
    return table.scale, s


def without_chokes(frequency, y):
    """The bench's admittance less its 1 uH feeds: one on each of G1, G2, S, D and the core's VDD,
    and one between D and the buffer's input."""
    y = y.copy()
    choke = 1.0 / (2j * np.pi * frequency * CHOKE)
    for port in (G1, G2, S, D, D, IN, VDD):
        y[:, port, port] -= choke
    y[:, D, IN] += choke
    y[:, IN, D] += choke
    return y


def fit_blocks(frequency, y):
    """The block parameters from the eight-port admittance of the block bench."""
    y = without_chokes(frequency, y)
    return Blocks({name: fit_admittance(frequency, y[:, row, column]) for name, (row, column) in ENTRIES.items()})


def read_blocks(path):
    frequency, s = read_sparameters(path)
    return fit_blocks(frequency, admittance_matrix(s))


def read_passives(path):
    table = read_table(path)
    table.expect_scale("frequency")
    frequency = table.scale

    # A source's current flows into its positive node, so the group's admittance is its negative.
    def group(name):
        return fit_admittance(frequency, -table.column(f"i({name})", complex_valued=True))

    wire = group("vwire")
    decoupling = fit_series(frequency, -table.column("i(vdec)", complex_valued=True))
    shunt = fit_series(frequency, -table.column("i(vsh)", complex_valued=True))
    return Passives(cin=group("vcin"), cc2=group("vcc2"), cout=group("vcout"), rd=group("vrd"),
                    rb1=group("vrb1"), rb2=group("vrb2"), decoupling=decoupling, shunt=shunt,
                    wire_scale=wire.c / 100e-15)


@dataclass
class Polynomial:
    """Taylor coefficients of a DC transfer about its operating point, first to third order."""
    first: float
    second: float
    third: float


# Sweep of a gate against the held source in the polynomial bench
GATE_SPAN, ORDER = 0.1, 5


def fit_polynomial(x, y, span):
    """Least-squares polynomial of fifth order in the offset, kept to the third."""
    chosen = np.abs(x) <= span * (1 + 1e-9)
    if chosen.sum() < 2 * ORDER or x[chosen].min() > -0.9 * span or x[chosen].max() < 0.9 * span:
        raise DataError(f"the sweep does not cover +-{span:g} V about the operating point")
    coefficients = np.polynomial.polynomial.polyfit(x[chosen], y[chosen], ORDER)
    return Polynomial(*(float(value) for value in coefficients[1:4]))


def read_drain_polynomial(path):
    """The drain current drawn from D against one gate's offset. The held drain source's
    current is the negative of it."""
    table = read_table(path)
    table.expect_scale("v-sweep")
    return fit_polynomial(table.scale, -table.column("i(vd)"), GATE_SPAN)


def read_source_polynomial(path):
    """The current that the branch drives into S against its gate's offset, which the held
    source takes. In the gain step the twin of M3 feeds most of it from VDD, not from D."""
    table = read_table(path)
    table.expect_scale("v-sweep")
    return fit_polynomial(table.scale, table.column("i(vs)"), GATE_SPAN)


@dataclass
class Surface:
    """Taylor coefficients of a current against two voltages, terms[(i, j)] for x^i y^j, up to
    the third order together."""
    terms: dict

    def order(self, n, x, y):
        return sum((value * x**i * y**j for (i, j), value in self.terms.items() if i + j == n), np.zeros_like(x))


# The follower's Taylor coefficients come from a fifth-order fit within +-60 mV of its operating
# point on both voltages. Over +-0.3 V of gate-source voltage a fourth-order fit read the cubic
# term 37 % low, and the model's IIP3 in high gain 0.9 dB low.
SURFACE_SPAN, SURFACE_ORDER = 0.06, 5


def read_follower_surface(path, operating):
    """The follower's current into OUT, which flows on into the held output source, against its
    gate-source voltage and the voltage of OUT, both about the operating point."""
    table = read_table(path)
    source = table.column("v(out)") - operating.output
    gate = table.column("v(in)") - operating.drain - source
    current = table.column("i(vout)")
    chosen = (np.abs(source) <= SURFACE_SPAN * (1 + 1e-6)) & (np.abs(gate) <= SURFACE_SPAN * (1 + 1e-6))
    for name, values in (("source", source), ("gate-source", gate)):
        if values[chosen].min() > -0.9 * SURFACE_SPAN or values[chosen].max() < 0.9 * SURFACE_SPAN:
            raise DataError(f"{path}: the {name} offset does not cover +-{SURFACE_SPAN:g} V")
    exponents = [(i, j) for i in range(SURFACE_ORDER + 1) for j in range(SURFACE_ORDER + 1 - i)]
    if chosen.sum() < 2 * len(exponents):
        raise DataError(f"{path}: {chosen.sum()} points within +-{SURFACE_SPAN:g} V, too few for the surface")
    basis = np.column_stack([gate[chosen]**i * source[chosen]**j for i, j in exponents])
    coefficients, *_ = np.linalg.lstsq(basis, current[chosen], rcond=None)
    return Surface({key: float(value) for key, value in zip(exponents, coefficients) if 1 <= sum(key) <= 3})


@dataclass
class NoiseCurrent:
    """Short-circuit noise current density of a port against frequency, A^2/Hz."""
    frequency: np.ndarray
    density: np.ndarray

    def __call__(self, frequency):
        return np.interp(frequency, self.frequency, self.density)


SENSE = 0.1  # ohm, the noiseless sense resistors of the noise bench


def read_noise_current(path):
    table = read_table(path)
    table.expect_scale("frequency")
    volts = table.column("onoise_spectrum")
    if np.any(volts <= 0):
        raise DataError(f"{path}: noise spectrum not positive")
    return NoiseCurrent(table.scale, (volts / SENSE)**2)


@dataclass
class Operating:
    """Node voltages of the block bench at its operating point."""
    source: float
    drain: float
    output: float


def read_operating(path):
    table = read_table(path)
    return Operating(table.single("v(s)"), table.single("v(d)"), table.single("v(out)"))


def flatten(value):
    """A fitted object as nested dicts of numbers, for JSON and for interpolation."""
    if isinstance(value, (Admittance, Polynomial, Series)):
        return {field.name: float(getattr(value, field.name)) for field in fields(value)}
    if isinstance(value, NoiseCurrent):
        return {"frequency": value.frequency.tolist(), "density": value.density.tolist()}
    if isinstance(value, Blocks):
        return {name: flatten(entry) for name, entry in value.y.items()}
    if isinstance(value, Passives):
        return {field.name: flatten(getattr(value, field.name)) for field in fields(value)}
    if isinstance(value, Surface):
        return [[i, j, coefficient] for (i, j), coefficient in value.terms.items()]
    if isinstance(value, (int, float)):
        return float(value)
    raise TypeError(f"cannot flatten {type(value).__name__}")


def blocks_from(data):
    missing = set(ENTRIES) - set(data)
    if missing:
        raise DataError(f"block parameters lack {', '.join(sorted(missing))}")
    return Blocks({name: Admittance(**data[name]) for name in ENTRIES})


def passives_from(data):
    kinds = {"wire_scale": float, "decoupling": lambda values: Series(**values), "shunt": lambda values: Series(**values)}
    return Passives(**{field.name: kinds.get(field.name, lambda values: Admittance(**values))(data[field.name])
                       for field in fields(Passives)})


def surface_from(data):
    return Surface({(round(i), round(j)): float(value) for i, j, value in data})


def noise_from(data):
    return NoiseCurrent(np.array(data["frequency"]), np.array(data["density"]))
