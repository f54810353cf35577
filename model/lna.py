from dataclasses import dataclass

import numpy as np

RS = 50.0
F0 = 2.4e9
TNOM = 27.0

# COILS AND PADS
# The board's gate coil has a Q of 30, the spirals a Q of 10 at 2.4 GHz whose loss follows the
# top metal's 3900 ppm/K. Pads are 150 fF at RFIN and RFOUT.
LG, QG = 7.7e-9, 30.0
LS, LD, QSPIRAL, TC_SPIRAL = 1.35e-9, 13.5e-9, 10.0, 3.9e-3
RDC_PER_HENRY = 0.95e9
CPAD = 150e-15

# WIRE LOADS, NOMINAL
CW_RFIN, CW_G1, CW_G2, CW_S, CW_D, CW_RFOUT = 10e-15, 20e-15, 5e-15, 20e-15, 30e-15, 10e-15

# BOND WIRES, NOMINAL
# The package's wires that every bench carries. GNDRF's adds to Ls. VDD's makes the die's supply a
# node of its own, which the tank and the follower's drain share with the decoupling.
LSUP, LGND, RWIRE = 0.5e-9, 0.25e-9, 0.1


def coil(omega, inductance, q, temp=TNOM, tc=0.0):
    return 1j * omega * inductance + 2 * np.pi * F0 * inductance / q * (1 + tc * (temp - TNOM))


def spiral(omega, inductance, temp=TNOM):
    """The spiral model of cells/spiral.spice: its DC resistance in series, and the rest of the loss
    across an inductor that shorts it at DC, so that Q is 10 at 2.4 GHz. At the tones' spacing
    the coil is its DC resistance, not the loss at 2.4 GHz, which is 1.6 times larger."""
    scale = 1 + TC_SPIRAL * (temp - TNOM)
    omega_q = 2 * np.pi * F0
    rdc = RDC_PER_HENRY * inductance
    rskin = 2 * (omega_q * inductance / QSPIRAL - rdc)
    lskin = rskin / omega_q
    skin = 1.0 / (1.0 / (rskin * scale) + 1.0 / (1j * omega * lskin))
    return 1j * omega * (inductance - lskin / 2) + rdc * scale + skin


@dataclass
class Model:
    """The LNA at one corner, mode, supply and temperature: the fitted blocks, the passives, the
    Taylor coefficients of M1's current into S, of M2's drain current and of the follower's current,
    and the short-circuit noise currents of the core's drain and of the follower's output."""
    blocks: object
    passives: object
    branch1: object
    branch2: object
    follower: object
    drain_noise: object
    follower_noise: object
    temp: float


@dataclass
class Response:
    frequency: np.ndarray
    s21: np.ndarray
    s11: np.ndarray
    zin: np.ndarray            # at the port, gate coil included
    gate_gain: np.ndarray      # v(G1) - v(S) per volt of the open source
    gm_effective: np.ndarray   # drain current per volt of the open source
    tank: np.ndarray           # impedance at D
    follower_gain: np.ndarray  # v(RFOUT) / v(D)


# NODES OF THE NODAL MATRIX
RFIN, G1, G2, S, D, OUTB, VDD, SHB = range(8)
BOLTZMANN = 1.380649e-23
T0 = 290.0


def kelvin(temp):
    return temp + 273.15


def output(omega, passives):
    """Admittance of Cout into RFOUT's pad, wiring and 50 ohm, and the divider from OUTB to RFOUT."""
    y_rfout = 1.0 / RS + 1j * omega * (CPAD + passives.wire_scale * CW_RFOUT)
    y_cout = passives.cout(omega)
    return 1.0 / (1.0 / y_cout + 1.0 / y_rfout), y_cout / (y_cout + y_rfout)


# The core's ports as nodes of the matrix
CORE_NODES = {"g1": G1, "g2": G2, "s": S, "d": D, "shb": SHB, "vdd": VDD}


def nodes(omega, blocks, passives, temp):
    """Node admittance of RFIN, G1, G2, S, D, OUTB, the die's VDD and SHB, one row per node: the
    core's six-port, the source's Norton admittance on RFIN, the drain tank from D to VDD, the
    follower between D and OUTB with the output on OUTB, the decoupling and the bond wire on VDD,
    and the input shunt from G1 to the core's switch at SHB. The follower's drain current, its
    transconductance times its gate-source voltage, is drawn from VDD."""
    y = {name: entry(omega) for name, entry in blocks.y.items()}
    wire = passives.wire_scale
    y_source = 1.0 / (RS + coil(omega, LG, QG))
    y_ls = 1.0 / (spiral(omega, LS, temp) + 1j * omega * LGND + RWIRE)
    y_tank = 1.0 / spiral(omega, LD, temp) + passives.rd(omega)
    y_load, _ = output(omega, passives)
    y_vdd = passives.decoupling(omega) + 1.0 / (1j * omega * LSUP + RWIRE)
    g5 = -y["out_in"].real

    matrix = np.zeros((8, 8), complex)
    for row, i in CORE_NODES.items():
        for column, j in CORE_NODES.items():
            matrix[i, j] += y[f"{row}_{column}"]

    def branch(a, b, admittance):
        matrix[a, a] += admittance
        if b is not None:
            matrix[b, b] += admittance
            matrix[a, b] -= admittance
            matrix[b, a] -= admittance

    branch(RFIN, None, y_source + 1j * omega * (CPAD + wire * CW_RFIN))
    branch(RFIN, G1, passives.cin(omega))
    branch(G1, G2, passives.cc2(omega))
    branch(G1, None, passives.rb1(omega) + 1j * omega * wire * CW_G1)
    branch(G2, None, passives.rb2(omega) + 1j * omega * wire * CW_G2)
    branch(G1, SHB, passives.shunt(omega))
    branch(S, None, y_ls + 1j * omega * wire * CW_S)
    branch(D, VDD, y_tank)
    branch(D, None, 1j * omega * wire * CW_D)
    branch(VDD, None, y_vdd)

    # Follower: its input at D and its output at OUTB, its drain current drawn from VDD
    matrix[D, D] += y["in_in"]
    matrix[D, OUTB] += y["in_out"]
    matrix[OUTB, D] += y["out_in"]
    matrix[OUTB, OUTB] += y["out_out"] + y_load
    matrix[VDD, D] += g5
    matrix[VDD, OUTB] -= g5
    return matrix, y_source, y_tank


def response(frequency, blocks, passives, temp):
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    result = {name: np.zeros(len(frequency), complex) for name in
              ("s21", "s11", "zin", "gate_gain", "gm_effective", "tank", "follower_gain")}
    for index, f in enumerate(frequency):
        omega = 2 * np.pi * f
        matrix, y_source, y_tank = nodes(omega, blocks, passives, temp)
        _, to_rfout = output(omega, passives)

        # Driven by 1 V behind the source and the gate coil
        unit = np.eye(len(matrix))
        v_rfin, v_g1, v_g2, v_s, v_d, v_outb, v_vdd, _ = np.linalg.solve(matrix, unit[RFIN] * y_source)
        v_rfout = v_outb * to_rfout

        # Input impedance at RFIN with the source taken away, then the gate coil
        matrix[RFIN, RFIN] -= y_source
        zin = np.linalg.solve(matrix, unit[RFIN])[RFIN] + coil(omega, LG, QG)

        # The tank as the core sees it, with the follower's input in it
        tank = 1.0 / (y_tank * (1 - v_vdd / v_d) + 1j * omega * passives.wire_scale * CW_D
                      + blocks["in_in"](omega) + blocks["in_out"](omega) * v_outb / v_d)
        for name, value in (("s21", 2 * v_rfout), ("s11", (zin - RS) / (zin + RS)), ("zin", zin),
                            ("gate_gain", v_g1 - v_s), ("gm_effective", -v_d / tank),
                            ("tank", tank), ("follower_gain", v_rfout / v_d)):
            result[name][index] = value
    return Response(frequency, **result)


def noise_sources(frequency, model):
    """Each source's noise at RFOUT and that of the 50 ohm source at T0, in V^2/Hz."""
    blocks, passives, temp = model.blocks, model.passives, model.temp
    omega = 2 * np.pi * frequency
    thermal = 4 * BOLTZMANN * kelvin(temp)
    matrix, y_source, _ = nodes(omega, blocks, passives, temp)
    impedance = np.linalg.inv(matrix)
    _, to_rfout = output(omega, passives)

    def between(a, b=None):
        """RFOUT per ampere of a current into node a and out of node b."""
        return (impedance[OUTB, a] - (impedance[OUTB, b] if b is not None else 0)) * to_rfout

    y = {name: entry(omega) for name, entry in blocks.y.items()}
    rg1, rg2 = (-1 / y["g1_s"]).real, (-1 / y["g2_s"]).real

    def gate_resistance(column):
        """RFOUT per volt in series with a gate: the core's currents for that gate's voltage."""
        return sum(between(node) * y[f"{row}_{column}"] for row, node in CORE_NODES.items())

    # The drain bench's short-circuit current holds the gate resistances' noise as well, so that
    # part is taken out and placed at the gates.
    channel = model.drain_noise(frequency) - thermal * (abs(y["d_g1"])**2 * rg1 + abs(y["d_g2"])**2 * rg2)
    per_volt_source = between(RFIN) * y_source
    added = {
        "gate coil": thermal * coil(omega, LG, QG).real * abs(per_volt_source)**2,
        "Cin": thermal * passives.cin(omega).real * abs(between(RFIN, G1))**2,
        "Rb1": thermal * passives.rb1(omega).real * abs(between(G1))**2,
        "Rb2": thermal * passives.rb2(omega).real * abs(between(G2))**2,
        "Cc2": thermal * passives.cc2(omega).real * abs(between(G1, G2))**2,
        "M1 gate": thermal * rg1 * abs(gate_resistance("g1"))**2,
        "M2 gate": thermal * rg2 * abs(gate_resistance("g2"))**2,
        "channels": max(channel, 0.0) * abs(between(D, S))**2,
        "Ls": thermal * (1 / spiral(omega, LS, temp)).real * abs(between(S))**2,
        "Ld and Rd": thermal * ((1 / spiral(omega, LD, temp)).real + passives.rd(omega).real)
                     * abs(between(D, VDD))**2,
        "follower": model.follower_noise(frequency) * abs(between(OUTB))**2,
        "input shunt": thermal * passives.shunt(omega).real * abs(between(G1, SHB))**2,
        "shunt switch": thermal * max(y["shb_shb"].real, 0.0) * abs(between(SHB, S))**2,
    }
    return added, 4 * BOLTZMANN * T0 * RS * abs(per_volt_source)**2


def noise_figure(frequency, model):
    added, source = noise_sources(frequency, model)
    return 10 * np.log10(1 + sum(added.values()) / source)


def iip3_dbm(model, f1=2.44e9, f2=2.46e9, amplitude=1e-3):
    """Two-tone IIP3 by Volterra series in the linear network. M1's and M2's drain currents are
    polynomials in their gate-source voltages and flow into S, and from D and VDD as their linear
    currents do. The follower's current into OUTB is a polynomial in its gate-source voltage and in
    OUTB's own voltage. Second-order currents at f2 - f1, 2 f1, f1 + f2 and 2 f2 return to every
    controlling voltage through the network and mix with the tones once more, beside the third-order
    terms at 2 f1 - f2."""
    blocks, passives, temp = model.blocks, model.passives, model.temp
    step = f2 - f1
    bins = {"f1": round(f1 / step), "f2": round(f2 / step)}
    if abs(bins["f1"] * step - f1) > 1e-3 * step:
        raise ValueError("the tones must be whole multiples of their spacing")
    samples = 8 * (3 * bins["f2"] + 1)
    time = np.arange(samples) / (samples * step)

    def polynomial(p):
        return lambda n, x: {2: p.second, 3: p.third}[n] * x**n

    def through_cascode(gate):
        """Shares of a branch's current drawn from D and from VDD at each frequency: those of its
        linear current, the core's transfer from the gate to each pin over the transconductance
        that S sees. The rest charges the cascode's source node."""
        gm = -blocks[f"s_{gate}"].g
        if not gm > 1e-6:
            return lambda omega: {D: 1.0}  # a branch that is off
        return lambda omega: {D: blocks[f"d_{gate}"](omega) / gm, VDD: blocks[f"vdd_{gate}"](omega) / gm}

    # (order n of the current against its controls, shares of the nodes that the current leaves
    # at an angular frequency, node it enters, controls as pairs of plus and minus nodes). The
    # branches' currents reach S through their cascodes from D and, in the gain step, from VDD
    # through the twin of M3.
    sources = [(polynomial(model.branch1), through_cascode("g1"), S, [(G1, S)]),
               (polynomial(model.branch2), through_cascode("g2"), S, [(G2, S)]),
               (model.follower.order, lambda omega: {}, OUTB, [(D, OUTB), (OUTB, None)])]

    def node_voltages(index, currents=None):
        omega = 2 * np.pi * index * step
        matrix, y_source, _ = nodes(omega, blocks, passives, temp)
        injected = np.zeros(len(matrix), complex)
        if currents is None:
            injected[RFIN] = amplitude * y_source
        else:
            for (_, leaves, enters, _), current in zip(sources, currents):
                injected[enters] += current
                for node, fraction in leaves(omega).items():
                    injected[node] -= fraction * current
        return np.linalg.solve(matrix, injected)

    def waveforms(phasors):
        """Controls of every source in time, from node voltage phasors at their bins."""
        signals = []
        for _, _, _, controls in sources:
            signals.append([sum((voltages[plus] - (voltages[minus] if minus is not None else 0))
                                * np.exp(2j * np.pi * index * step * time) for index, voltages in phasors.items()).real
                            for plus, minus in controls])
        return signals

    def phasor(signal, index):
        return 2 * np.fft.rfft(signal)[index] / samples

    def at_bins(currents_in_time, indices):
        """Node voltages at each bin for the sources' currents in time."""
        return {index: node_voltages(index, [phasor(current, index) for current in currents_in_time]) for index in indices}

    first = {bins["f1"]: node_voltages(bins["f1"]), bins["f2"]: node_voltages(bins["f2"])}
    controls1 = waveforms(first)
    second_currents = [order(2, *controls) for (order, *_), controls in zip(sources, controls1)]
    products = [bins["f2"] - bins["f1"], 2 * bins["f1"], bins["f1"] + bins["f2"], 2 * bins["f2"]]
    controls2 = waveforms(at_bins(second_currents, products))

    # Third order: the cubic of the tones, and the square's cross term of tones and products
    third_currents = []
    for (order, *_), tones, mixed in zip(sources, controls1, controls2):
        both = [a + b for a, b in zip(tones, mixed)]
        third_currents.append(order(3, *tones) + order(2, *both) - order(2, *tones) - order(2, *mixed))
    intermodulation = 2 * bins["f1"] - bins["f2"]
    product = at_bins(third_currents, [intermodulation])[intermodulation][OUTB]
    fundamental = first[bins["f1"]][OUTB]
    to_rfout = [output(2 * np.pi * index * step, passives)[1] for index in (bins["f1"], intermodulation)]
    intercept = amplitude**2 * abs(fundamental * to_rfout[0]) / abs(product * to_rfout[1])
    return 10 * np.log10(intercept / (8 * RS) / 1e-3)


def db(value):
    return 20 * np.log10(np.abs(value))
