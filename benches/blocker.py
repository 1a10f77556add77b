#!/usr/bin/env python3
import argparse
import sys

import numpy as np

from waveform_file import (MeasurementError, check_finite, check_step, cycle_stats, load_waveforms,
                           print_figures, waveform_path)

LINES = {"vb1": "v(xdut.vb1)", "vb2": "v(xdut.vb2)", "vtail": "v(xdut.vtail)", "vbuf": "v(xdut.vbuf)",
         "vsink": "v(xdut.vsink)", "st": "v(xdut.xref.st)"}
COLUMNS = ("time", "v(rf_out)", "v(rf_in)", "v(src)", "i(vdd)", *LINES.values())
MIN_ROWS = 100
MIN_BURST_RATIO = 2.0  # burst over probe amplitude, 6 dB
PLATEAU_SHARE = 0.99
MIN_WINDOW_PERIODS = 20
MAX_STEP_PERIODS = 1 / 10
MAX_PRE_DRIFT_DB = 0.05  # between the two halves of the pre-burst window
MIN_TONE_SHARE = 0.5


# WINDOWS

def burst_span(source, starts, period):
    probe = np.median(source[: max(len(source) // 10, 1)])
    peak = source.max()
    if not peak > MIN_BURST_RATIO * probe:
        raise MeasurementError("no burst on the source")
    # The burst ends where the source leaves its plateau, so the recovery includes the falling edge.
    inside = np.flatnonzero(source > np.sqrt(probe * peak))
    if np.any(np.diff(inside) != 1):
        raise MeasurementError("the source holds more than one burst")
    plateau = np.flatnonzero(source >= PLATEAU_SHARE * peak)
    return inside[0], plateau[-1] + 1, starts[inside[0]], starts[plateau[-1]] + period


def window(mask, label):
    if mask.sum() < MIN_WINDOW_PERIODS:
        raise MeasurementError(f"the {label} window holds {mask.sum()} periods, at least {MIN_WINDOW_PERIODS} are needed")
    return mask


# MEASUREMENT

def measure(waves, freq=2.44e9, band_db=0.5, settle_fraction=0.1, burst_fraction=0.25):
    time = waves["time"]
    period = 1 / freq
    check_step(time, MAX_STEP_PERIODS * period, "of the run")

    stats = {name: cycle_stats(time, waves[name], freq, 0.0) for name in COLUMNS[1:]}
    starts = stats["v(src)"][0]
    out, out_power = stats["v(rf_out)"][1], stats["v(rf_out)"][3]
    pin, s1 = stats["v(rf_in)"][1], stats["v(rf_in)"][2]
    source = stats["v(src)"][1]
    idd = -stats["i(vdd)"][2]

    first, last, t_on, t_off = burst_span(source, starts, period)
    index = np.arange(len(starts))
    pre = window((starts >= t_on / 2) & (starts + period <= t_on - 2 * period), "pre-burst")
    count = int((last - first) * burst_fraction)
    burst = window((index >= last - count) & (index < last - 2), "burst")
    settle_start = time[-1] - settle_fraction * (time[-1] - time[0])
    settled = window(starts >= settle_start, "settled")
    if settle_start <= t_off:
        raise MeasurementError("the burst ends inside the settled window")

    if not (out[pre] ** 2 / 2).sum() > MIN_TONE_SHARE * out_power[pre].sum():
        raise MeasurementError("no probe tone on rf_out before the burst")
    gain = out / source
    halves = np.array_split(np.flatnonzero(pre), 2)
    drift = 20 * np.log10(gain[halves[1]].mean() / gain[halves[0]].mean())
    if abs(drift) > MAX_PRE_DRIFT_DB:
        raise MeasurementError(f"the gain drifts by {drift:.3g} dB before the burst")

    figures = {
        "gain_db": 20 * np.log10(out[pre].mean() / pin[pre].mean()),
        "burst_gain_db": 20 * np.log10(out[burst].mean() / pin[burst].mean()),
        "burst_out_mv": out[burst].mean() * 1e3,
        "idd_ma": idd[pre].mean() * 1e3,
        "burst_idd_ma": idd[burst].mean() * 1e3,
        "s1_lift_mv": (s1[burst].mean() - s1[pre].mean()) * 1e3,
    }

    # Bias lines, by their period means, against their own levels before the burst
    during = starts >= t_on
    for name, column in LINES.items():
        level = stats[column][2]
        deviation = level[during] - level[pre].mean()
        figures[f"{name}_excursion_mv"] = deviation[np.argmax(np.abs(deviation))] * 1e3

    # Recovery of the probe's gain after the burst
    ratio = 20 * np.log10(gain / gain[pre].mean())
    outside = (np.abs(ratio) > band_db) & (starts >= t_off - period / 2)
    if np.any(outside[settled]):
        print(f"blocker: the gain is outside the {band_db} dB band in the settled window, "
              "so it never returns in the run", file=sys.stderr)
        return figures
    late = np.flatnonzero(outside)
    figures["recovery_us"] = (starts[late[-1]] + period - t_off) * 1e6 if len(late) else 0.0
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Gain, supply current and recovery from the blocker bench.")
    parser.add_argument("--file", help="waveform file (default $SIGNOFF_DIR/blocker.dat)")
    parser.add_argument("--freq", type=float, default=2.44e9, help="tone frequency in Hz")
    parser.add_argument("--band-db", type=float, default=0.5, help="recovery band in dB")
    parser.add_argument("--settle-fraction", type=float, default=0.1, help="final share of the run taken as settled")
    args = parser.parse_args(argv)

    try:
        if not args.freq > 0 or not args.band_db > 0 or not 0 < args.settle_fraction < 1:
            raise MeasurementError("--freq and --band-db must be positive, --settle-fraction within (0, 1)")
        path = waveform_path(args.file, "blocker.dat")
        waves = load_waveforms(path, COLUMNS, MIN_ROWS)
        figures = check_finite(measure(waves, args.freq, args.band_db, args.settle_fraction))
    except MeasurementError as error:
        print(f"blocker: {error}", file=sys.stderr)
        return 1

    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
