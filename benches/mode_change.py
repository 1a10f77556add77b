#!/usr/bin/env python3
import argparse
import sys

import numpy as np

from waveform_file import MeasurementError, check_finite, load_waveforms, print_figures, waveform_path
from wakeup_envelope import MAX_STEP_PERIODS, cycle_envelope, settled_amplitude

COLUMNS = ("time", "v(rf_out)", "v(rf_in)", "v(mode_medium)", "v(mode_high)")
MIN_ROWS = 100
PIN_MIN_HIGH = 0.3  # V, far above solver noise and far below any supply corner
SAME_CHANGE = 1e-9  # edges of the two pins closer than this are one change
SETTLED_WINDOW = 0.1e-6  # last part of each mode taken as settled
MODES = {(0, 0): "low", (1, 0): "medium", (1, 1): "high", (0, 1): "high_only"}
CHANGES = ("low_medium", "medium_high", "high_low", "low_high")


# PIN EDGES

def pin_levels(time, voltage, name):
    high = voltage.max()
    if high < PIN_MIN_HIGH:
        raise MeasurementError(f"{name} never goes high")
    level = (voltage >= high / 2).astype(int)
    edges = []
    for index in np.flatnonzero(np.diff(level)):
        fraction = (high / 2 - voltage[index]) / (voltage[index + 1] - voltage[index])
        edges.append(time[index] + fraction * (time[index + 1] - time[index]))
    return level, edges


def mode_changes(waves):
    time = waves["time"]
    medium, medium_edges = pin_levels(time, waves["v(mode_medium)"], "mode_medium")
    high, high_edges = pin_levels(time, waves["v(mode_high)"], "mode_high")
    changes = []
    for edge in sorted(medium_edges + high_edges):
        if changes and edge - changes[-1] < SAME_CHANGE:
            continue
        changes.append(edge)
    if not changes:
        raise MeasurementError("no mode pin edge in the run")

    def mode_at(moment):
        index = min(np.searchsorted(time, moment), len(time) - 1)
        return MODES[(int(medium[index]), int(high[index]))]

    bounds = changes + [time[-1]]
    return [(start, stop, mode_at(start - SAME_CHANGE), mode_at(start + SAME_CHANGE))
            for start, stop in zip(bounds[:-1], bounds[1:])]


# SETTLING

def settling_time(waves, start, stop, freq, band_db):
    time = waves["time"]
    period = 1 / freq
    settle_start = stop - SETTLED_WINDOW
    if settle_start <= start + period:
        raise MeasurementError(f"the mode that starts at {start * 1e6:.3g} us is shorter than its settled window")
    span = (time >= start - period) & (time <= stop)
    if np.diff(time[span]).max() > MAX_STEP_PERIODS * period:
        raise MeasurementError(f"time step after the edge at {start * 1e6:.3g} us exceeds {MAX_STEP_PERIODS * period * 1e12:.3g} ps")

    voltage = waves["v(rf_out)"][span]
    starts, amplitude, ac_power = cycle_envelope(time[span], voltage, freq, start)
    keep = starts + period <= stop
    starts, amplitude, ac_power = starts[keep], amplitude[keep], ac_power[keep]
    settled = settled_amplitude(time[span], voltage, starts, amplitude, ac_power, settle_start, "rf_out")

    ratio = 10 ** (band_db / 20)
    outside = ((amplitude > settled * ratio) | (amplitude < settled / ratio)) & (starts >= start - period / 2)
    if np.any(outside[starts >= settle_start]):
        raise MeasurementError(f"rf_out leaves the {band_db} dB band inside the settled window before {stop * 1e6:.3g} us")
    late = np.flatnonzero(outside)
    return starts[late[-1]] + period - start if len(late) else 0.0


def measure(waves, freq=2.44e9, band_db=0.5):
    figures = {}
    for start, stop, before, after in mode_changes(waves):
        name = f"{before}_{after}"
        if name not in CHANGES:
            raise MeasurementError(f"unexpected change from {before} to {after} at {start * 1e6:.3g} us")
        settle = settling_time(waves, start, stop, freq, band_db)
        figures[name] = max(figures.get(name, 0.0), settle)
    missing = [name for name in CHANGES if name not in figures]
    if missing:
        raise MeasurementError(f"the run holds no change {', '.join(missing)}")
    return {f"mode_change_{name}_us": figures[name] * 1e6 for name in CHANGES}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Settling time of each mode change from the mode_change bench.")
    parser.add_argument("--file", help="waveform file (default $SIGNOFF_DIR/mode_change.dat)")
    parser.add_argument("--freq", type=float, default=2.44e9, help="tone frequency in Hz")
    parser.add_argument("--band-db", type=float, default=0.5, help="settling band in dB")
    args = parser.parse_args(argv)

    try:
        if not args.freq > 0 or not args.band_db > 0:
            raise MeasurementError("--freq and --band-db must be positive")
        path = waveform_path(args.file, "mode_change.dat")
        figures = check_finite(measure(load_waveforms(path, COLUMNS, MIN_ROWS), args.freq, args.band_db))
    except MeasurementError as error:
        print(f"mode_change: {error}", file=sys.stderr)
        return 1

    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
