import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parents[1] / "benches" / "psrr.sp"
K = 1.380649e-23

# A linear stand-in for the LNA with known transfers. rf_out is a load resistor fed by two
# transconductances, one from the pin and one from vdd, so the load's own noise is the only noise.
GM_PIN = 4e-3
GM_VDD = 5e-5
R_LOAD = 1e3
TOY = f""".param vdd=1.2
.subckt en_driver in out vdd vss
rdrive out vss 1k noisy=0
.ends en_driver
.subckt coldwake_lna rf_in rf_out en mode_medium mode_high vdd vss
rin rf_in vss 50 noisy=0
gpin vss rf_out rf_in vss {GM_PIN}
gvdd vss rf_out vdd vss {GM_VDD}
rload rf_out vss {R_LOAD}
ed1 d1 vss vdd vss 0.1
.ends coldwake_lna
"""


def figures(case_dir, deck_text):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    (case_dir / "toy.spice").write_text(TOY)
    text = re.sub(r"^\.include .*coldwake_lna\.spice$", ".include toy.spice", deck_text, flags=re.M)
    text = re.sub(r"^\.include .*en_driver\.spice$", "", text, flags=re.M)
    deck = case_dir / "psrr_toy.sp"
    deck.write_text(text)
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=case_dir, capture_output=True, text=True,
                         timeout=120)
    found = dict(re.findall(r"^(\w+) = (\S+)$", run.stdout, re.M))
    assert run.returncode == 0 and "psrr_db" in found, run.stdout + run.stderr
    return {name: float(value) for name, value in found.items()}


def load(freq):
    # rload beside the bench's 150 fF
    return 1 / (1 / R_LOAD + 2j * math.pi * freq * 150e-15)


def expected():
    freq = 2.44e9
    block = 1 / (2j * math.pi * freq * 10e-12)
    pin = 50 / (50 + 50 + block)  # rf_in per volt of source EMF
    emf = abs(pin * GM_PIN * load(freq))
    vdd = abs(GM_VDD * load(freq))
    # rload's noise current sees the same load, so it reads sqrt(4kT/R)*|load| at rf_out
    temp = 300.15  # .temp of a plain run
    noise = 4 * K * temp / R_LOAD * abs(load(freq)) ** 2
    factor = 1 + noise / (emf ** 2 * 4 * K * 290 * 50)
    return {
        "psrr_db": 20 * math.log10(GM_PIN / GM_VDD),
        "vdd_db": 20 * math.log10(vdd),
        "ripple_1mhz_mv": 1 / abs(GM_VDD * load(1e6)),
        "vdd_noise_nv": 1e9 * math.sqrt(factor * (10 ** 0.05 - 1) * 4 * K * 290 * 50) * emf / vdd,
    }


def test_known_transfers(case_dir):
    found = figures(case_dir, BENCH.read_text())
    for name, value in expected().items():
        assert found[name] == pytest.approx(value, rel=1e-3), name


def test_swapped_drives_are_seen(case_dir):
    # With the two AC drives left as they were, the vdd figure reads the pin's transfer.
    text = BENCH.read_text().replace("alter @vsrc[acmag] = 0\nalter @vdd[acmag] = 1\n", "", 1)
    found = figures(case_dir, text)
    assert abs(found["psrr_db"] - expected()["psrr_db"]) > 10
