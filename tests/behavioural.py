import subprocess

import numpy as np

from model import distortion, lna

CAPACITANCE_FLOOR = 1e-20


def product(term, controls):
    """A Taylor term as an ngspice expression, with repeated products rather than ^, which
    ngspice takes of the magnitude."""
    factors = [f"v({controls[index]})" for index in distortion.factors(term)]
    return "*".join([f"{term[-1]:.12g}"] + factors)


def netlist(p, emf, f_low, f_high):
    """The model's own equations as an ngspice circuit of controlled sources, driven by two tones."""
    frequency = 2.44e9
    conductance = lna.admittance(p, 0.0).real
    capacitance = (lna.admittance(p, frequency) - lna.admittance(p, 0.0)).imag / (2 * np.pi * frequency)
    lines = ["model equations as controlled sources",
             f"vtone1 src mid sin(0 {emf:.9g} {f_low:.9g})",
             f"vtone2 mid 0 sin(0 {emf:.9g} {f_high:.9g})",
             f"gsource 0 port src 0 {1 / lna.RS:.9g}"]

    # Conductances, then capacitances through the derivative of each node
    for i, row in enumerate(lna.NODES):
        for j, column in enumerate(lna.NODES):
            if conductance[i, j]:
                lines.append(f"g_{row}_{column} {row} 0 {column} 0 {conductance[i, j]:.12g}")
    for node in lna.NODES:
        lines += [f"e_{node} copy_{node} 0 {node} 0 1", f"c_{node} copy_{node} sense_{node} 1",
                  f"v_{node} sense_{node} 0 0"]
    for i, row in enumerate(lna.NODES):
        for j, column in enumerate(lna.NODES):
            if abs(capacitance[i, j]) > CAPACITANCE_FLOOR:
                lines.append(f"f_{row}_{column} {row} 0 v_{column} {capacitance[i, j]:.12g}")

    # Nonlinear currents
    for device, spec in distortion.DEVICES.items():
        terms = [product(term, spec["controls"]) for term in p.poly[device] if sum(term[:-1]) in (2, 3)]
        if terms:
            start, end = (node or "0" for node in spec["branch"])
            lines.append(f"b_{device} {start} {end} i = " + " + ".join(terms))

    lines += [".options method=trap reltol=1e-6 abstol=1e-15 vntol=1e-12",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "tran 5p 300n 90n 5p", "wrdata two_tone.dat v(out) v(src)", ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(p, emf, folder, f_low=2.435e9, f_high=2.445e9):
    (folder / "equations.sp").write_text(netlist(p, emf, f_low, f_high))
    done = subprocess.run(["ngspice", "-b", "equations.sp"], cwd=folder, capture_output=True, text=True,
                          timeout=600)
    if done.returncode != 0 or not (folder / "two_tone.dat").is_file():
        raise RuntimeError(f"ngspice failed on the model's equations:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return folder / "two_tone.dat"
