import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "two_tone.py"
sys.path.insert(0, str(SCRIPT.parent))
sys.path.insert(0, str(Path(__file__).parent))

import damage  # noqa: E402
import two_tone  # noqa: E402
from waveform_file import MeasurementError  # noqa: E402

LOW, HIGH = 2.435e9, 2.445e9
SOURCE = 20e-3  # open-circuit amplitude of each tone, -30 dBm available from 50 ohm
PIN_DBM = 10 * math.log10(SOURCE**2 / 400 / 1e-3)


# WAVEFORM GENERATOR

def times(step=10e-12, start=90e-9, stop=300e-9):
    return np.arange(start, stop + step / 2, step)


def source(time, second=1.0):
    return SOURCE * (np.sin(2 * np.pi * LOW * time) + second * np.sin(2 * np.pi * HIGH * time))


def tones(time, fundamental, lower, upper):
    phase = lambda freq: 2 * np.pi * freq * time + 0.4
    return (0.5 + fundamental * (np.cos(phase(LOW)) + np.cos(phase(HIGH)))
            + lower * np.cos(phase(2 * LOW - HIGH)) + upper * np.cos(phase(2 * HIGH - LOW)))


def cubic(time, gain, c3):
    pin = source(time) / 2
    return 0.5 + gain * pin - c3 * pin**3


def waves(time, output, src=None):
    return {"time": time, "v(rf_out)": output, "v(src)": source(time) if src is None else src}


def write_case(path, data, columns=("time", "v(rf_out)", "v(src)")):
    np.savetxt(path, np.column_stack([data[name] for name in columns]), fmt="%.10e",
               header=" ".join(columns), comments="")
    return path


def run_script(*args, env_dir=None):
    return damage.run_script(SCRIPT, *args, env_dir=env_dir)


# KNOWN ANSWERS

@pytest.mark.parametrize("gain, c3", [(5.0, 200.0), (5.0, 800.0), (2.0, 50.0)])
def test_cubic_intercept(gain, c3):
    # For y = g·x - c·x^3 and two tones of amplitude a at the pin, each third-order product is
    # 3/4·c·a^3 and each fundamental g·a - 9/4·c·a^3.
    time = times()
    result = two_tone.measure(waves(time, cubic(time, gain, c3)))
    a = SOURCE / 2
    im3_dbc = 20 * math.log10(0.75 * c3 * a**3 / (gain * a - 2.25 * c3 * a**3))
    assert result["pin_dbm"] == pytest.approx(PIN_DBM, abs=0.01)
    assert result["im3_dbc"] == pytest.approx(im3_dbc, abs=0.05)
    assert result["iip3_dbm"] == pytest.approx(PIN_DBM - im3_dbc / 2, abs=0.03)


def test_small_signal_intercept():
    # At -30 dBm and g = 5, c = 200 the compression term moves the answer by under 0.1 dB, so
    # the intercept is close to the ideal 10·log10(4/3·g/c·4/400/1e-3).
    time = times()
    result = two_tone.measure(waves(time, cubic(time, 5.0, 200.0)))
    ideal = 10 * math.log10(4 / 3 * 5.0 / 200.0 * 4 / 400 / 1e-3)
    assert result["iip3_dbm"] == pytest.approx(ideal, abs=0.1)


@pytest.mark.parametrize("lower, upper", [(1e-3, 2e-4), (2e-4, 1e-3)])
def test_worse_product_decides(lower, upper):
    time = times()
    result = two_tone.measure(waves(time, tones(time, 50e-3, lower, upper)))
    assert result["im3_dbc"] == pytest.approx(20 * math.log10(1e-3 / 50e-3), abs=0.02)


def test_jittered_steps():
    rng = np.random.default_rng(3)
    steps = 10e-12 * (1 + 0.5 * rng.uniform(-1, 1, 30000))
    time = 90e-9 + np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= 300e-9]
    result = two_tone.measure(waves(time, tones(time, 50e-3, 1e-3, 1e-3)))
    assert result["im3_dbc"] == pytest.approx(-33.98, abs=0.02)


# BAD INPUT

def test_linear_output_fails():
    time = times()
    with pytest.raises(MeasurementError):
        two_tone.measure(waves(time, tones(time, 50e-3, 0.0, 0.0)))


def test_unequal_source_tones_fail():
    time = times()
    with pytest.raises(MeasurementError):
        two_tone.measure(waves(time, cubic(time, 5.0, 200.0), src=source(time, second=0.5)))


def test_short_run_fails():
    time = times(start=200e-9)
    with pytest.raises(MeasurementError):
        two_tone.measure(waves(time, cubic(time, 5.0, 200.0)))


def test_coarse_step_fails():
    time = times(step=50e-12)
    with pytest.raises(MeasurementError):
        two_tone.measure(waves(time, cubic(time, 5.0, 200.0)))


# COMMAND LINE

def test_signoff_style_run(case_dir):
    time = times()
    write_case(case_dir / "two_tone.dat", waves(time, cubic(time, 5.0, 200.0)))
    result = run_script(env_dir=case_dir)
    assert result.returncode == 0, result.stderr
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(values) == {"pin_dbm", "im3_dbc", "iip3_dbm"}
    assert float(values["pin_dbm"]) == pytest.approx(PIN_DBM, abs=0.01)


def drop_source(path):
    time = times()
    write_case(path, waves(time, cubic(time, 5.0, 200.0)), columns=("time", "v(rf_out)"))


@pytest.mark.parametrize("spoil", [
    pytest.param(lambda path: path.unlink(), id="missing-file"),
    pytest.param(lambda path: path.write_text(""), id="empty-file"),
    pytest.param(drop_source, id="missing-column"),
    pytest.param(damage.replace_line(1000, "1.0e-07  garbage  0.0\n"), id="garbled-line"),
    pytest.param(damage.insert_nan(2000), id="nan"),
])
def test_bad_file_prints_no_figure(case_dir, spoil):
    time = times()
    path = write_case(case_dir / "two_tone.dat", waves(time, cubic(time, 5.0, 200.0)))
    spoil(path)
    result = run_script(env_dir=case_dir)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.strip()


def test_no_signoff_dir_fails():
    result = run_script()
    assert result.returncode != 0
    assert result.stdout == ""
