#!/usr/bin/env python3
import argparse
import sys

import numpy as np

from waveform_file import (MeasurementError, check_finite, check_step, cycle_stats, load_waveforms,
                           print_figures, waveform_path)

COLUMNS = ("time", "v(rf_out)", "v(rf_in)", "v(src)")
MIN_ROWS = 100
SOURCE_OHMS = 50.0
PLATEAU_DB = 0.01  # the source envelope is flat to 1e-6 dB on a step and moves 0.7 dB a period on an edge
MIN_STEP_PERIODS = 40
MIN_STEPS = 3
MAX_STEP_PERIODS = 1 / 10
MAX_DRIFT_DB = 0.05  # between the two halves of a step's window, or the step is too short
MIN_TONE_SHARE = 0.5


# STEPS

def plateaus(source):
    flat = np.abs(np.diff(20 * np.log10(np.maximum(source, 1e-30)))) < PLATEAU_DB
    runs, begin = [], None
    for index, level in enumerate(flat):
        if level and begin is None:
            begin = index
        elif not level and begin is not None:
            runs.append((begin, index + 1))
            begin = None
    if begin is not None:
        runs.append((begin, len(source)))
    return [(begin, end) for begin, end in runs if end - begin >= MIN_STEP_PERIODS]


def step_figures(envelopes, begin, end, window_fraction):
    count = max(int((end - begin) * window_fraction), 2)
    window = slice(end - count, end)
    half = slice(end - count, end - count // 2), slice(end - count // 2, end)
    out, pin, source, s1 = (envelopes[name] for name in ("out", "in", "src", "s1"))
    out_amplitude, _, out_power = out
    if not (out_amplitude[window] ** 2 / 2).sum() > MIN_TONE_SHARE * out_power[window].sum():
        raise MeasurementError("no tone on rf_out in a step's window")

    gains = [20 * np.log10(out_amplitude[part].mean() / source[0][part].mean()) for part in half]
    if abs(gains[1] - gains[0]) > MAX_DRIFT_DB:
        raise MeasurementError(f"the gain drifts by {gains[1] - gains[0]:.3g} dB inside a step's window")
    amplitude = source[0][window].mean()
    return {
        "power_dbm": 10 * np.log10(amplitude**2 / (8 * SOURCE_OHMS) / 1e-3),
        "gain_db": 20 * np.log10(out_amplitude[window].mean() / amplitude),
        "pin_gain_db": 20 * np.log10(out_amplitude[window].mean() / pin[0][window].mean()),
        "s1": s1[window].mean(),
    }


# MEASUREMENT

def measure(waves, freq=2.44e9, window_fraction=0.25):
    time = waves["time"]
    period = 1 / freq
    check_step(time, MAX_STEP_PERIODS * period, "of the run")

    envelopes = {}
    for label, name in (("out", "v(rf_out)"), ("in", "v(rf_in)"), ("src", "v(src)")):
        starts, amplitude, mean, power = cycle_stats(time, waves[name], freq, 0.0)
        envelopes[label] = (amplitude, mean, power)
    envelopes["s1"] = envelopes["in"][1]

    runs = plateaus(envelopes["src"][0])
    if len(runs) < MIN_STEPS:
        raise MeasurementError(f"{len(runs)} steps of the source found, at least {MIN_STEPS} are needed")
    steps = [step_figures(envelopes, begin, end, window_fraction) for begin, end in runs]
    power = np.array([step["power_dbm"] for step in steps])
    if np.any(np.diff(power) <= 0):
        raise MeasurementError("the source steps do not rise")

    # Compression against the lowest step. Between the two steps around 1 dB, the voltage gain is
    # interpolated against power in mW, because a third-order term lowers it in proportion to the
    # power. Interpolating dB against dBm reads up to 0.15 dB high at 2 dB steps.
    gain = np.array([step["gain_db"] for step in steps])
    below = np.flatnonzero(gain < gain[0] - 1)
    if len(below) == 0:
        raise MeasurementError(f"the gain falls {gain[0] - gain.min():.3g} dB at most, never 1 dB")
    high = below[0]
    linear = 10 ** (gain[high - 1: high + 1] / 20)
    milliwatts = 10 ** (power[high - 1: high + 1] / 10)
    fraction = (linear[0] - 10 ** ((gain[0] - 1) / 20)) / (linear[0] - linear[1])
    return {
        "p1db_dbm": 10 * np.log10(milliwatts[0] + fraction * (milliwatts[1] - milliwatts[0])),
        "gain_db": steps[0]["pin_gain_db"],
        "s1_lift_mv": (steps[-1]["s1"] - steps[0]["s1"]) * 1e3,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Input 1 dB compression point from the compression bench.")
    parser.add_argument("--file", help="waveform file (default $SIGNOFF_DIR/compression.dat)")
    parser.add_argument("--freq", type=float, default=2.44e9, help="tone frequency in Hz")
    parser.add_argument("--window-fraction", type=float, default=0.25, help="final share of each step that is read")
    args = parser.parse_args(argv)

    try:
        if not args.freq > 0 or not 0 < args.window_fraction < 1:
            raise MeasurementError("--freq must be positive, --window-fraction within (0, 1)")
        path = waveform_path(args.file, "compression.dat")
        waves = load_waveforms(path, COLUMNS, MIN_ROWS)
        figures = check_finite(measure(waves, args.freq, args.window_fraction))
    except MeasurementError as error:
        print(f"compression: {error}", file=sys.stderr)
        return 1

    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
