import numpy as np
import scipy.constants
import scipy.linalg
import skrf

from . import receiver

RS = 50.0
C_BLOCK = 10e-12  # the port's DC block, as in the benches
C_LOAD = 150e-15  # mixer input
BOLTZMANN = scipy.constants.k
T0 = 290.0
NODES = ("port", "s1", "g1", "x", "d1", "boost", "g2", "gf", "out", "vb1", "vb2", "vtail", "vbuf", "vsink",
         "rlm", "r2m", "vcas", "dbuf")


# SMALL-SIGNAL EQUATIONS
def drain_currents(p, v):
    """Small-signal drain currents, each from its drain to its source."""
    return {
        "m1": p.gm1 * (v["g1"] - v["s1"]) - p.gmb1 * v["s1"] + p.gds1 * (v["x"] - v["s1"]),  # x to s1
        "m3": p.gm3 * (v["vcas"] - v["x"]) - p.gmb3 * v["x"] + p.gds3 * (v["d1"] - v["x"]),  # d1 to x
        "mc": p.gmc * v["vtail"] + p.gdsc * v["vcas"],  # vcas to ground
        "m2": p.gm2 * v["g2"] + p.gds2 * v["boost"],  # boost to ground
        "srh": p.gmsr * v["r2m"],  # r2m to boost, the switch's channel conductance is in r2
        "mf": p.gmf * (v["gf"] - v["out"]) - p.gmbf * v["out"] + p.gdsf * (v["dbuf"] - v["out"]),  # dbuf to out
    }


def capacitive(matrix, v, s):
    return {row: s * sum(c * v[column] for column, c in columns.items()) for row, columns in matrix.items()}


def kcl(p, v, s, load=True):
    """Current leaving each node through the circuit, for node voltages v at complex frequency s."""
    i = drain_currents(p, v)
    leaving = {
        "port": v["port"] / RS + s * C_BLOCK * (v["port"] - v["s1"]),
        "s1": s * C_BLOCK * (v["s1"] - v["port"]) - i["m1"] + p.g_tail * v["s1"] + p.gm_tail * v["vtail"],
        "g1": (v["g1"] - v["vb1"]) / p.rb1,
        "x": i["m1"] - i["m3"],
        "d1": (v["d1"] - v["rlm"]) / p.rlb + i["m3"],
        "rlm": v["rlm"] / p.rla + (v["rlm"] - v["d1"]) / p.rlb,
        "vcas": v["vcas"] / p.rc + i["mc"],
        "boost": (v["boost"] - v["r2m"]) / p.r2 + i["m2"] - i["srh"],
        "r2m": v["r2m"] / p.rf + (v["r2m"] - v["boost"]) / p.r2 + i["srh"],
        "g2": (v["g2"] - v["vb2"]) / p.rb2,
        "gf": (v["gf"] - v["vbuf"]) / p.rb3,
        "dbuf": v["dbuf"] / p.rd + i["mf"],
        "out": -i["mf"] + p.g_sink * v["out"] + p.gm_sink * v["vsink"] + (s * C_LOAD * v["out"] if load else 0),
        "vb1": (v["vb1"] - v["g1"]) / p.rb1,
        "vb2": (v["vb2"] - v["g2"]) / p.rb2,
        "vtail": 0.0,
        "vbuf": (v["vbuf"] - v["gf"]) / p.rb3,
        "vsink": 0.0,
    }

    # The reference's own conductance at its lines
    for row, columns in p.g_bias.items():
        leaving[row] += sum(g * v[column] for column, g in columns.items())

    # Block and device capacitances as simulated, and the route estimates
    for matrix in (p.c_core, p.c_tail, p.c_buffer, p.c_bias):
        for node, current in capacitive(matrix, v, s).items():
            leaving[node] += current
    for node, c in p.c_wire.items():
        leaving[node] += s * c * v[node]
    return leaving


def admittance(p, freq, load=True):
    """Nodal admittance matrix, column by column from the equations above."""
    s = 2j * np.pi * freq
    matrix = np.zeros((len(NODES), len(NODES)), dtype=complex)
    for j, node in enumerate(NODES):
        unit = {name: 0.0 for name in NODES}
        unit[node] = 1.0
        leaving = kcl(p, unit, s, load)
        matrix[:, j] = [leaving[name] for name in NODES]
    return matrix


def solve(p, freq, injected, load=True):
    """Node voltages for currents injected into nodes, as a name-to-phasor dict."""
    vector = np.array([injected.get(name, 0.0) for name in NODES], dtype=complex)
    voltages = scipy.linalg.solve(admittance(p, freq, load), vector)
    return dict(zip(NODES, voltages))


def driven(p, freq, emf=1.0, load=True):
    """Node voltages with the 50 ohm source of open-circuit voltage emf at the port."""
    return solve(p, freq, {"port": emf / RS}, load)


# FIGURES
def boost_gain(p, freq):
    """A at M1's gate, v(g1)/v(s1), taken positive where it is in antiphase."""
    v = driven(p, freq)
    return -v["g1"] / v["s1"]


def boost_estimate(p, freq):
    """gm2 (R2 || ro2) through the Cc2 and Cc1 dividers and the boost node's pole."""
    s = 2j * np.pi * freq
    core = p.c_core
    r_boost = 1 / (1 / p.r2 + p.gds2)
    cc1, cc2, cgd2 = -core["g1"]["boost"], -core["g2"]["s1"], -core["g2"]["boost"]
    c_g1 = core["g1"]["g1"] - cc1
    c_g2 = core["g2"]["g2"] - cc2 + cgd2 * p.gm2 * r_boost  # Miller
    k2 = cc2 / (cc2 + c_g2 + 1 / (s * p.rb2))
    k1 = cc1 / (cc1 + c_g1 + 1 / (s * p.rb1))
    c_boost = core["boost"]["boost"] - cc1 + cc1 * c_g1 / (cc1 + c_g1)
    return p.gm2 * r_boost / (1 + s * c_boost * r_boost) * k1 * k2


def input_impedance(p, freq):
    """Impedance into rf_in, after the DC block."""
    v = driven(p, freq)
    current = 2j * np.pi * freq * C_BLOCK * (v["port"] - v["s1"])
    return v["s1"] / current


def ideal_input_resistance(p, freq):
    return 1 / (p.gm1 * (1 + abs(boost_gain(p, freq))))


def s11(p, freq):
    """Reflection at the port, ahead of the DC block, in a 50 ohm system."""
    v = driven(p, freq)
    z_port = v["port"] * RS / (1 - v["port"])
    return skrf.network.z2s(np.array([[[z_port]]]), z0=RS)[0, 0, 0]


def pin_gain(p, freq):
    """v(rf_out)/v(rf_in) with the 150 fF load, as the ac bench reads it."""
    v = driven(p, freq)
    return v["out"] / v["s1"]


def emf_gain(p, freq, load=True):
    """v(rf_out) over the source's open-circuit voltage."""
    return driven(p, freq, load=load)["out"]


def output_impedance(p, freq):
    """Impedance into rf_out without the mixer load, with the 50 ohm source at the input."""
    v = solve(p, freq, {"out": 1.0}, load=False)
    return v["out"]


def available_gain(p, freq):
    """G_A from the open-circuit output over the source's EMF and the real part of Zout."""
    return receiver.available_gain(emf_gain(p, freq, load=False), output_impedance(p, freq).real)


# NOISE
# Each short-circuit noise current sits between the nodes that it flows between.
NOISE_BRANCHES = {
    "m1": ("x", "s1"), "m3": ("d1", "x"), "rla": ("rlm", None), "rlb": ("d1", "rlm"),
    "m2": ("boost", None), "r2": ("boost", "r2m"), "rf": ("r2m", None), "vcas": ("vcas", None),
    "g1": ("g1", None), "g2": ("g2", None), "tail": ("s1", None),
    "follower": ("dbuf", "out"), "sink": ("out", None), "rd": ("dbuf", None), "gf": ("gf", None),
    "reference_vb1": ("vb1", None), "reference_vb2": ("vb2", None), "reference_vtail": ("vtail", None),
    "reference_vbuf": ("vbuf", None), "reference_vsink": ("vsink", None),
}


def transimpedance(p, freq, start, end):
    """v(out) for 1 A flowing from node start to node end through an element."""
    injected = {start: -1.0}
    if end:
        injected[end] = 1.0
    return solve(p, freq, injected)["out"]


def noise_contributions(p, freq):
    """Each source's share of the output noise, over the 290 K source's."""
    source = abs(transimpedance(p, freq, None, "port")) ** 2 * 4 * BOLTZMANN * T0 / RS
    return {name: abs(transimpedance(p, freq, *NOISE_BRANCHES[name])) ** 2 * p.noise[name] / source
            for name in NOISE_BRANCHES}


def noise_factor(p, freq):
    return 1 + sum(noise_contributions(p, freq).values())
