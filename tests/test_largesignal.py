import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
sys.path.insert(0, str(BENCHES))
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(Path(__file__).parent))

import blocker  # noqa: E402
import compression  # noqa: E402
import damage  # noqa: E402
import largesignal  # noqa: E402
from waveform_file import MeasurementError  # noqa: E402

FREQ = 2.44e9
PERIOD = 1 / FREQ
STEP = 20e-12
EDGE = 1e-9
BAND_DB = 0.5


def emf(dbm):
    return 2 * math.sqrt(2 * 50 * 10 ** (dbm / 10) / 1000)


def sample_times(stop, step=STEP, jitter=0.5, seed=3):
    rng = np.random.default_rng(seed)
    steps = step * (1 + jitter * rng.uniform(-1, 1, int(stop / step * 1.2)))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def envelope(time, levels, hold):
    # open-circuit amplitude of a source that steps through levels (dBm), hold apiece, 1 ns edges
    times, values = [0.0], [emf(levels[0])]
    for index, level in enumerate(levels):
        if index:
            times.append(index * hold + EDGE)
            values.append(emf(level))
        times.append((index + 1) * hold)
        values.append(emf(level))
    return np.interp(time, times, values)


def write_case(path, waves):
    columns = list(waves)
    np.savetxt(path, np.column_stack([waves[name] for name in columns]), fmt="%.9e",
               header=" ".join(columns), comments="")
    return path


def figures(stdout):
    result = {}
    for line in stdout.splitlines():
        name, _, value = line.partition("=")
        result[name.strip()] = float(value)
    return result


# COMPRESSION CASES

LEVELS = list(range(-40, -12, 2))
HOLD = 60e-9
GAIN = 4.0  # rf_out over the pin amplitude at small signals


def cubic(pin, c3):
    return 0.45 + GAIN * pin - c3 * pin**3


def compression_waves(c3, levels=LEVELS, hold=HOLD, jitter=0.5):
    time = sample_times(len(levels) * hold, jitter=jitter)
    source = envelope(time, levels, hold) * np.sin(2 * np.pi * FREQ * time)
    pin = source / 2
    return {"time": time, "v(rf_out)": cubic(pin, c3), "v(rf_in)": 0.3 + pin, "v(src)": source}


def cubic_p1db(c3, lowest=LEVELS[0]):
    # the fundamental of a cubic is GAIN*A - 3/4*c3*A^3 for a pin amplitude A
    def gain_db(dbm):
        amplitude = emf(dbm) / 2
        return 20 * math.log10(GAIN - 0.75 * c3 * amplitude**2)
    target = gain_db(lowest) - 1
    low, high = lowest, 0.0
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if gain_db(middle) > target else (low, middle)
    return low


@pytest.mark.parametrize("c3", [300.0, 600.0, 1000.0])
def test_cubic_compression(c3):
    result = compression.measure(compression_waves(c3))
    assert result["p1db_dbm"] == pytest.approx(cubic_p1db(c3), abs=0.1)
    assert result["gain_db"] == pytest.approx(20 * math.log10(GAIN), abs=0.05)


def test_no_compression_fails():
    with pytest.raises(MeasurementError):
        compression.measure(compression_waves(0.0))


def test_unsettled_steps_fail():
    waves = compression_waves(1000.0)
    time = waves["time"]
    drift = 1 - 0.1 * ((time % HOLD) / HOLD)  # 0.9 dB over every step
    waves["v(rf_out)"] = 0.45 + (waves["v(rf_out)"] - 0.45) * drift
    with pytest.raises(MeasurementError):
        compression.measure(waves)


def test_steps_found_from_source():
    # the same curve on 100 ns steps reads the same point
    short = compression.measure(compression_waves(1000.0))
    long = compression.measure(compression_waves(1000.0, hold=100e-9))
    assert long["p1db_dbm"] == pytest.approx(short["p1db_dbm"], abs=0.01)


def test_compression_command_line(case_dir):
    write_case(case_dir / "compression.dat", compression_waves(1000.0))
    result = damage.run_script(BENCHES / "compression.py", env_dir=case_dir)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert set(values) == {"p1db_dbm", "gain_db", "s1_lift_mv"}
    assert values["p1db_dbm"] == pytest.approx(cubic_p1db(1000.0), abs=0.1)


# BLOCKER CASES

STOP = 1.6e-6
BURST = (0.3e-6, 0.8e-6)
TAU = 80e-9
DROP = 0.5  # gain share lost at the end of the burst
IDD = (1.2e-3, 2.0e-3)


def burst_envelope(time, level=-10):
    times = [0, BURST[0], BURST[0] + EDGE, BURST[1], BURST[1] + EDGE, STOP]
    return np.interp(time, times, [emf(-40), emf(-40), emf(level), emf(level), emf(-40), emf(-40)])


def blocker_waves(tau=TAU, drop=DROP, late_drop=0.0, jitter=0.5):
    time = sample_times(STOP, jitter=jitter)
    source = burst_envelope(time) * np.sin(2 * np.pi * FREQ * time)
    inside = (time >= BURST[0]) & (time < BURST[1])
    after = time >= BURST[1]
    gain = np.ones_like(time)
    gain[inside] = 1 - drop
    gain[after] = 1 - drop * np.exp(-(time[after] - BURST[1]) / tau) - late_drop
    pin = source / 2
    bump = np.where(inside, 1.0, 0.0)
    waves = {"time": time, "v(rf_out)": 0.45 + GAIN * gain * pin + 0.05 * pin**2, "v(rf_in)": 0.3 + pin + 0.1 * bump,
             "v(src)": source, "i(vdd)": -(IDD[0] + (IDD[1] - IDD[0]) * bump)}
    for index, column in enumerate(blocker.LINES.values()):
        waves[column] = 0.4 + 0.01 * index + 1e-3 * (index + 1) * bump
    return waves


def recovery_limit(tau=TAU, drop=DROP, band_db=BAND_DB):
    return tau * math.log(drop / (1 - 10 ** (-band_db / 20)))


def test_exponential_recovery():
    result = blocker.measure(blocker_waves())
    assert result["recovery_us"] * 1e-6 == pytest.approx(recovery_limit(), abs=2 * PERIOD)
    assert result["gain_db"] == pytest.approx(20 * math.log10(GAIN), abs=0.05)
    assert result["burst_gain_db"] == pytest.approx(20 * math.log10(GAIN * (1 - DROP)), abs=0.05)
    assert result["burst_out_mv"] == pytest.approx(GAIN * (1 - DROP) * emf(-10) / 2 * 1e3, rel=1e-3)


def test_supply_current_and_lines():
    result = blocker.measure(blocker_waves())
    assert result["idd_ma"] == pytest.approx(IDD[0] * 1e3, rel=1e-4)
    assert result["burst_idd_ma"] == pytest.approx(IDD[1] * 1e3, rel=1e-4)
    assert result["s1_lift_mv"] == pytest.approx(100, abs=0.1)
    for index, name in enumerate(blocker.LINES):
        assert result[f"{name}_excursion_mv"] == pytest.approx(index + 1, abs=0.01)


def test_time_constant_scales_recovery():
    result = blocker.measure(blocker_waves(tau=2 * TAU))
    assert result["recovery_us"] * 1e-6 == pytest.approx(recovery_limit(2 * TAU), abs=2 * PERIOD)


def test_gain_inside_band_recovers_at_once():
    result = blocker.measure(blocker_waves(drop=0.03))
    assert result["recovery_us"] * 1e-6 <= 2 * PERIOD


def test_no_return_leaves_recovery_out():
    result = blocker.measure(blocker_waves(late_drop=0.12))
    assert "recovery_us" not in result
    assert "burst_gain_db" in result


def test_no_burst_fails():
    waves = blocker_waves()
    waves["v(src)"] = emf(-40) * np.sin(2 * np.pi * FREQ * waves["time"])
    with pytest.raises(MeasurementError):
        blocker.measure(waves)


def test_blocker_command_line(case_dir):
    write_case(case_dir / "blocker.dat", blocker_waves())
    result = damage.run_script(BENCHES / "blocker.py", env_dir=case_dir)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["recovery_us"] * 1e-6 == pytest.approx(recovery_limit(), abs=2 * PERIOD)


def test_blocker_command_line_no_return(case_dir):
    write_case(case_dir / "blocker.dat", blocker_waves(late_drop=0.12))
    result = damage.run_script(BENCHES / "blocker.py", env_dir=case_dir)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert "recovery_us" not in values and "idd_ma" in values
    assert "never returns" in result.stderr


# DAMAGED FILES

def keep_rows(count):
    def spoil(path):
        lines = path.read_text().splitlines(keepends=True)
        path.write_text("".join(lines[:count + 1]))
    return spoil


def drop_column(name):
    def spoil(path):
        lines = path.read_text().splitlines()
        index = lines[0].split().index(name)
        kept = [" ".join(field for number, field in enumerate(line.split()) if number != index) for line in lines]
        path.write_text("\n".join(kept) + "\n")
    return spoil


DAMAGE = [
    pytest.param(lambda path: path.unlink(), id="missing-file"),
    pytest.param(lambda path: path.write_text(""), id="empty-file"),
    pytest.param(keep_rows(0), id="header-only"),
    pytest.param(keep_rows(50), id="too-few-points"),
    pytest.param(keep_rows(3000), id="cut-short"),
    pytest.param(drop_column("v(src)"), id="missing-column"),
    pytest.param(damage.replace_line(5000, "1.0e-07  4.2e-03  garbage\n"), id="garbled-line"),
    pytest.param(damage.insert_nan(20000), id="nan"),
]


@pytest.mark.parametrize("spoil", DAMAGE)
def test_damaged_compression_file(case_dir, spoil):
    path = write_case(case_dir / "compression.dat", compression_waves(1000.0))
    spoil(path)
    result = damage.run_script(BENCHES / "compression.py", env_dir=case_dir)
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert result.stderr.strip()


@pytest.mark.parametrize("spoil", DAMAGE)
def test_damaged_blocker_file(case_dir, spoil):
    path = write_case(case_dir / "blocker.dat", blocker_waves())
    spoil(path)
    result = damage.run_script(BENCHES / "blocker.py", env_dir=case_dir)
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert result.stderr.strip()


# RECORD GENERATOR

def test_result_lines_parse():
    stdout = ("blocker ss_cold burst_dbm=-10.0 mode_high=0.0 mode_medium=0.0: gain_db=13.9, recovery_us=0.2\n"
              "sparam tt cpad=100f mode_high=1.0 mode_medium=1.0: s11_db=-15.2, mu_min=1.1\n"
              "row s11_high, met on the schematic: -15.2 dB\n")
    found = largesignal.parse(stdout, ["blocker", "sparam"], ["tt", "ss_cold"])
    assert found[("blocker", "ss_cold", (("burst_dbm", -10.0),))] == {"gain_db": 13.9, "recovery_us": 0.2}
    assert found[("sparam", "tt", (("cpad", round(100e-15, 18)),))]["s11_db"] == -15.2
    assert len(found) == 2


def test_mismatch_lines_give_the_highest_sample():
    stdout = ("sparam ss_cold cpad=100f mode_high=0.0 mode_medium=0.0 mismatch: "
              "s11_db=-25.136..-21.465(sigma 2.6), mu_min=1.134..1.1401(sigma 0.00433)\n"
              "noise ss_hot cpad=0f mode_high=0.0 mode_medium=0.0 mismatch: nf_db=6.9..7.1(sigma 0.05)\n")
    found = largesignal.parse(stdout, ["sparam", "noise"], ["ss_cold", "ss_hot"])
    assert found[("sparam", "ss_cold", (("cpad", round(100e-15, 18)), ("samples", 1)))]["s11_db"] == -21.465
    assert found[("noise", "ss_hot", (("cpad", 0.0), ("samples", 1)))] == {"nf_db": 7.1}


def test_a_garbled_mismatch_line_is_an_error():
    with pytest.raises(largesignal.RecordError):
        largesignal.parse("noise ss_hot cpad=0f mismatch: nf_db=6.9..(sigma)\n", ["noise"], ["ss_hot"])


def test_capacitance_limit_interpolates():
    assert largesignal.capacitance_limit({0: -12.0, 100: -11.0, 200: -9.0}) == (pytest.approx(150.0), False)
    assert largesignal.capacitance_limit({0: -12.0, 100: -11.0}) == (100, True)
    assert largesignal.capacitance_limit({0: -9.0})[0] is None


def test_limit_sentence_names_the_worst_case():
    text = largesignal.limit_sentence({0: -12.0, 100: -11.0, 200: -9.0}, {200: "ss_cold in the low mode"},
                                      "every corner")
    assert "150 fF" in text and "ss_cold in the low mode" in text


def test_capacitance_limit_takes_the_row_of_each_figure():
    nf = {0: 7.0, 100: 7.2, 200: 7.6}
    assert largesignal.capacitance_limit(nf, 7.5) == (pytest.approx(175.0), False)
    assert largesignal.capacitance_limit(nf, 6.0)[0] is None
    text = largesignal.limit_sentence(nf, {200: "ss_hot"}, "every corner in the low mode", "NF", 7.5)
    assert "worst NF" in text and "175 fF" in text and "ss_hot" in text
