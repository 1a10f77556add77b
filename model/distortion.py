import numpy as np

from . import lna

# Each nonlinear current: the nodes it flows from and to, and the node voltages that control
# it, in the order of its Taylor coefficients. None is AC ground.
DEVICES = {
    "m1": {"branch": ("x", "s1"), "controls": ("g1", "s1", "x")},
    "m3": {"branch": ("d1", "x"), "controls": ("x", "d1")},
    "m2": {"branch": ("boost", None), "controls": ("g2", "boost")},  # R2 and XSRH too, see blocks.py
    "tail": {"branch": ("s1", None), "controls": ("s1",)},
    "mf": {"branch": ("dbuf", "out"), "controls": ("gf", "out")},
}


def controls(v, device):
    return [v[node] for node in DEVICES[device]["controls"]]


def inject(currents):
    """Node injections for currents, each flowing from the first node of its branch to the second."""
    injected = {}
    for device, current in currents.items():
        start, end = DEVICES[device]["branch"]
        if start:
            injected[start] = injected.get(start, 0.0) - current
        if end:
            injected[end] = injected.get(end, 0.0) + current
    return injected


def factors(term):
    """Control indices multiplied in a Taylor term, for example [0, 0, 1] for u0² u1."""
    return [index for index, power in enumerate(term[:-1]) for _ in range(int(power))]


def second_order(terms, main, other):
    """Currents at f_main - f_other and at 2 f_main from the quadratic terms."""
    difference = double = 0.0
    for term in terms:
        index = factors(term)
        if len(index) != 2:
            continue
        x, y = index
        difference += term[-1] * (main[x] * np.conj(other[y]) + main[y] * np.conj(other[x])) / 2
        double += term[-1] * main[x] * main[y] / 2
    return difference, double


def third_order(terms, main, other, difference, double):
    """Current at 2 f_main - f_other: cubic terms of the fundamentals, and quadratic terms that
    mix a fundamental with a second-order voltage."""
    current = 0.0
    for term in terms:
        index = factors(term)
        if len(index) == 3:
            x, y, z = index
            current += term[-1] * (main[x] * main[y] * np.conj(other[z]) + main[x] * np.conj(other[y]) * main[z]
                                  + np.conj(other[x]) * main[y] * main[z]) / 4
        elif len(index) == 2:
            x, y = index
            current += term[-1] * (main[x] * difference[y] + double[y] * np.conj(other[x])
                                  + main[y] * difference[x] + double[x] * np.conj(other[y])) / 2
    return current


def third_order_product(p, f_main, f_other, emf, node="out"):
    """Phasors of the third-order product at 2 f_main - f_other and of the f_main tone at a node,
    by nonlinear currents in the linear circuit."""
    first_main = lna.driven(p, f_main, emf)
    first_other = lna.driven(p, f_other, emf)
    main = {d: controls(first_main, d) for d in DEVICES}
    other = {d: controls(first_other, d) for d in DEVICES}

    # Second order
    pairs = {d: second_order(p.poly[d], main[d], other[d]) for d in DEVICES}
    at_difference = lna.solve(p, f_main - f_other, inject({d: pair[0] for d, pair in pairs.items()}))
    at_double = lna.solve(p, 2 * f_main, inject({d: pair[1] for d, pair in pairs.items()}))

    # Third order
    currents = {d: third_order(p.poly[d], main[d], other[d], controls(at_difference, d), controls(at_double, d))
                for d in DEVICES}
    product = lna.solve(p, 2 * f_main - f_other, inject(currents))
    return product[node], first_main[node]


def intercept_dbm(p, f_low=2.435e9, f_high=2.445e9, tone_dbm=-30.0):
    """Input intercept from the worse of the two third-order products, in dBm available a tone."""
    emf = np.sqrt(8 * lna.RS * 1e-3 * 10 ** (tone_dbm / 10))
    intercepts = []
    for main, other in ((f_low, f_high), (f_high, f_low)):
        product, fundamental = third_order_product(p, main, other, emf)
        intercepts.append(tone_dbm + 20 * np.log10(abs(fundamental) / abs(product)) / 2)
    return worst_intercept(intercepts)


def worst_intercept(intercepts):
    return min(intercepts)
