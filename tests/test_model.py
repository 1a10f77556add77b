import json
import math
import re
import sys
from dataclasses import asdict
from pathlib import Path

import numpy as np
import pytest

import model.__main__ as bench
from model import blocks, distortion, lna, modes, ngspice, params, receiver

ROOT = Path(__file__).resolve().parents[1]
BIAS_NETS = ("vb1", "vb2", "vtail", "vbuf", "vsink")
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(Path(__file__).parent))

import behavioural  # noqa: E402
import two_tone  # noqa: E402
from waveform_file import load_waveforms  # noqa: E402


def circuit(**changes):
    """A common gate with no parasitics, no boost and a quiet, linear circuit around it."""
    # The milliohm rail resistors hold rlm, r2m and dbuf at AC ground.
    values = dict(
        corner="test", mode="low", temp_c=27.0, vdd=1.2,
        gm1=5e-3, gmb1=0.0, gds1=0.0, gm3=5e-3, gmb3=0.0, gds3=0.0, rla=1e-3, rlb=750.0,
        rc=2.2e3, gmc=1e-4, gdsc=0.0,
        gm2=0.0, gds2=0.0, r2=500.0, gmsr=0.0, rf=1e-3, rb1=1e6, rb2=1e6,
        g_tail=0.0, gm_tail=0.0, gmf=6e-3, gmbf=0.0, gdsf=0.0, rd=1e-3, g_sink=1e-4, gm_sink=0.0, rb3=25e3,
        g_bias={net: {net: 1.0} for net in BIAS_NETS},  # bias lines held at AC ground
        c_core={}, c_tail={}, c_buffer={}, c_bias={}, c_wire={},
        noise={name: 0.0 for name in lna.NOISE_BRANCHES},
        poly={name: [] for name in distortion.DEVICES},
        transistor_gain_db=0.0, transistor_s11_db=0.0)
    values.update(changes)
    return params.Parameters(**values)


def coupling(pairs):
    """Capacitance matrix of plain capacitors between named nets."""
    matrix = {}
    for (a, b), c in pairs.items():
        for x, y in ((a, b), (b, a)):
            matrix.setdefault(x, {}).setdefault(x, 0.0)
            matrix[x][x] += c
            matrix[x][y] = matrix[x].get(y, 0.0) - c
    return matrix


# INPUT IMPEDANCE
def test_plain_common_gate_has_rin_of_one_over_gm1():
    p = circuit()
    assert abs(lna.boost_gain(p, 2.44e9)) < 1e-9
    assert lna.input_impedance(p, 2.44e9) == pytest.approx(1 / 5e-3, rel=1e-9)


def test_boost_divides_rin_by_one_plus_a():
    # Coupling capacitors far larger than anything at the gates, so A is gm2 (R2 || ro2).
    cc = {("boost", "g1"): 1e-9, ("s1", "g2"): 1e-9}
    p = circuit(gm2=12e-3, gds2=0.5e-3, c_core=coupling(cc))
    a = 12e-3 / (1 / 500.0 + 0.5e-3)
    assert lna.boost_gain(p, 2.44e9) == pytest.approx(a, rel=1e-3)
    assert lna.input_impedance(p, 2.44e9).real == pytest.approx(1 / (5e-3 * (1 + a)), rel=1e-3)


def test_r2_switch_sits_between_boost_and_r2m():
    # The switch's channel is in r2, and its gm from r2m, its source, drives current into boost.
    p = circuit(r2=380.0, gmsr=2e-3, rf=41.0)
    y = lna.admittance(p, 0.0).real
    boost, r2m = lna.NODES.index("boost"), lna.NODES.index("r2m")
    assert y[boost, r2m] == pytest.approx(-(1 / 380.0 + 2e-3))
    assert y[r2m, boost] == pytest.approx(-1 / 380.0)
    assert y[r2m, r2m] == pytest.approx(1 / 41.0 + 1 / 380.0 + 2e-3)


# NOISE
def test_matched_plain_common_gate_has_noise_factor_two(monkeypatch):
    # gm1 = 1/Rs with a channel noise of 4kT0 gm1 (gamma = 1) and nothing else noisy. The DC
    # block is made 1 uF so that the source sees 50 ohm.
    monkeypatch.setattr(lna, "C_BLOCK", 1e-6)
    noise = {name: 0.0 for name in lna.NOISE_BRANCHES}
    noise["m1"] = 4 * lna.BOLTZMANN * lna.T0 / 50
    p = circuit(gm1=1 / 50, noise=noise, c_buffer=coupling({("d1", "gf"): 1e-9}))
    assert lna.noise_factor(p, 2.44e9) == pytest.approx(2.0, rel=1e-4)


# SENSITIVITY
def test_friis_known_answer():
    # F_LNA = 2, 12 dB of pin gain at a matched input and Zout = 190 ohm
    emf_gain = 10 ** (12 / 20) / 2
    judged, _ = receiver.sensitivity(2.0, emf_gain, 190.0, 10 ** (12 / 20))
    assert judged == pytest.approx(-86.0, abs=0.05)


def test_voltage_gain_convention_reads_lower():
    judged, voltage = receiver.sensitivity(2.0, 10 ** (12 / 20) / 2, 190.0, 10 ** (12 / 20))
    assert voltage < judged - 3


def test_available_gain_needs_positive_resistance():
    with pytest.raises(ValueError):
        receiver.available_gain(2.0, 0.0)


# INTERCEPT
def test_intercept_of_a_known_cubic():
    # A cubic conductance at s1 alone, solved here as a two-node circuit.
    g, k3, tone_dbm = 20e-3, 0.05, -30.0
    p = circuit(gm1=0.0, g_tail=g, poly={**{name: [] for name in distortion.DEVICES}, "tail": [[1, g], [3, k3]]})
    emf = math.sqrt(8 * 50 * 1e-3 * 10 ** (tone_dbm / 10))

    def node(freq, port_current, s1_current):
        y_block = 2j * math.pi * freq * lna.C_BLOCK
        matrix = np.array([[1 / 50 + y_block, -y_block], [-y_block, y_block + g]])
        return np.linalg.solve(matrix, [port_current, s1_current])[1]

    low, high = 2.435e9, 2.445e9
    first_low, first_high = node(low, emf / 50, 0), node(high, emf / 50, 0)
    current = 0.75 * k3 * first_low ** 2 * np.conj(first_high)
    product = node(2 * low - high, 0, -current)
    expected = tone_dbm + 20 * math.log10(abs(first_low) / abs(product)) / 2

    found, fundamental = distortion.third_order_product(p, low, high, emf, node="s1")
    assert fundamental == pytest.approx(first_low, rel=1e-9)
    assert found == pytest.approx(product, rel=1e-9)
    assert tone_dbm + 20 * math.log10(abs(fundamental) / abs(found)) / 2 == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("values", [[-15.0, -17.0], [-17.0, -15.0]])
def test_worst_intercept_in_either_order(values):
    assert distortion.worst_intercept(values) == -17.0


# PARAMETER FILE
def test_parameter_file_round_trip(case_dir):
    p = circuit(gm2=12e-3)
    params.save(p, case_dir / "parameters.json")
    assert params.load(case_dir / "parameters.json") == p


def test_missing_parameter_file_fails(case_dir):
    with pytest.raises(params.ParameterError, match="cannot read parameter file"):
        params.load(case_dir / "absent.json")


def test_garbled_parameter_file_fails(case_dir):
    path = case_dir / "parameters.json"
    path.write_text('{"corner": "tt", "gm1": 5e-3,')
    with pytest.raises(params.ParameterError, match="not JSON"):
        params.load(path)


def test_parameter_file_missing_a_key_fails(case_dir):
    data = asdict(circuit())
    del data["gm2"]
    path = case_dir / "parameters.json"
    path.write_text(json.dumps(data))
    with pytest.raises(params.ParameterError, match="missing gm2"):
        params.load(path)


def test_parameter_file_with_a_bad_number_fails(case_dir):
    data = asdict(circuit(gm2=12e-3))
    data["rlb"] = "682"
    path = case_dir / "parameters.json"
    path.write_text(json.dumps(data))
    with pytest.raises(params.ParameterError, match="rlb"):
        params.load(path)


# WIRE LOADS
def test_wire_loads_of_the_top_level():
    loads = params.wire_loads(ROOT / "cells/coldwake_lna.spice")
    assert set(loads) == {"s1", "d1", "out", *BIAS_NETS}
    assert all(0 < c < 1e-12 for c in loads.values())


@pytest.mark.parametrize("text, value", [("25f", 25e-15), ("1.5p", 1.5e-12), ("2meg", 2e6), ("10", 10.0)])
def test_spice_numbers(text, value):
    assert params.spice_number(text) == pytest.approx(value)


# MODES
def test_unset_mode_is_low():
    assert modes.from_environment({}) == "low"


@pytest.mark.parametrize("medium, high, mode", [("0", "0", "low"), ("1.0", None, "medium"), ("1", "0.0", "medium"),
                                                ("1.0", "1.0", "high")])
def test_mode_from_signoff_values(medium, high, mode):
    environ = {name: value for name, value in zip(modes.PIN_VARIABLES, (medium, high)) if value is not None}
    assert modes.from_environment(environ) == mode


@pytest.mark.parametrize("value", ["2", "0.5", "-1", "high", "", "nan"])
def test_bad_mode_value_fails(value):
    with pytest.raises(params.ParameterError, match=f"SIGNOFF_MODE_HIGH must be 0 or 1, it is '{value}'"):
        modes.from_environment({"SIGNOFF_MODE_MEDIUM": "1", "SIGNOFF_MODE_HIGH": value})


def test_high_pin_alone_is_no_mode():
    with pytest.raises(params.ParameterError, match="is no mode"):
        modes.from_environment({"SIGNOFF_MODE_HIGH": "1"})


def test_battery_gain_known_answer():
    # 4 / (0.76 + 0.23 * 2 + 0.01 * 4)
    assert modes.battery_gain({"low": 1.0, "medium": 2.0, "high": 4.0}) == pytest.approx(4 / 1.26, rel=1e-12)
    assert modes.battery_gain({"low": 3.0, "medium": 3.0, "high": 3.0}) == pytest.approx(1.0)


def test_usage_adds_up_to_one():
    assert sum(modes.USAGE.values()) == pytest.approx(1.0)


# TOY TOP LEVEL
# Its supply current is 1 mA plus 1 mA for each mode pin that is high, and the toy drivers
# draw 1 mA each from vdd, which the model's supply reading must leave out.
TOY_TOP = """.subckt coldwake_lna rf_in rf_out en mode_medium mode_high vdd vss
ibase vdd vss 1m
gmedium vdd vss mode_medium vss {1m/1.2}
ghigh vdd vss mode_high vss {1m/1.2}
rin rf_in vss 50
rout rf_out vss 1k
.ends coldwake_lna
"""
TOY_DRIVER = """.subckt en_driver in out vdd vss
bout out vss v = v(vdd) - v(in)
rsupply vdd vss 1.2k
.ends en_driver
"""


def test_supply_current_follows_the_mode_pins(case_dir):
    (case_dir / "cells").mkdir()
    (case_dir / "benches").mkdir()
    (case_dir / "cells/coldwake_lna.spice").write_text(TOY_TOP)
    (case_dir / "benches/en_driver.spice").write_text(TOY_DRIVER)
    (case_dir / "header.spice").write_text(".param vdd=1.2\n")
    (case_dir / "netlist.spice").write_text("")
    current = {mode: blocks.supply_current(case_dir / "header.spice", case_dir / "netlist.spice", case_dir,
                                           case_dir, mode)
               for mode in modes.MODES}
    assert current["low"] == pytest.approx(1e-3, rel=1e-6)
    assert current["medium"] == pytest.approx(2e-3, rel=1e-6)
    assert current["high"] == pytest.approx(3e-3, rel=1e-6)


# DECKS AND PORTS
def subckt_ports(name):
    for path in [*(ROOT / "cells").glob("*.spice"), ROOT / "benches/en_driver.spice"]:
        match = re.search(rf"(?im)^\.subckt\s+{name}\s+(.*)$", path.read_text())
        if match:
            return match.group(1).split()
    raise AssertionError(f"no subcircuit {name} in cells/ or the driver")


def instances(lines):
    return [line.split() for line in lines if line.lower().startswith("x")]


def test_block_instances_have_the_cells_ports():
    found = [fields_ for block in blocks.BLOCKS.values() for fields_ in instances(block["instance"].split("\n"))]
    found += instances(blocks.testbench("test", "header", "netlist", ROOT, "low"))
    assert {fields_[-1] for fields_ in found} >= {"lna_core", "lna_tail", "out_buf", "en_ctrl", "bias_ref",
                                                  "coldwake_lna"}
    for fields_ in found:
        assert len(fields_) - 2 == len(subckt_ports(fields_[-1])), " ".join(fields_)


@pytest.mark.parametrize("name, lines", [("core", ("mhr",)), ("bias", ("mmb", "mhb", "mhr"))])
def test_block_decks_force_the_mode_lines(name, lines):
    op = {net: 0.5 for net in blocks.CIRCUIT_NETS}
    deck = blocks.block_deck(name, "header", "netlist", op)
    for line in lines:
        assert f"v_{line} {line} 0 dc 0.5 ac 0" in deck


@pytest.mark.parametrize("mode", list(modes.MODES))
def test_two_tone_deck_runs_in_the_mode(mode):
    deck = bench.two_tone_deck((ROOT / "benches/two_tone.sp").read_text(), "header", "netlist", mode)
    medium, high = modes.MODES[mode]
    assert re.findall(r"(?m)^\.param mode_medium=.*$", deck) == [f".param mode_medium={medium} mode_high={high}"]


def test_two_tone_deck_without_mode_parameters_fails():
    with pytest.raises(ngspice.SimulationError, match="0 .param lines for the mode pins"):
        bench.two_tone_deck("title\nvdd vdd 0 {vdd}\n.end\n", "header", "netlist", "high")


# THE SOLVER AGAINST NGSPICE
def test_intercept_agrees_with_a_transient_of_the_same_equations(case_dir):
    # The model's small-signal circuit and its Taylor terms, run by ngspice as controlled
    # sources with two -50 dBm tones, far enough below the intercept that fifth-order products
    # stay out of it. The third-order solution must give the same intercept.
    cc = {("boost", "g1"): 1e-12, ("s1", "g2"): 2e-12, ("g1", "s1"): 20e-15, ("g2", "boost"): 50e-15,
          ("d1", "gf"): 0.5e-12, ("gf", "out"): 30e-15}
    poly = {name: [] for name in distortion.DEVICES}
    poly["m1"] = [[2, 0, 0, 0.02], [1, 1, 0, -0.05], [0, 2, 0, 0.03], [3, 0, 0, 0.02], [2, 1, 0, -0.1],
                  [1, 0, 1, 0.01], [0, 1, 2, 0.05]]
    poly["m2"] = [[2, 0, 0.05], [3, 0, 0.1]]
    poly["mf"] = [[2, 0, 0.03], [1, 1, -0.06], [3, 0, 0.06], [2, 1, -0.1]]
    p = circuit(gm1=4.5e-3, gmb1=0.5e-3, gds1=0.45e-3, gm2=10e-3, gds2=0.5e-3, rb1=25e3, rb2=12e3,
                g_tail=0.3e-3, c_core=coupling(cc), c_wire={node: 20e-15 for node in lna.NODES},
                poly=poly)
    tone_dbm = -50.0
    emf = math.sqrt(8 * 50 * 1e-3 * 10 ** (tone_dbm / 10))

    waves = load_waveforms(behavioural.simulate(p, emf, case_dir), ("time", "v(out)", "v(src)"), 100)
    waves["v(rf_out)"] = waves["v(out)"]
    transient = two_tone.measure(waves)["iip3_dbm"]
    assert distortion.intercept_dbm(p, tone_dbm=tone_dbm) == pytest.approx(transient, abs=0.1)


# NGSPICE LOGS
RECOVERED = """Warning: singular matrix:  check node xdut.xcore.n1

Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
"""


def test_singular_start_that_gmin_stepping_solves_passes():
    assert ngspice.problems("gain_db = 16.0\n" + RECOVERED) == []


@pytest.mark.parametrize("log", [
    "Warning: singular matrix:  check node n1\nNote: Starting dynamic gmin stepping\n"
    "Warning: Dynamic gmin stepping failed\n",
    "Warning: singular matrix:  check node n1\n",
    "Error: no such vector gain_db\n",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-9\n",
])
def test_logs_that_void_a_run(log):
    assert ngspice.problems(log)
