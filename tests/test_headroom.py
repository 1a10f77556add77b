import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches/headroom.sp"
DEVICES = {"m1": "xdut.xcore.xm1", "m3": "xdut.xcore.xm3", "tail": "xdut.xtail.xmt", "sink": "xdut.xbuf.xms"}


def device_lines():
    lines = []
    for name, path in DEVICES.items():
        device = f"@n.{path}.nsg13_lv_nmos"
        lines += [f"let {name}_device_mv = 1e3*({device}[vds] - {device}[vdss])",
                  f'echo "{name}_device_mv = $&{name}_device_mv"']
    return lines


def run_case(case_dir, deck_text):
    deck = case_dir / "headroom_devices.sp"
    deck.write_text(deck_text)
    config = case_dir / "headroom_devices.toml"
    config.write_text('include = "signoff/coldwake.toml"\n\n[[bench]]\nname = "headroom_devices"\n'
                      f'deck = "{deck.relative_to(ROOT)}"\n')
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not installed")
    run = subprocess.run(["signoff", "sim", str(config.relative_to(ROOT)), "headroom_devices", "--schematic",
                          "--corner", "tt", "--samples", "0", "--out", str(case_dir / "run")],
                         cwd=ROOT, capture_output=True, text=True, timeout=300)
    line = next((l for l in run.stdout.splitlines() if l.startswith("headroom_devices tt:")), None)
    assert line is not None, run.stdout + run.stderr
    return dict((name, float(value)) for name, value in re.findall(r"(\w+)=([-+0-9.eE]+)", line))


def test_copies_track_the_devices(case_dir):
    # On the schematic the devices keep their names, so each copy's margin can be set beside
    # the margin that the model reports for the device itself.
    text = DECK.read_text().replace(".endc", "\n".join(device_lines()) + "\n.endc")
    figures = run_case(case_dir, text)
    for name in DEVICES:
        assert abs(figures[f"{name}_margin_mv"] - figures[f"{name}_device_mv"]) < 0.5, name
    least = min(figures[f"{name}_margin_mv"] for name in DEVICES)
    assert figures["headroom_mv"] == pytest.approx(least, abs=1e-6)


def test_a_copy_on_the_wrong_node_is_seen(case_dir):
    # The cascode copy driven from s1 instead of x reads far from the device.
    text = DECK.read_text().replace("e_m3s m3s 0 xdut.xcore.x 0 1", "e_m3s m3s 0 rf_in 0 1")
    text = text.replace(".endc", "\n".join(device_lines()) + "\n.endc")
    figures = run_case(case_dir, text)
    assert abs(figures["m3_margin_mv"] - figures["m3_device_mv"]) > 50
