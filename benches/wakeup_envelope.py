#!/usr/bin/env python3
import argparse
import sys

import numpy as np

from waveform_file import (MeasurementError, check_finite, hermite, load_waveforms, print_figures,
                           waveform_path)

COLUMNS = ("time", "v(rf_out)", "v(rf_in)", "v(en)")
SAMPLES_PER_PERIOD = 64
MIN_ROWS = 100
MIN_SETTLE_PERIODS = 20
EN_MIN_HIGH = 0.3  # V, far above solver noise and far below any supply corner
MAX_STEP_PERIODS = 1 / 10  # coarser steps bias the interpolated tone by more than 0.02 dB
MIN_TONE_SHARE = 0.5
MIN_TONE_LEVEL = 1e-7  # relative to the largest sample, above the 9 digits of wrdata


# LOADING

def load(path):
    return load_waveforms(path, COLUMNS, MIN_ROWS)


# ENABLE EDGE

def enable_edge(time, en, settle_start):
    high = en[time >= settle_start].mean()
    if high < EN_MIN_HIGH:
        raise MeasurementError(f"en ends at {high:.3g} V, it never goes high")
    half = high / 2
    if en[0] >= half:
        raise MeasurementError("en starts high, no rising edge")

    above = np.flatnonzero(en >= half)
    index = above[0]
    fraction = (half - en[index - 1]) / (en[index] - en[index - 1])
    return time[index - 1] + fraction * (time[index] - time[index - 1])


# CYCLE ENVELOPE

def cycle_envelope(time, voltage, freq, t_ref):
    # Each whole period aligned to t_ref is resampled on its own uniform grid and
    # demodulated, so DC, slow drift and harmonics below SAMPLES_PER_PERIOD / 2 drop out.
    period = 1 / freq
    first = int(np.ceil((time[0] - t_ref) / period))
    last = int(np.floor((time[-1] - t_ref) / period))
    starts = t_ref + np.arange(first, last) * period
    if len(starts) == 0:
        raise MeasurementError("the run is shorter than one tone period")

    offsets = np.arange(SAMPLES_PER_PERIOD) / SAMPLES_PER_PERIOD
    grid = starts[:, None] + offsets[None, :] * period
    samples = hermite(time, voltage, grid.ravel()).reshape(grid.shape)
    phasor = np.exp(-2j * np.pi * offsets)
    amplitude = 2 * np.abs((samples * phasor).mean(axis=1))
    return starts, amplitude, samples.var(axis=1)


def settled_amplitude(time, voltage, starts, amplitude, ac_power, settle_start, label):
    window = starts >= settle_start
    if window.sum() < MIN_SETTLE_PERIODS:
        raise MeasurementError(f"final window holds {window.sum()} periods, at least {MIN_SETTLE_PERIODS} are needed")
    settled = amplitude[window].mean()
    peak = np.abs(voltage[time >= settle_start]).max()
    tone_power = (amplitude[window] ** 2 / 2).sum()
    if not (tone_power > MIN_TONE_SHARE * ac_power[window].sum() and settled > MIN_TONE_LEVEL * peak):
        raise MeasurementError(f"no tone on {label} in the final window")
    return settled


# MEASUREMENT

def measure(waves, freq=2.44e9, band_db=0.5, settle_fraction=0.1):
    time = waves["time"]
    period = 1 / freq
    settle_start = time[-1] - settle_fraction * (time[-1] - time[0])

    t_edge = enable_edge(time, waves["v(en)"], settle_start)
    if t_edge >= settle_start - period:
        raise MeasurementError("en rises inside the final window")
    after = time >= t_edge - period
    if np.diff(time[after]).max() > MAX_STEP_PERIODS * period:
        raise MeasurementError(f"time step after the en edge exceeds {MAX_STEP_PERIODS * period * 1e12:.3g} ps")

    envelopes = {}
    for label in ("rf_out", "rf_in"):
        voltage = waves[f"v({label})"]
        starts, amplitude, ac_power = cycle_envelope(time, voltage, freq, t_edge)
        settled = settled_amplitude(time, voltage, starts, amplitude, ac_power, settle_start, label)
        envelopes[label] = (amplitude, settled)
    amplitude, out_settled = envelopes["rf_out"]
    in_settled = envelopes["rf_in"][1]

    ratio = 10 ** (band_db / 20)
    outside = (amplitude > out_settled * ratio) | (amplitude < out_settled / ratio)
    outside &= starts >= t_edge - period / 2
    if np.any(outside[starts >= settle_start]):
        raise MeasurementError(f"rf_out leaves the {band_db} dB band inside the final window")

    late = np.flatnonzero(outside)
    t_wake = starts[late[-1]] + period - t_edge if len(late) else 0.0
    return {
        "t_wake_us": t_wake * 1e6,
        "gain_db": 20 * np.log10(out_settled / in_settled),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Wake-up time and settled gain from the wakeup bench.")
    parser.add_argument("--file", help="waveform file (default $SIGNOFF_DIR/wakeup.dat)")
    parser.add_argument("--freq", type=float, default=2.44e9, help="tone frequency in Hz")
    parser.add_argument("--band-db", type=float, default=0.5, help="settling band in dB")
    parser.add_argument("--settle-fraction", type=float, default=0.1, help="final share of the run taken as settled")
    args = parser.parse_args(argv)

    try:
        if not args.freq > 0 or not args.band_db > 0 or not 0 < args.settle_fraction < 1:
            raise MeasurementError("--freq and --band-db must be positive, --settle-fraction within (0, 1)")
        path = waveform_path(args.file, "wakeup.dat")
        figures = check_finite(measure(load(path), args.freq, args.band_db, args.settle_fraction))
    except MeasurementError as error:
        print(f"wakeup_envelope: {error}", file=sys.stderr)
        return 1

    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
