import json
import math
import re
from dataclasses import asdict, dataclass, fields
from pathlib import Path

import numpy as np

MAX_RESIDUAL = 0.02  # of the largest conductance in the block


class ParameterError(Exception):
    pass


@dataclass
class Parameters:
    corner: str
    mode: str
    temp_c: float
    vdd: float

    # COMMON GATE AND CASCODE
    gm1: float
    gmb1: float
    gds1: float
    gm3: float  # from vcas - x
    gmb3: float
    gds3: float
    rla: float  # vdd to rlm
    rlb: float  # rlm to d1

    # CASCODE GATE
    rc: float  # vdd to vcas
    gmc: float  # the switched branch, from vtail into vcas; its path from vb1 through XPL is left out
    gdsc: float

    # GM BOOST
    gm2: float
    gds2: float
    r2: float  # r2m to boost, with the switch XSRH's channel in parallel
    gmsr: float  # XSRH from r2m, its source, with its gate on mhr at AC ground
    rf: float  # vdd to r2m
    rb1: float
    rb2: float

    # TAIL AND FOLLOWER
    g_tail: float
    gm_tail: float  # from vtail
    gmf: float
    gmbf: float
    gdsf: float  # to dbuf
    rd: float  # vdd to dbuf
    g_sink: float
    gm_sink: float  # from vsink
    rb3: float

    # REFERENCE, its conductance matrix at the bias lines, S
    g_bias: dict

    # CAPACITANCE MATRICES, F, rows and columns named by nets
    c_core: dict
    c_tail: dict
    c_buffer: dict
    c_bias: dict
    c_wire: dict

    # SHORT-CIRCUIT NOISE CURRENTS, A²/Hz
    noise: dict

    # TAYLOR COEFFICIENTS of each device current, [power of each control..., A/V^n]
    poly: dict

    # TRANSISTORS
    transistor_gain_db: float
    transistor_s11_db: float


# WIRE LOADS
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15}
# The en_ctrl inverter outputs (xen.pdh, xen.pdc) and the mode lines (mmb, mhb, mhr) sit at a
# rail while the LNA is on and are left out.
WIRE_NETS = {"rf_in": "s1", "d1": "d1", "rf_out": "out", "vb1": "vb1", "vb2": "vb2", "vtail": "vtail",
             "vbuf": "vbuf", "vsink": "vsink"}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?\w*", text.lower())
    if not match:
        raise ParameterError(f"not a SPICE number: {text}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def wire_loads(top_level):
    """Estimated route capacitances on signal nets, from the top level's wire-load section."""
    loads = {}
    for line in Path(top_level).read_text().splitlines():
        fields_ = line.split(";")[0].split()
        if len(fields_) == 4 and fields_[0].lower().startswith("c") and fields_[2] == "vss":
            net = WIRE_NETS.get(fields_[1])
            if net:
                loads[net] = loads.get(net, 0.0) + spice_number(fields_[3])
    if set(loads) != set(WIRE_NETS.values()):
        raise ParameterError(f"{top_level}: no wire load on {', '.join(set(WIRE_NETS.values()) - set(loads))}")
    return loads


# FROM THE BLOCK SIMULATIONS
def element(matrix, rows, columns, row, column):
    return float(matrix[rows.index(row), columns.index(column)])


def square(block, matrix):
    columns = block["columns"]
    return {row: {column: element(matrix, block["rows"], columns, row, column) for column in columns}
            for row in columns}


def capacitances(block, omega):
    return square(block, block["rf"].imag / omega)


def from_blocks(corner, mode, temp_c, vdd, circuit, core, tail, buffer, bias, wires, omega):
    def g(block, row, column):
        return element(block["low"].real, block["rows"], block["columns"], row, column)

    # Each conductance is read where only its own element reaches. R2 and the switch's channel
    # share both their nets, so they are read as one.
    gds1 = -g(core, "s1", "x")
    gm1 = g(core, "x", "g1")
    gds3 = -g(core, "x", "d1")
    gm3 = -g(core, "x", "vcas")
    rc = -1 / g(core, "vdd", "vcas")
    r2 = -1 / g(core, "r2m", "boost")
    gmsr = -g(core, "boost", "r2m") - 1 / r2
    gmf = g(buffer, "dbuf", "gf")
    rd = -1 / g(buffer, "vdd", "dbuf")
    gdsf = g(buffer, "dbuf", "dbuf") - 1 / rd
    gmbf = -g(buffer, "dbuf", "out") - gmf - gdsf
    values = dict(
        corner=corner, mode=mode, temp_c=temp_c, vdd=vdd,
        gm1=gm1, gmb1=g(core, "s1", "s1") - gm1 - gds1, gds1=gds1,
        gm3=gm3, gmb3=g(core, "x", "x") - gds1 - gds3 - gm3, gds3=gds3,
        rla=-1 / g(core, "vdd", "rlm"), rlb=-1 / g(core, "rlm", "d1"),
        rc=rc, gmc=g(core, "vcas", "vtail"), gdsc=g(core, "vcas", "vcas") - 1 / rc,
        gm2=g(core, "boost", "g2"), gds2=g(core, "boost", "boost") - 1 / r2, r2=r2, gmsr=gmsr,
        rf=-1 / g(core, "vdd", "r2m"),
        rb1=-1 / g(core, "vb1", "g1"), rb2=-1 / g(core, "vb2", "g2"),
        g_tail=g(tail, "s1", "s1"), gm_tail=g(tail, "s1", "vtail"),
        gmf=gmf, gmbf=gmbf, gdsf=gdsf, rd=rd,
        g_sink=g(buffer, "out", "out") - gmf - gmbf - gdsf, gm_sink=g(buffer, "out", "vsink"),
        rb3=-1 / g(buffer, "vbuf", "gf"),
        g_bias=square(bias, bias["low"].real),
        c_core=capacitances(core, omega), c_tail=capacitances(tail, omega),
        c_buffer=capacitances(buffer, omega), c_bias=capacitances(bias, omega), c_wire=wires,
        noise=noise_currents(core, tail, buffer, bias),
        poly={"m1": core["sweeps"]["m1"], "m3": core["sweeps"]["m3"], "m2": core["sweeps"]["m2"],
              "tail": tail["sweeps"]["tail"], "mf": buffer["sweeps"]["mf"]},
        transistor_gain_db=circuit["gain_db"], transistor_s11_db=circuit["s11_db"])
    parameters = Parameters(**values)
    validate(parameters)
    check_redundant(parameters, core, buffer)
    return parameters


def noise_currents(core, tail, buffer, bias):
    """Each noisy element's own current, from the short-circuit noise at its nets. The noise
    between boost and r2m is that of R2 and the switch together."""
    at_core, at_buffer = core["noise"], buffer["noise"]
    rlb = core["shared"][("d1", "rlm")]
    r2 = core["shared"][("boost", "r2m")]
    follower = buffer["shared"][("dbuf", "out")]
    return {"m1": at_core["s1"], "m3": at_core["x"] - at_core["s1"],
            "rla": at_core["rlm"] - rlb, "rlb": rlb,
            "m2": at_core["boost"] - r2, "r2": r2, "rf": at_core["r2m"] - r2,
            "vcas": at_core["vcas"], "g1": at_core["g1"], "g2": at_core["g2"],
            "tail": tail["noise"]["s1"],
            "follower": follower, "sink": at_buffer["out"] - follower, "rd": at_buffer["dbuf"] - follower,
            "gf": at_buffer["gf"],
            **{f"reference_{net}": bias["noise"][net] for net in bias["columns"]}}


# FILE
def validate(parameters):
    for item in fields(Parameters):
        value = getattr(parameters, item.name)
        if item.type is float and not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise ParameterError(f"parameter {item.name} is not a finite number: {value!r}")
    positive = ("gm1", "gm3", "rla", "rlb", "rc", "gmc", "gm2", "r2", "rf", "rb1", "rb2", "gmf", "rd",
                "g_sink", "rb3")
    for name in positive:
        if getattr(parameters, name) <= 0:
            raise ParameterError(f"parameter {name} must be positive, it is {getattr(parameters, name):g}")
    for name in ("g_bias", "c_core", "c_tail", "c_buffer", "c_bias"):
        for row, columns in getattr(parameters, name).items():
            for column, value in columns.items():
                if not (isinstance(value, (int, float)) and math.isfinite(value)):
                    raise ParameterError(f"{name}[{row}][{column}] is not a finite number: {value!r}")
    for net, value in parameters.c_wire.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise ParameterError(f"c_wire[{net}] is not a finite number: {value!r}")
    for name, value in parameters.noise.items():
        if not (math.isfinite(value) and value >= 0):
            raise ParameterError(f"noise current {name} is negative or not finite: {value!r}")
    for name, terms in parameters.poly.items():
        for term in terms:
            if len(term) < 2 or not all(isinstance(c, (int, float)) and math.isfinite(c) for c in term):
                raise ParameterError(f"a Taylor term of {name} is not [powers..., coefficient]: {term!r}")


def save(parameters, path):
    Path(path).write_text(json.dumps(asdict(parameters), indent=1) + "\n")


def load(path):
    try:
        data = json.loads(Path(path).read_text())
    except OSError as error:
        raise ParameterError(f"cannot read parameter file {path}: {error.strerror}")
    except json.JSONDecodeError as error:
        raise ParameterError(f"parameter file {path} is not JSON: {error}")
    if not isinstance(data, dict):
        raise ParameterError(f"parameter file {path} holds no table")
    names = {item.name for item in fields(Parameters)}
    missing = sorted(names - set(data))
    unknown = sorted(set(data) - names)
    if missing or unknown:
        raise ParameterError(f"parameter file {path}: missing {', '.join(missing) or 'nothing'}, "
                             f"unknown {', '.join(unknown) or 'nothing'}")
    parameters = Parameters(**data)
    validate(parameters)
    return parameters


def check_redundant(parameters, core, buffer):
    """Entries of the measured matrices that the named elements predict without having been read there."""
    p = parameters
    expected = [
        (core, "x", "s1", -(p.gm1 + p.gmb1 + p.gds1)), (core, "s1", "g1", -p.gm1),
        (core, "d1", "x", -(p.gm3 + p.gmb3 + p.gds3)), (core, "d1", "vcas", p.gm3),
        (core, "d1", "d1", 1 / p.rlb + p.gds3), (core, "d1", "rlm", -1 / p.rlb),
        (core, "rlm", "rlm", 1 / p.rla + 1 / p.rlb), (core, "vdd", "d1", 0.0),
        (core, "r2m", "r2m", 1 / p.rf + 1 / p.r2 + p.gmsr),
        (core, "g1", "g1", 1 / p.rb1), (core, "g2", "g2", 1 / p.rb2),
        (buffer, "out", "gf", -p.gmf), (buffer, "out", "dbuf", -p.gdsf),
        (buffer, "gf", "gf", 1 / p.rb3), (buffer, "gf", "vbuf", -1 / p.rb3),
    ]
    for block, row, column, value in expected:
        measured = block["low"].real
        scale = np.abs(measured).max()
        found = element(measured, block["rows"], block["columns"], row, column)
        if abs(found - value) > MAX_RESIDUAL * scale:
            raise ParameterError(f"the named elements do not fit the block at ({row}, {column}): "
                                 f"{found:.4g} S measured, {value:.4g} S expected")
