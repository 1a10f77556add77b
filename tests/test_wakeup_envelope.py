import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "wakeup_envelope.py"
sys.path.insert(0, str(SCRIPT.parent))
sys.path.insert(0, str(Path(__file__).parent))

import damage  # noqa: E402
import wakeup_envelope  # noqa: E402

FREQ = 2.44e9
PERIOD = 1 / FREQ
STOP = 2.5e-6
VDD = 1.2
IN_AMPLITUDE = 3.162e-3  # -40 dBm into 50 ohm
OUT_AMPLITUDE = 4 * IN_AMPLITUDE
TAU = 100e-9
BAND_DB = 0.5


# WAVEFORM GENERATOR

def sample_times(step=10e-12, jitter=0.0, seed=1):
    count = int(STOP / step) + 1
    if not jitter:
        return np.linspace(0, STOP, count)
    rng = np.random.default_rng(seed)
    steps = step * (1 + jitter * rng.uniform(-1, 1, count))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= STOP]


def enable(time, t_edge, rising=True):
    ramp = np.clip((time - t_edge) / 50e-12 + 0.5, 0, 1)
    return VDD * (ramp if rising else 1 - ramp)


def settling(time, t_on, tau=TAU):
    return np.where(time > t_on, 1 - np.exp(-np.clip(time - t_on, 0, None) / tau), 0.0)


def excursion(time, start, stop, db):
    return np.where((time >= start) & (time < stop), 10 ** (db / 20), 1.0)


def waveforms(time, t_edge=0.2e-6, envelope=None, offset=0.0, second=0.0, rising=True):
    if envelope is None:
        envelope = settling(time, t_edge)
    phase = 2 * np.pi * FREQ * time
    out = offset + OUT_AMPLITUDE * envelope * (np.sin(phase + 0.7) + second * np.cos(2 * phase + 0.3))
    return {
        "time": time,
        "v(rf_out)": out,
        "v(rf_in)": IN_AMPLITUDE * np.sin(phase),
        "v(en)": enable(time, t_edge, rising),
    }


def write_case(path, waves, columns=("time", "v(rf_out)", "v(rf_in)", "v(en)")):
    data = np.column_stack([waves[name] for name in columns])
    header = "".join(f" {name:<16}" for name in columns)
    np.savetxt(path, data, fmt="%.8e", delimiter="  ", header=header, comments="")
    return path


def run_script(*args, env_dir=None):
    return damage.run_script(SCRIPT, *args, env_dir=env_dir)


def figures(stdout):
    result = {}
    for line in stdout.splitlines():
        name, _, value = line.partition("=")
        result[name.strip()] = float(value)
    return result


def wake_limit(tau=TAU, band_db=BAND_DB):
    return tau * math.log(1 / (1 - 10 ** (-band_db / 20)))


# KNOWN ANSWERS

def test_exponential_settling():
    result = wakeup_envelope.measure(waveforms(sample_times()))
    assert result["t_wake_us"] * 1e-6 == pytest.approx(wake_limit(), abs=2 * PERIOD)
    assert result["gain_db"] == pytest.approx(20 * math.log10(4), abs=0.05)


def test_gain_follows_amplitude_ratio():
    time = sample_times()
    waves = waveforms(time)
    waves["v(rf_out)"] = waves["v(rf_out)"] / 8
    result = wakeup_envelope.measure(waves)
    assert result["gain_db"] == pytest.approx(20 * math.log10(0.5), abs=0.05)


def test_time_constant_scales_wake():
    time = sample_times()
    result = wakeup_envelope.measure(waveforms(time, envelope=settling(time, 0.2e-6, 2 * TAU)))
    assert result["t_wake_us"] * 1e-6 == pytest.approx(wake_limit(2 * TAU), abs=2 * PERIOD)


def test_jittered_steps_match_uniform():
    uniform = wakeup_envelope.measure(waveforms(sample_times()))
    jittered = wakeup_envelope.measure(waveforms(sample_times(step=11e-12, jitter=0.5)))
    assert jittered["t_wake_us"] == pytest.approx(uniform["t_wake_us"], abs=2 * PERIOD * 1e6)
    assert jittered["gain_db"] == pytest.approx(uniform["gain_db"], abs=0.02)


def test_offset_and_harmonic_ignored():
    time = sample_times()
    clean = wakeup_envelope.measure(waveforms(time))
    dirty = wakeup_envelope.measure(waveforms(time, offset=0.6, second=0.3))
    assert dirty["t_wake_us"] == pytest.approx(clean["t_wake_us"], abs=PERIOD * 1e6)
    assert dirty["gain_db"] == pytest.approx(clean["gain_db"], abs=0.01)


# EXCURSIONS

@pytest.mark.parametrize("first_db, second_db", [(2.0, 0.8), (0.8, 2.0)])
def test_last_excursion_decides(first_db, second_db):
    time = sample_times()
    envelope = settling(time, 0.2e-6)
    envelope *= excursion(time, 0.8e-6, 0.85e-6, first_db)
    envelope *= excursion(time, 1.3e-6, 1.32e-6, second_db)
    result = wakeup_envelope.measure(waveforms(time, envelope=envelope))
    assert result["t_wake_us"] * 1e-6 == pytest.approx(1.32e-6 - 0.2e-6, abs=PERIOD)


@pytest.mark.parametrize("db", [0.8, -0.8])
def test_excursion_either_side(db):
    time = sample_times()
    envelope = settling(time, 0.2e-6) * excursion(time, 1.0e-6, 1.05e-6, db)
    result = wakeup_envelope.measure(waveforms(time, envelope=envelope))
    assert result["t_wake_us"] * 1e-6 == pytest.approx(1.05e-6 - 0.2e-6, abs=PERIOD)


@pytest.mark.parametrize("db", [0.3, -0.3])
def test_excursion_inside_band_ignored(db):
    time = sample_times()
    envelope = settling(time, 0.2e-6) * excursion(time, 1.0e-6, 1.05e-6, db)
    result = wakeup_envelope.measure(waveforms(time, envelope=envelope))
    assert result["t_wake_us"] * 1e-6 == pytest.approx(wake_limit(), abs=2 * PERIOD)


# ENABLE EDGE

def test_edge_moves_with_output():
    time = sample_times()
    early = wakeup_envelope.measure(waveforms(time, t_edge=0.2e-6))
    late = wakeup_envelope.measure(waveforms(time, t_edge=0.5e-6))
    assert late["t_wake_us"] == pytest.approx(early["t_wake_us"], abs=PERIOD * 1e6)


def test_edge_moves_against_fixed_output():
    time = sample_times()
    envelope = settling(time, 0.6e-6)
    early = wakeup_envelope.measure(waveforms(time, t_edge=0.2e-6, envelope=envelope))
    late = wakeup_envelope.measure(waveforms(time, t_edge=0.5e-6, envelope=envelope))
    assert early["t_wake_us"] * 1e-6 == pytest.approx(0.4e-6 + wake_limit(), abs=2 * PERIOD)
    assert late["t_wake_us"] * 1e-6 == pytest.approx(0.1e-6 + wake_limit(), abs=2 * PERIOD)


def test_already_settled_output():
    time = sample_times()
    result = wakeup_envelope.measure(waveforms(time, envelope=np.ones_like(time)))
    assert 0 <= result["t_wake_us"] * 1e-6 <= PERIOD


def test_falling_enable_fails():
    with pytest.raises(wakeup_envelope.MeasurementError):
        wakeup_envelope.measure(waveforms(sample_times(), rising=False))


def test_enable_never_rises_fails():
    waves = waveforms(sample_times())
    waves["v(en)"] = np.zeros_like(waves["time"])
    with pytest.raises(wakeup_envelope.MeasurementError):
        wakeup_envelope.measure(waves)


def test_missing_tone_fails():
    waves = waveforms(sample_times())
    waves["v(rf_out)"] = np.full_like(waves["time"], 0.6)
    with pytest.raises(wakeup_envelope.MeasurementError):
        wakeup_envelope.measure(waves)


def test_unsettled_end_fails():
    time = sample_times()
    envelope = settling(time, 0.2e-6) * excursion(time, 2.4e-6, 2.45e-6, 2.0)
    with pytest.raises(wakeup_envelope.MeasurementError):
        wakeup_envelope.measure(waveforms(time, envelope=envelope))


# COMMAND LINE

def test_signoff_style_run(case_dir):
    write_case(case_dir / "wakeup.dat", waveforms(sample_times(jitter=0.5)))
    result = run_script(env_dir=case_dir)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert set(values) == {"t_wake_us", "gain_db"}
    assert values["t_wake_us"] * 1e-6 == pytest.approx(wake_limit(), abs=2 * PERIOD)
    assert values["gain_db"] == pytest.approx(20 * math.log10(4), abs=0.05)


def test_file_option(case_dir):
    path = write_case(case_dir / "moved.dat", waveforms(sample_times(), t_edge=0.5e-6))
    result = run_script("--file", str(path), "--band-db", "1.0", "--settle-fraction", "0.2")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["t_wake_us"] * 1e-6 == pytest.approx(wake_limit(band_db=1.0), abs=2 * PERIOD)


def truncate_fields(path):
    lines = path.read_text().splitlines(keepends=True)
    lines[5000] = " ".join(lines[5000].split()[:3]) + "\n"
    path.write_text("".join(lines))


def keep_rows(count):
    def spoil(path):
        lines = path.read_text().splitlines(keepends=True)
        path.write_text("".join(lines[:count + 1]))
    return spoil


def drop_column(path):
    waves = waveforms(sample_times())
    write_case(path, waves, columns=("time", "v(rf_out)", "v(rf_in)"))


@pytest.mark.parametrize("spoil", [
    pytest.param(lambda path: path.unlink(), id="missing-file"),
    pytest.param(lambda path: path.write_text(""), id="empty-file"),
    pytest.param(keep_rows(0), id="header-only"),
    pytest.param(keep_rows(50), id="too-few-points"),
    pytest.param(drop_column, id="missing-column"),
    pytest.param(damage.replace_line(5000, "1.0e-07  4.2e-03  garbage  0.0\n"), id="garbled-line"),
    pytest.param(truncate_fields, id="short-line"),
    pytest.param(damage.insert_nan(20000), id="nan"),
])
def test_bad_file_prints_no_figure(case_dir, spoil):
    path = write_case(case_dir / "wakeup.dat", waveforms(sample_times()))
    spoil(path)
    result = run_script(env_dir=case_dir)
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert result.stderr.strip()


def test_no_signoff_dir_fails():
    result = run_script()
    assert result.returncode != 0
    assert result.stdout == ""
