import os
import re
import sys
from pathlib import Path

import numpy as np

from . import blocks, distortion, lna, modes, ngspice, params, receiver

ROOT = Path(__file__).resolve().parents[1]
BAND = np.linspace(2.40e9, 2.48e9, 9)
F_RF = blocks.F_RF
MODE_PARAMETERS = re.compile(r"^\.param mode_medium=\S+ mode_high=\S+[ \t]*$", re.MULTILINE)


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_TEMP",
             "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise params.ParameterError(f"not run by signoff: {', '.join(missing)} unset")
    env = {name[len("SIGNOFF_"):].lower(): os.environ[name] for name in names}
    env["mode"] = modes.from_environment(os.environ)
    return env


# BLOCK SIMULATIONS
def extract(env):
    folder = Path(env["dir"])
    header, netlist = env["header"], env["netlist"]
    circuit = blocks.circuit(header, netlist, ROOT, folder, env["mode"])
    op = {name[len("op_"):]: value for name, value in circuit.items() if name.startswith("op_")}
    core, tail, buffer, bias = (blocks.block(name, header, netlist, op, folder)
                                for name in ("core", "tail", "buffer", "bias"))
    wires = params.wire_loads(ROOT / "cells/coldwake_lna.spice")
    parameters = params.from_blocks(env["corner"], env["mode"], float(env["temp"]), float(env["vdd"]), circuit,
                                    core, tail, buffer, bias, wires, 2 * np.pi * F_RF)
    return parameters, circuit["idd"]


# SUPPLY POWER
def powers(env, idd):
    """Supply power in each mode at the run's corner, W, with the run's own mode from its circuit deck."""
    folder = Path(env["dir"])
    currents = {mode: idd if mode == env["mode"] else blocks.supply_current(env["header"], env["netlist"], ROOT,
                                                                           folder, mode)
                for mode in modes.MODES}
    return {mode: float(env["vdd"]) * current for mode, current in currents.items()}


def two_tone_deck(text, header, netlist, mode):
    """The two-tone bench's deck with the run's models and cells, and its mode pins set to the mode.

    The bench's own .param line for the pins is rewritten, because it follows the header and
    would otherwise hold the pins low."""
    title, _, body = text.partition("\n")
    medium, high = modes.MODES[mode]
    body, count = MODE_PARAMETERS.subn(f".param mode_medium={medium} mode_high={high}", body)
    if count != 1:
        raise ngspice.SimulationError(f"two_tone: the bench holds {count} .param lines for the mode pins, "
                                      "one expected")
    return f"{title}\n.include {header}\n.include {netlist}\n{body.replace('$ROOT', str(ROOT))}"


def two_tone(env):
    """The transistors' own intercept, from the two-tone bench's deck and measurement."""
    sys.path.insert(0, str(ROOT / "benches"))
    import two_tone as measurement
    from waveform_file import MeasurementError, load_waveforms

    folder = Path(env["dir"])
    deck = two_tone_deck((ROOT / "benches/two_tone.sp").read_text(), env["header"], env["netlist"], env["mode"])
    ngspice.run(deck, folder, "two_tone")
    try:
        waves = load_waveforms(folder / "two_tone.dat", measurement.COLUMNS, measurement.MIN_ROWS)
        return measurement.measure(waves)["iip3_dbm"]
    except MeasurementError as error:
        raise ngspice.SimulationError(f"two_tone: {error}")


# FIGURES
def figures(p):
    pin_gain = lna.pin_gain(p, F_RF)
    gain_db = 20 * np.log10(abs(pin_gain))
    boost = lna.boost_gain(p, F_RF)
    f_lna = lna.noise_factor(p, F_RF)
    z_out = lna.output_impedance(p, F_RF)
    emf_gain = lna.emf_gain(p, F_RF, load=False)
    judged, voltage_convention = receiver.sensitivity(f_lna, emf_gain, z_out.real, pin_gain)
    return {
        "gain_db": gain_db,
        "transistor_gain_db": p.transistor_gain_db,
        "gain_delta_db": gain_db - p.transistor_gain_db,
        "s11_db": max(20 * np.log10(abs(lna.s11(p, f))) for f in BAND),
        "a_mag": abs(boost),
        "a_phase_deg": float(np.angle(-boost, deg=True)),
        "a_estimate_mag": abs(lna.boost_estimate(p, F_RF)),
        "rin_ohm": lna.input_impedance(p, F_RF).real,
        "rin_ideal_ohm": lna.ideal_input_resistance(p, F_RF),
        "zout_ohm": z_out.real,
        "nf_db": 10 * np.log10(f_lna),
        "available_gain_db": 10 * np.log10(receiver.available_gain(emf_gain, z_out.real)),
        "sensitivity_dbm": judged,
        "sensitivity_voltage_gain_dbm": voltage_convention,
        "iip3_dbm": distortion.intercept_dbm(p),
        "gm1_ms": p.gm1 * 1e3,
        "gm2_ms": p.gm2 * 1e3,
    }


def main():
    try:
        env = environment()
        parameters, idd = extract(env)
        values = figures(parameters)
        values["transistor_iip3_dbm"] = two_tone(env)
        power = powers(env, idd)
    except (ngspice.SimulationError, params.ParameterError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    # A block that lacks an element shows up as a zero conductance or a singular circuit.
    except (ValueError, ZeroDivisionError, KeyError, np.linalg.LinAlgError) as error:
        print(f"model: the parameters do not make a circuit ({type(error).__name__}: {error})", file=sys.stderr)
        return 1

    values["iip3_delta_db"] = values["iip3_dbm"] - values["transistor_iip3_dbm"]
    values["power_mw"] = power[env["mode"]] * 1e3
    values.update({f"power_{mode}_mw": value * 1e3 for mode, value in power.items()})
    values["battery_gain"] = modes.battery_gain(power)
    bad = [name for name, value in values.items() if not np.isfinite(value)]
    if bad:
        print(f"model: {', '.join(bad)} not finite", file=sys.stderr)
        return 1

    # The parameter file is written only for a run that gave every figure.
    params.save(parameters, Path(env["dir"]) / "parameters.json")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
