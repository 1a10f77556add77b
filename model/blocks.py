import itertools
from pathlib import Path

import numpy as np

from . import modes, ngspice

F_LOW = 10e6  # far below every RF pole; every net is forced, so no bias network corner enters
F_RF = 2.44e9
SWEEP_V = 0.06  # each side of the operating point, beyond M1's gate swing at -30 dBm a tone
SWEEP_POINTS = {1: 21, 2: 21, 3: 13}  # a side, by the number of controlling nets
FIT_ORDER = 5
MIN_SELF_S = 1e-6  # a forced net below this is not connected to its block


# BLOCKS
# Each block is simulated alone with every signal net forced to its operating point in the
# whole circuit, so each source current is one row of the block's admittance matrix. Inner
# nets are forced by their flattened names. The mode lines are bias nets like vdd, forced to
# their levels in the run's mode.
BLOCKS = {
    "core": {
        "instance": "xcore s1 d1 vb1 vb2 vtail mhr vdd 0 lna_core",
        "signal": {"s1": "s1", "d1": "d1", "g1": "xcore.g1", "x": "xcore.x", "boost": "xcore.boost",
                   "g2": "xcore.g2", "vb1": "vb1", "vb2": "vb2", "vtail": "vtail", "rlm": "xcore.rlm",
                   "r2m": "xcore.r2m", "vcas": "xcore.vcas"},
        "bias": {"vdd": "vdd", "mhr": "mhr"},
        # device: the nets that control its current, and the net where the current is read
        # with the sign that makes it flow from drain to source
        # M3's gate net vcas is held at its operating point in the sweep, because the 1 pF at
        # vcas keeps its swing far below that of x and d1.
        # The current read at boost also holds R2 and the switch XSRH, so their own curvature in
        # v(boost) is in M2's terms. r2m is held, because Cf keeps it near AC ground.
        "sweeps": {"m1": (("g1", "s1", "x"), "s1", 1), "m3": (("x", "d1"), "d1", -1),
                   "m2": (("g2", "boost"), "boost", -1)},
        # pairs of nets joined by one noisy element, whose noise is read from their difference
        "pairs": (("d1", "rlm"), ("boost", "r2m")),
    },
    "tail": {
        "instance": "xtail s1 vtail 0 lna_tail",
        "signal": {"s1": "s1", "vtail": "vtail"},
        "bias": {},
        "sweeps": {"tail": (("s1",), "s1", -1)},
        "pairs": (),
    },
    "buffer": {
        "instance": "xbuf d1 rf_out vbuf vsink vdd 0 out_buf",
        "signal": {"d1": "d1", "gf": "xbuf.gf", "out": "rf_out", "vbuf": "vbuf", "vsink": "vsink",
                   "dbuf": "xbuf.dbuf"},
        "bias": {"vdd": "vdd"},
        "sweeps": {"mf": (("gf", "out"), "out", 1)},
        "pairs": (("dbuf", "out"),),
    },
    # The reference as its lines see it, with its header held on by en and its mode units set
    # by the mode lines
    "bias": {
        "instance": "xen en mode_medium mode_high vdd vddr vb1 vb2 vtail vbuf vsink mmb mhb mhr 0 en_ctrl\n"
                    "xref vddr vb1 vb2 vtail vbuf vsink mmb mhb 0 bias_ref",
        "signal": {"vb1": "vb1", "vb2": "vb2", "vtail": "vtail", "vbuf": "vbuf", "vsink": "vsink"},
        "bias": {"vdd": "vdd", "en": "en", "mode_medium": "mode_medium", "mode_high": "mode_high",
                 "mmb": "mmb", "mhb": "mhb", "mhr": "mhr"},
        "sweeps": {},
        "pairs": (),
    },
}

# Operating point of each net in the whole circuit
CIRCUIT_NETS = {
    "s1": "rf_in", "d1": "xdut.d1", "g1": "xdut.xcore.g1", "x": "xdut.xcore.x",
    "boost": "xdut.xcore.boost", "g2": "xdut.xcore.g2", "gf": "xdut.xbuf.gf", "out": "rf_out",
    "vb1": "xdut.vb1", "vb2": "xdut.vb2", "vtail": "xdut.vtail", "vbuf": "xdut.vbuf",
    "vsink": "xdut.vsink", "rlm": "xdut.xcore.rlm", "r2m": "xdut.xcore.r2m", "vcas": "xdut.xcore.vcas",
    "dbuf": "xdut.xbuf.dbuf", "vdd": "vdd", "en": "en", "mode_medium": "mode_medium",
    "mode_high": "mode_high", "mmb": "xdut.mmb", "mhb": "xdut.mhb", "mhr": "xdut.mhr",
}


def preamble(title, header, netlist):
    return f"{title}\n.include {header}\n.include {netlist}\n"


# WHOLE CIRCUIT
# The mode pins are driven like en, through the benches' inverter drivers. The pin levels are
# written as numbers, because signoff's header sets mode_medium and mode_high only for a row
# that names them. vsupply reads the LNA's own supply current, without the drivers'.
def testbench(title, header, netlist, root, mode):
    medium, high = modes.MODES[mode]
    return [preamble(title, header, netlist),
            f".include {root}/cells/coldwake_lna.spice",
            f".include {root}/benches/en_driver.spice",
            "vdd vdd 0 {vdd}",
            "ven en_n 0 0",
            "xdrive en_n en vdd 0 en_driver",
            f"vmm mode_medium_n 0 {{vdd*{1 - medium}}}",
            "xdrive_medium mode_medium_n mode_medium vdd 0 en_driver",
            f"vmh mode_high_n 0 {{vdd*{1 - high}}}",
            "xdrive_high mode_high_n mode_high vdd 0 en_driver",
            "vsupply vdd vdd_lna 0",
            "vsrc src 0 dc 0 ac 1",
            "rsrc src port 50",
            "cblock port rf_in 10p",
            "xdut rf_in rf_out en mode_medium mode_high vdd_lna 0 coldwake_lna",
            "cload rf_out 0 150f",
            ".control",
            "set num_threads=1",
            "op",
            "let idd = i(vsupply)",
            'echo "idd = $&idd"']


def circuit_deck(header, netlist, root, mode):
    lines = testbench(f"model whole circuit operating point and gain, {mode} mode", header, netlist, root, mode)
    for name, net in CIRCUIT_NETS.items():
        lines += [f"let op_{name} = v({net})", f'echo "op_{name} = $&op_{name}"']
    lines += [f"ac lin 1 {F_RF:g} {F_RF:g}",
              "let gain_db = db(v(rf_out)/v(rf_in))",
              "let zport = v(port)/((1 - v(port))/50)",
              "let s11 = (zport - 50)/(zport + 50)",
              "let s11_db = db(s11)",
              'echo "gain_db = $&gain_db"',
              'echo "s11_db = $&s11_db"',
              ".endc", ".end", ""]
    return "\n".join(lines)


def circuit(header, netlist, root, folder, mode):
    figures = ngspice.run(circuit_deck(header, netlist, root, mode), folder, "circuit")
    needed = [f"op_{name}" for name in CIRCUIT_NETS] + ["idd", "gain_db", "s11_db"]
    missing = [name for name in needed if name not in figures]
    if missing:
        raise ngspice.SimulationError(f"circuit: no {', '.join(missing)} printed")
    return figures


def supply_current(header, netlist, root, folder, mode):
    """The LNA's supply current at the whole circuit's operating point in a mode, A."""
    lines = testbench(f"model supply current, {mode} mode", header, netlist, root, mode)
    figures = ngspice.run("\n".join(lines + [".endc", ".end", ""]), folder, f"supply_{mode}")
    if "idd" not in figures:
        raise ngspice.SimulationError(f"supply_{mode}: no idd printed")
    return figures["idd"]


# ONE BLOCK
def block_deck(name, header, netlist, op):
    block = BLOCKS[name]
    nets = {**block["signal"], **block["bias"]}
    lines = [preamble(f"model {name} block", header, netlist), block["instance"]]
    for net, node in nets.items():
        lines.append(f"v_{net} {node} 0 dc {op[net]:.9g} ac 0")
    for net in block["signal"]:
        lines.append(f"h_{net} n_{net} 0 v_{net} 1")
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "op"]

    # Admittance rows at a low and a radio frequency
    for excited in block["signal"]:
        lines.append(f"alter @v_{excited}[acmag] = 1")
        for label, freq in (("low", F_LOW), ("rf", F_RF)):
            lines.append(f"ac lin 1 {freq:g} {freq:g}")
            for net in nets:
                key = f"y_{net}_{excited}_{label}"
                lines += [f"let {key}_re = -real(i(v_{net}))", f"let {key}_im = -imag(i(v_{net}))",
                          f'echo "{key}_re = $&{key}_re"', f'echo "{key}_im = $&{key}_im"']
        lines.append(f"alter @v_{excited}[acmag] = 0")

    # Short-circuit noise current at each signal net
    # A one-point noise run leaves its spectrum as the current plot.
    for net in block["signal"]:
        lines += [f"noise v(n_{net}) v_{net} lin 1 {F_RF:g} {F_RF:g}",
                  f"let noise_{net} = onoise_spectrum^2",
                  f'echo "noise_{net} = $&noise_{net}"']
    for first, second in block["pairs"]:
        key = f"noise_{first}_{second}"
        lines += [f"noise v(n_{first}, n_{second}) v_{first} lin 1 {F_RF:g} {F_RF:g}",
                  f"let {key} = onoise_spectrum^2",
                  f'echo "{key} = $&{key}"']

    # DC sweeps for the nonlinearity
    # ngspice nests two sources at most, so a third controlling net steps outside the sweep.
    for device, (controls, read, sign) in block["sweeps"].items():
        values = {net: grid(op[net], len(controls)) for net in controls}
        ranges = [f"v_{net} {values[net][0]:.9g} {values[net][-1] + sweep_step(len(controls)) / 2:.9g} "
                  f"{sweep_step(len(controls)):.9g}" for net in controls[:2]]
        outer = values[controls[2]] if len(controls) == 3 else [None]
        for index, value in enumerate(outer):
            if value is not None:
                lines.append(f"alter v_{controls[2]} dc = {value:.9g}")
            lines.append("dc " + " ".join(ranges))
            lines.append(f"let current = {sign}*i(v_{read})")
            names = []
            for number, net in enumerate(controls):
                lines.append(f"let control{number} = v({nets[net]})")
                names.append(f"control{number}")
            lines.append(f"wrdata sweep_{device}_{index}.dat current {' '.join(names)}")
        if len(controls) == 3:
            lines.append(f"alter v_{controls[2]} dc = {op[controls[2]]:.9g}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def block(name, header, netlist, op, folder):
    """Admittance matrices, noise currents and gate sweeps of one block."""
    figures = ngspice.run(block_deck(name, header, netlist, op), folder, name)
    spec = BLOCKS[name]
    signal = list(spec["signal"])
    rows = signal + list(spec["bias"])

    matrices = {}
    for label in ("low", "rf"):
        matrix = np.zeros((len(rows), len(signal)), dtype=complex)
        for i, net in enumerate(rows):
            for j, excited in enumerate(signal):
                key = f"y_{net}_{excited}_{label}"
                try:
                    matrix[i, j] = figures[f"{key}_re"] + 1j * figures[f"{key}_im"]
                except KeyError:
                    raise ngspice.SimulationError(f"{name}: {key} was not printed")
        matrices[label] = matrix
    for j, net in enumerate(signal):
        if abs(matrices["rf"][j, j]) < MIN_SELF_S:
            raise ngspice.SimulationError(f"{name}: net {net} ({spec['signal'][net]}) is not connected")

    noise = {}
    for net in signal:
        if f"noise_{net}" not in figures:
            raise ngspice.SimulationError(f"{name}: no noise current printed at {net}")
        noise[net] = figures[f"noise_{net}"]

    # An element between a pair of nets counts twice in the noise of their difference.
    shared = {}
    for first, second in spec["pairs"]:
        key = f"noise_{first}_{second}"
        if key not in figures:
            raise ngspice.SimulationError(f"{name}: no noise current printed between {first} and {second}")
        shared[(first, second)] = (figures[key] - noise[first] - noise[second]) / 2

    sweeps = {}
    for device, (controls, _, _) in spec["sweeps"].items():
        names = [f"control{number}" for number in range(len(controls))]
        files = SWEEP_POINTS[3] if len(controls) == 3 else 1
        tables = [ngspice.read_table(Path(folder) / f"sweep_{device}_{index}.dat", ["current"] + names)
                  for index in range(files)]
        offsets = [np.concatenate([table[name] for table in tables]) - op[net] for name, net in zip(names, controls)]
        current = np.concatenate([table["current"] for table in tables])
        sweeps[device] = taylor(offsets, current, device)
    return {"rows": rows, "columns": signal, "low": matrices["low"], "rf": matrices["rf"],
            "noise": noise, "shared": shared, "sweeps": sweeps}


def sweep_step(count):
    return 2 * SWEEP_V / (SWEEP_POINTS[count] - 1)


def grid(centre, count):
    return centre - SWEEP_V + sweep_step(count) * np.arange(SWEEP_POINTS[count])


def taylor(offsets, current, device):
    """Linear, second- and third-order Taylor coefficients of a current about the operating
    point, each as [power of every control..., coefficient], from a least-squares fit."""
    count = len(offsets)
    if len(current) != SWEEP_POINTS[count] ** count:
        raise ngspice.SimulationError(f"sweep of {device} holds {len(current)} points, "
                                      f"{SWEEP_POINTS[count] ** count} expected")
    powers = [power for power in itertools.product(range(FIT_ORDER + 1), repeat=count) if sum(power) <= FIT_ORDER]
    basis = np.column_stack([np.prod([offset ** k for offset, k in zip(offsets, power)], axis=0)
                             for power in powers])
    scale = np.abs(basis).max(axis=0)
    fit, *_ = np.linalg.lstsq(basis / scale, current, rcond=None)
    fit /= scale
    return [[*power, float(k)] for power, k in zip(powers, fit) if sum(power) in (1, 2, 3)]
