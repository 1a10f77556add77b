#!/usr/bin/env python3
import argparse
import sys

import numpy as np

from waveform_file import (MeasurementError, check_finite, hermite, load_waveforms, print_figures,
                           waveform_path)

COLUMNS = ("time", "v(rf_out)", "v(src)")
MIN_ROWS = 100
SOURCE_OHMS = 50.0
GRID = 5e6  # every tone and product lies on this grid
SAMPLES = 8192
MAX_STEP = 20e-12  # coarser steps leave the interpolation error near the third-order products
MAX_TONE_SPLIT_DB = 0.5
MIN_FLOOR_RATIO = 10  # third-order products must stand this far above an empty bin


def tone(samples, time, freq):
    return 2 * np.abs((samples * np.exp(-2j * np.pi * freq * time)).mean())


def measure(waves, low=2.435e9, high=2.445e9):
    time = waves["time"]
    window = 1 / GRID * np.floor((time[-1] - time[0]) * GRID + 1e-6)
    if window < 1 / GRID:
        raise MeasurementError(f"the run holds less than one {GRID / 1e6:g} MHz period")
    if np.diff(time).max() > MAX_STEP:
        raise MeasurementError(f"time step exceeds {MAX_STEP * 1e12:g} ps")

    grid = time[-1] - window + np.arange(SAMPLES) * window / SAMPLES
    output = hermite(time, waves["v(rf_out)"], grid)
    source = hermite(time, waves["v(src)"], grid)

    # Tones and products
    sources = [tone(source, grid, freq) for freq in (low, high)]
    fundamentals = [tone(output, grid, freq) for freq in (low, high)]
    products = [tone(output, grid, freq) for freq in (2 * low - high, 2 * high - low)]
    floor = tone(output, grid, (low + high) / 2)

    if min(sources) <= 0 or abs(20 * np.log10(sources[0] / sources[1])) > MAX_TONE_SPLIT_DB:
        raise MeasurementError("the two source tones are missing or unequal")
    if min(fundamentals) <= 0:
        raise MeasurementError("no tone on rf_out")
    worst = max(products)
    if worst < MIN_FLOOR_RATIO * floor:
        raise MeasurementError("third-order products are not above the numerical floor")

    # Available power per tone, and the intercept from the worse product
    pin_dbm = 10 * np.log10(np.mean(sources) ** 2 / (8 * SOURCE_OHMS) / 1e-3)
    im3_dbc = 20 * np.log10(worst / np.mean(fundamentals))
    return {
        "pin_dbm": pin_dbm,
        "im3_dbc": im3_dbc,
        "iip3_dbm": pin_dbm - im3_dbc / 2,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Input third-order intercept from the two-tone bench.")
    parser.add_argument("--file", help="waveform file (default $SIGNOFF_DIR/two_tone.dat)")
    args = parser.parse_args(argv)

    try:
        path = waveform_path(args.file, "two_tone.dat")
        figures = check_finite(measure(load_waveforms(path, COLUMNS, MIN_ROWS)))
    except MeasurementError as error:
        print(f"two_tone: {error}", file=sys.stderr)
        return 1

    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
